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

The code is about 519.5 + STF * (INP - INN) / LSB, where LSB is one unit step of the CDAC at the
top plates (VREF * Cu / Ctop) and STF is the charge-sharing gain of ph5. Both are measured at every
corner by the coefficients bench.

Timing
------

A conversion is 20 slots of one CLK period. A slot starts on a rising edge, and its falling edge
is at half a slot. After reset release the first rising edge starts slot 0.

.. list-table::
   :header-rows: 1

   * - Slots
     - Phase
     - Action
   * - 0 to 2.5
     - sample
     - bootstrapped input switches on, CDAC halves at VREF and VSS, FIDA reservoir recharge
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

TRIM[3:0] sets the FIDA reservoir, so it scales both feedback taps together. The code for a
part is the one that minimises the larger of the errors of G * beta1 against 1.949 and
G * beta2 * gamma against 1. The benches pick it per corner with the same search.

Conversion
----------

.. figure:: figures/conversion.png

   Differential top-plate voltage through one conversion at typical (the seventh after reset
   release, input near +0.85 FS), and its common mode below. Drawn by ``python3 -m nsadc.plots``
   from the converter bench of the sign-off run of 2026-12-19, the last complete conversion
   before that run stopped.

The top plates track the input until slot 2.5. In ph5 the two taps move them to about 0.74 of
the input plus the shaped error of the last two conversions. The decisions from slot 4 walk
them towards zero, and the residue left after slot 15 is what the FIDA amplifies in ph4.
