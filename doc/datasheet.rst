Datasheet
=========

The converter is a 10-bit SAR core with one redundant bit whose quantization error is shaped by a
second-order passive FIR error-feedback filter. It converts at 2.5 MS/s from a 50 MHz clock and
gives one 11-bit code (0 to 1039) every 20 clocks. The decimator that follows keeps 156.25 kHz
(OSR 8) or 78.125 kHz (OSR 16).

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
switch opens at slot 2, half a slot before the input switches open. While RST_N is low the top
switch, ph1 and ph3 are held on and every clock gate is still, so the first conversion after
release starts from a cleared FIR. After reset release the first rising edge starts slot 0.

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
