Datasheet
=========

The converter is a 10-bit SAR core with one redundant bit whose quantization error is shaped by a
second-order passive FIR error-feedback filter. It converts at 2.5 MS/s from a 50 MHz clock and
gives one 11-bit code (0 to 1039) every 20 clocks. The decimator that follows keeps 156.25 kHz
(OSR 8) or 78.125 kHz (OSR 16).

Block diagram
-------------

::

              +---- top_switch (pht): TOPP, TOPN shorted and on VCM ------------------+
   INP --[bootstrap_switch]--> bottom plates  cdac (P) -- TOPP --+-- comparator --> sar_controller --> DOUT[10:0], DVALID
   INN --[bootstrap_switch]--> bottom plates  cdac (N) -- TOPN --+     ^ CMPCLK        | phases, POS/NEG, DRIVE
                                                                 +--> fida (G near 16, bank <-- trim_decoder <-- TRIM[3:0])
                                                                        |  ph4
                                                                        v
                              fir_network: Cres1 straight and Cd crossed onto TOPP/TOPN in ph5,
                                           Cd takes gamma of Cres2 in ph2

The input is sampled on the bottom plates of the CDAC while the top switch holds both top
plates on VCM. In ph5, Cres1 (holding G Vres(n-1)) shares straight and Cd (holding
gamma G Vres(n-2)) crossed with the top plates, so the quantizer sees
Vx(n) = STF Vin(n) + G beta1 Vres(n-1) - G beta2 gamma Vres(n-2) and the quantization error is
shaped by NTF(z) = 1 - G beta1 z^-1 + G beta2 gamma z^-2, with zeros near DC for the targets
G beta1 = 1.949 and G beta2 gamma = 1.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Range
     - Function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
     - analog and logic supply, one domain
   * - VREF
     - reference
     - 1.0 V
     - CDAC reference, source impedance up to 20 ohm
   * - VCM
     - reference
     - 0.5 V
     - FIR resets and FIDA output level, source impedance up to 20 ohm
   * - INP, INN
     - analog input
     - 0.5 V +- 0.5 V
     - 2.0 Vppd full scale, source impedance up to 1 kohm per side
   * - CLK
     - input
     - 50 MHz
     - 20 clocks a conversion, both edges used
   * - RST_N
     - input
     - 
     - asynchronous reset, active low; release it while CLK is low
   * - TRIM[3:0]
     - input
     - static
     - FIDA reservoir trim, code 0 is the smallest reservoir
   * - DOUT[10:0]
     - output
     - 0 to 1039
     - code of the last conversion, held for a whole conversion
   * - DVALID
     - output
     - 
     - high for one CLK in slot 19 of every conversion

The code is about 519.5 + STF * (INP - INN) / LSB and rises with INP - INN. LSB is one unit step
of the CDAC at the top plates (VREF * Cu / Ctop), and STF = k (1 - beta1 - beta2) is the gain from
the pins to the quantizer, with k = Cdac / Ctop from bottom-plate sampling and the rest from the
charge shared in ph5. The transfer bench measures STF, k and the LSB at every corner.

Timing
------

A conversion is 20 slots of one CLK period. A slot starts on a rising edge, and its falling edge
is at half a slot. The sample is taken on the bottom plates: the top charge freezes when the top
switch opens at slot 2, half a slot before the input switches open. While RST_N is low every
phase is held off and every clock gate is still, because a gate booster charges only while its
phase is low. The first conversion after release is a clearing pass in which only the top
switch, ph1 and ph3 pulse, and gives no code, so the first counted conversion starts from a
cleared FIR. After reset release the first rising edge starts slot 0 of the clearing pass.

.. list-table::
   :header-rows: 1

   * - Slots
     - Phase
     - Action
   * - 0 to 2
     - pht
     - top switch on: TOPP and TOPN shorted and on VCM
   * - 0 to 2.5
     - sample
     - bootstrapped input switches on: every CDAC bottom plate of a side on its input, FIDA
       reservoir recharge
   * - 3 to 19.5
     - drive
     - CDAC drivers on: half A of every bit to VREF and half B to VSS at slot 3, then the
       decisions. The drivers float from 19.5 to 3 of the next conversion.
   * - 3 to 3.5
     - ph5
     - Cres1 straight and Cd crossed onto the top plates
   * - 4 to 15
     - decisions
     - comparator clocked in the first half of slots 4 to 14, CDAC moves on each falling edge
   * - 4 to 5
     - ph1
     - Cd to VCM
   * - 5.5 to 7
     - ph2
     - Cd shares charge with Cres2
   * - 7.5 to 9
     - ph3
     - Cres1, Cres2 and the FIDA outputs to VCM
   * - 15
     - 
     - the residue sits on the top plates
   * - 16 to 19
     - ph4
     - FIDA amplifies the residue onto Cres1 and Cres2
   * - 19 to 20
     - DVALID
     - new DOUT, CDAC controls cleared at 19.5

Trim
----

TRIM[3:0] sets the FIDA reservoir, so it scales both feedback taps together. A static decoder
of kit cells beside the FIDA turns the code into the word of a six-bit bank on a fixed part of
33 units, so the reservoir runs from 33 units (2.7 pF) at code 0 to 143 units (11.6 pF) at code
15, in steps chosen so that G rises by nearly the same ratio every code. The code for a part is
the one that minimises the larger of the errors of G * beta1 against 1.949 and G * beta2 * gamma
against 1. The benches pick it per corner with the same search: codes 8, 11 and 10 at typ,
slow_cold and fast_hot. At the corners between the locked ones that were run, ss at 1.08 V and
105 C takes code 15 and ff at 1.32 V and -40 C code 0, both inside the limits (make crossed of
2026-12-21). One step moves G by up to 3.5 % at typ and 4.4 % at slow_cold (block bench decks at
every code, runs of 2026-12-20, with the reservoir drawn as separate units).

Performance
-----------

Every figure below comes from the clean-clone CI run of commit 3fb7f9e (2026-12-21, ``bash
.ci/run`` held to six cores), at the worst of the three corners unless a corner is named. The
corners are typ (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, wcs passives) and fast_hot
(ff, 1.32 V, 105 C, bcs passives). "Extracted" means that the FIDA and the FIR network are
simulated from their extracted layouts and every other leaf from its schematic with estimated
wire loads; "schematic" means that the bench holds schematics only; "model" means the
real-number model with parameters from that corner's block simulations, whose noise figures are
.noise estimates because ngspice has no periodic noise analysis.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
     - From
     - Status
   * - SNDR at OSR 8, -1 dBFS
     - at least 72 dB
     - 75.40 dB (fast_hot); 80.78 typ, 82.90 slow_cold
     - model
     - met
   * - SNDR at OSR 16, -1 dBFS
     - at least 78 dB
     - 75.88 dB (fast_hot); 82.19 typ, 84.75 slow_cold
     - model
     - not met at fast_hot (third harmonic of the static transfer)
   * - SNDR at OSR 8 with 0.5 % CDAC unit mismatch, worst of five seeds (stretch)
     - at least 76 dB
     - 68.62 dB (slow_cold); seeds spread from 68.6 to 83.1 dB
     - model
     - not met
   * - Codes of 8 conversions of a slow input against the model
     - within 2 LSB
     - 2 LSB at every corner
     - extracted and model
     - met, at the limit
   * - FIDA gain after trim
     - 14.5 to 17.5
     - 16.82 (typ, code 8), 17.27 (slow_cold, code 11), 16.52 (fast_hot, code 10)
     - extracted
     - met
   * - G beta1 after trim
     - 1.852 to 2.046
     - 1.954 (fast_hot) to 1.977 (slow_cold)
     - extracted
     - met
   * - G beta2 gamma after trim
     - 0.95 to 1.05
     - 0.978 (fast_hot) to 0.999 (slow_cold)
     - extracted
     - met
   * - FIDA gain with code 8 at every corner (stretch)
     - 12 to 20
     - 15.22 (slow_cold) to 16.67 (typ)
     - extracted
     - met
   * - Comparator decision at 1 mV overdrive
     - at most 2 ns
     - 1.38 ns (slow_cold, 1.08 V, -40 C)
     - schematic
     - met
   * - Total power at 2.5 MS/s, typ
     - at most 160 uW
     - 97.9 uW, of which about 64 uW in the controller's kit cells
     - extracted (analog core) and schematic (controller alone)
     - met
   * - Largest residue after start-up
     - 1 LSB
     - 0.505 LSB (slow_cold)
     - extracted
     - met
   * - Conversions to settle after reset
     - at most 2
     - 0 at every corner
     - extracted
     - met
   * - HD3 of the static transfer at -1 dBFS
     - at most -85 dBc (budget)
     - -83.6 (typ), -86.7 (slow_cold), -76.0 dBc (fast_hot)
     - extracted
     - not met at typ and fast_hot
   * - Controller slack, routed, 5 % derate
     - at least 0 ns
     - 0.433 ns (slow Liberty), 0.182 ns (fast Liberty), no routing violation
     - stock OpenROAD flow
     - met

The model's noise at each corner is that of its .noise estimates: the top plates 41.7 to 58.4
uV, the ph5 disconnect 22.0 to 31.9 uV, each of Cres1, Cres2 and Cd 107 to 151 uV, the FIDA
0.72 to 0.92 mV on Cres1 and Cres2, and the comparator 0.27 to 0.53 mV input-referred (all
differential, per conversion). The comparator's offset is within 0.06 mV of zero at every
corner, without mismatch. In the model's static linearity at typ, means of 16 conversions of a
slow ramp lie within 0.18 LSB of a straight line, and within 0.27 LSB with 0.5 % CDAC unit
mismatch over five seeds (Static linearity of the model).

Curves
------

.. figure:: figures/model_spectrum.png

   Output spectrum of the model at typ for a -1 dBFS tone in bin 57, 8192-point Hann FFT.
   Drawn by ``make datasheet-figures`` from the clean-clone CI run of commit 3fb7f9e.

.. figure:: figures/model_sndr_level.png

   SNDR of the model at typ against input level, OSR 8 and 16. Drawn by
   ``make datasheet-figures`` from the clean-clone CI run of commit 3fb7f9e.

.. figure:: figures/fida_gain_trim.png

   FIDA gain against trim code at the three corners, extracted FIDA and FIR network: codes 0,
   8 and 15 and the trimmed code, as the fida bench measured them. Drawn by
   ``make datasheet-figures`` from the clean-clone CI run of commit 3fb7f9e.

.. figure:: figures/static_transfer_error.png

   Static transfer through whole conversions: code plus residue at 17 DC inputs less its best
   straight line, at the three corners. Drawn by ``make datasheet-figures`` from the
   clean-clone CI run of commit 3fb7f9e.

Layout
------

The FIDA and the FIR network are drawn in Magic (layout/), pass the kit's DRC and match their
schematics in LVS, and every bench of the converter simulates their extracted capacitance. The
other leaves are simulated as schematics with estimated wire loads.

.. figure:: figures/fida_layout.png

   FIDA: the reservoir of 18 MIM plates, each a whole number of 7.3 x 7.3 um units, at the
   top, the output stage below it.
   Drawn by ``make figures`` from ``make layout``.

.. figure:: figures/fir_network_layout.png

   FIR network: the common-centroid array of Cres1, Cres2 and Cd with its dummy ring at the top,
   then the TOPP half and its mirror image side by side, each with its switches and its two ph5
   bootstrap circuits, and the four gate boosters below. Drawn by ``make figures`` from
   ``make layout``.
