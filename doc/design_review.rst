Design review
=============

The plan was reviewed before design work by reading it against the requirements, working
concrete cases through it (headroom, range, stability and start-up at the worst corner, the
logic's sequences, the CPU time of the longest run) and recomputing its budgets. A second
reading of the plan added cases C1 to C4. Each finding below names the test or run that
covers it, or the part that it still waits for. Figures are from the runs named in the
results table of the README.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At slow_cold a minimum-length switch passing 0.5 V has about 0.6 V of Vth plus body
       effect against 0.58 V of gate drive, so resets and a VCM-switched CDAC would not settle.
     - blocking
     - Split-capacitor CDAC with no VCM switch. Bootstrapped sampling and ph5 switches.
       NMOS switches near VCM with gates boosted to VCM + VDD. Every length read from the
       threshold table (Threshold voltage against gate length).
     - Threshold table at three corners (``make headroom``). Coefficient rows at slow_cold:
       G*beta1 1.951 and G*beta2*gamma 0.991, met.
   * - R2
     - At fast_hot the off sampling switch on the low input leaks into its top plate, an odd,
       input-dependent error that no block figure shows.
     - blocking
     - A cross-coupled dummy off switch from the other input on each top plate. Hold droop at
       +-0.9 FS measured at every corner.
     - coefficients bench, droop_pos_lsb and droop_neg_lsb at every corner: -0.19 and 0.15 LSB
       at fast_hot with the top plates held at +-0.9 FS, under 0.002 LSB at the other corners.
   * - R3
     - The StrongARM latch with minimum lengths regenerates in weak inversion at slow_cold
       (4 tau near 3.6 ns against 2 ns).
     - major
     - Latch and input-pair lengths from the threshold table.
     - comparator_decision at slow_cold: 1.28 ns, met.
   * - R4
     - Two trimmed FIDA stages square the gain spread beyond what 16 codes of 5 % cover.
     - major
     - One FIDA stage with reservoir Ca plus the binary bank Cb. G at codes 0 and 15 and tau0
       at code 15 reported.
     - fida bench at every corner: codes 0 and 15 give 12.4 and 17.7 at slow_cold, 13.9 and
       18.8 at typ, 13.2 and 16.7 at fast_hot, so G = 16 lies inside the range at every corner.
       tau0 at code 15 and slow_cold is 10.0 ns.
   * - R5
     - An unreset FIDA output carries G*Vres(n-1) into ph4, which lowers the second tap below
       0.95.
     - blocking
     - FIDA outputs reset to VCM with Cres1 and Cres2 in ph3.
     - g_beta2_gamma, 0.991 to 1.005. The planted Cd-straight fault turns it negative.
   * - R6
     - The code gain rests on the absolute top-plate parasitic, so an uncounted 30 fF moves a
       code by 2 LSB at 0.45 V.
     - major
     - STF and the LSB measured at every corner with the real top-plate loads.
     - coefficients bench: STF 0.738 to 0.742 and LSB 1.863 to 1.873 mV. The convert bench
       measures its own STF and LSB.
   * - R7
     - The FIR network had no supply pins, so a well could only sit at VCM.
     - major
     - VDD and VSS pins on fir_network.
     - Waits for the drawn fir_network and its LVS.
   * - R8
     - DVALID only on a changed code drops codes and biases a decimator.
     - major
     - DVALID for one CLK in slot 19 of every conversion.
     - logic bench (one pulse every 20 clocks, RTL and gate level).
   * - R9
     - The converter bench needs 17 to 30 minutes a corner against a 30-minute default.
     - blocking
     - A 200 ns ramp and reset, then 12 conversions; minutes = 60; CPU time recorded.
     - Recorded run time of every bench (Run time of the benches). The converter bench still
       stops before its last conversion, so its full run time is not recorded yet.
   * - R10
     - CI summed to about 47 minutes with faults run after every other check.
     - major
     - Benches run side by side with core shares.
     - .ci/run wall time, recorded in the README.
   * - R11
     - Errors multiply, so 90 units for Cd and Cres2 plus a trim half-step and 2.5 % of ratio
       error exceed the second tap's limit.
     - major
     - 87/89/89 units. The trim picks the code that minimises the larger coefficient error.
     - g_beta1 and g_beta2_gamma. Unit tests of the trim choice.
   * - R12
     - The noise table mixed reference points and understated the FIDA.
     - minor
     - Table re-referred through the STF, FIDA at twice its formula, model takes .noise.
     - Waits for the model (sndr_osr8, sndr_osr16).
   * - R13
     - ph5 had no width and ran into the first strobe.
     - minor
     - Sampling 0 to 2.5, ph5 3 to 3.5, first decision at 4.
     - logic bench phase checks, and the planted fault that runs sampling into ph5.
   * - C1
     - The model takes STF, LSB and droop as single figures, so a cubic term of the
       top-plate gate capacitance (near -65 dBc) passes every row while SNDR falls to about 65 dB.
     - major
     - Sampling, ph5 and hold simulated at nine DC inputs across +-0.9 FS, fitted with odd and
       even terms.
     - coefficients bench, own rows sampling_hd2 and sampling_hd3. HD3 is -65.5 dBc at
       fast_hot and appears when the bootstrapped sampling switch opens. Still open, listed.
   * - C2
     - With the error feedback reversed or missing the whole-converter rows still pass, since
       the SAR resolves every Vx and 8-conversion means barely move.
     - major
     - The convert bench holds Vx after ph5 to STF*Vin + G*beta1*Vres(n-1) - G*beta2*gamma*Vres(n-2).
     - convert bench, loop_error_lsb, own row loop_equation at 0.2 LSB. Not measured yet,
       because the converter bench stops early. Listed.
   * - C3
     - At +0.85 FS the four large bits always decide the same way, so one pair of halves of
       each never moves and a miswired control escapes.
     - major
     - The convert ramp runs near -0.85 FS at slow_cold and near +0.85 FS at typical and fast_hot.
     - convert bench at slow_cold. The run stops before its first conversion ends. Listed.
   * - C4
     - ph4 lasted 50 ns in the table while the FIDA was sized for 60 ns, an 8 % gain loss
       that no converter row measures.
     - major
     - Every phase given by start and end instants, ph4 from 16.0 to 19.0. The block benches
       and the controller take their edges from one table.
     - logic bench (ph4 edges). The fida, coefficients and convert benches take their edges from
       the same table.
