Design review
=============

The plan was reviewed before design work by reading it against the requirements, working
concrete cases through it (headroom, range, stability and start-up at the worst corner, the
logic's sequences, the CPU time of the longest run) and recomputing its budgets. A second
reading of the plan added cases C1 to C4, the review of the move to bottom-plate
sampling added R14 to R19, and the review of the corners step added R20 to R26. Each finding below names the test or run that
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
     - First a cross-coupled dummy off switch on each top plate. Since the move to
       bottom-plate sampling the off input switches sit on bottom plates that the drivers
       hold, and the top plates see only the off top switch and the ph5 switches with their
       dummies.
     - transfer bench: the residue read at slot 15.5 through whole conversions carries any
       droop into the fitted transfer at every corner. model_agreement at fast_hot: 2 LSB, at
       the limit (clean-clone CI run of commit 3fb7f9e).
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
     - LVS of the drawn fir_network in signoff/fida.toml and signoff/fir_network.toml.
   * - R8
     - DVALID only on a changed code drops codes and biases a decimator.
     - major
     - DVALID for one CLK in slot 19 of every conversion.
     - logic bench (one pulse every 20 clocks, RTL and gate level).
   * - R9
     - The converter bench needs 17 to 30 minutes a corner against a 30-minute default.
     - blocking
     - A 200 ns ramp and reset, then 12 conversions; minutes = 60; CPU time recorded.
     - Recorded run time of every bench (Run time of the benches). With the controller as
       event-driven logic the converter bench takes 27 to 35 minutes of CPU a corner on the
       kit's models, over the 30 minutes of a bench. Listed.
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
     - sndr_osr8 and sndr_osr16 from the model bench, whose noise figures are .noise
       estimates of the real cells at each corner: 75.4 and 75.9 dB at fast_hot (clean-clone CI run of commit 3fb7f9e); the
       OSR-16 row misses there on the static transfer's HD3 (R23). The FIDA's estimate is 1.35
       times the formula, and the comparator's 0.53 mV at fast_hot, both listed.
   * - R13
     - ph5 had no width and ran into the first strobe.
     - minor
     - Sampling 0 to 2.5, ph5 3 to 3.5, first decision at 4.
     - logic bench phase checks, and the planted fault that runs sampling into ph5.
   * - C1
     - The model takes STF, LSB and droop as single figures, so a cubic term of the
       top-plate gate capacitance (near -65 dBc) passes every row while SNDR falls to about 65 dB.
     - major
     - The static transfer through whole conversions at 17 DC inputs across +-0.9 FS, fitted
       with odd and even terms.
     - transfer bench, own rows sampling_hd2 and sampling_hd3 at every corner.
   * - C2
     - With the error feedback reversed or missing the whole-converter rows still pass, since
       the SAR resolves every Vx and 8-conversion means barely move.
     - major
     - The convert bench holds Vx after ph5 to STF*Vin + G*beta1*Vres(n-1) - G*beta2*gamma*Vres(n-2).
     - convert bench, loop_error_lsb, own row loop_equation at 0.2 LSB. It reads 0.71 to 0.79
       LSB over the three corners on the kit's models. Listed.
   * - C3
     - At +0.85 FS the four large bits always decide the same way, so one pair of halves of
       each never moves and a miswired control escapes.
     - major
     - The convert ramp runs near -0.85 FS at slow_cold and near +0.85 FS at typical and fast_hot.
     - convert bench at slow_cold: ten conversions at -0.85 FS on the kit's models (codes 187
       to 191), every residue within 0.64 LSB.
   * - C4
     - ph4 lasted 50 ns in the table while the FIDA was sized for 60 ns, an 8 % gain loss
       that no converter row measures.
     - major
     - Every phase given by start and end instants, ph4 from 16.0 to 19.0. The block benches
       and the controller take their edges from one table.
     - logic bench (ph4 edges). The fida, coefficients and convert benches take their edges from
       the same table.
   * - R14
     - Top-plate sampling: the bootstrapped switch's charge injection depends on the input,
       -69.4 dBc of HD3 at typ from the switch alone, so the SNDR rows cannot be met.
     - blocking
     - Bottom-plate sampling. The top switch at VCM opens first, the input switches on the
       bottom plates open next, and the drivers force every half afterwards.
     - transfer bench (static transfer through whole conversions at 17 DC inputs, after a
       warm-up conversion), own rows sampling_hd2 and sampling_hd3 at every corner: HD2 met at
       every corner, HD3 -83.6 dBc at typ since the kickback neutralizer, -86.7 at slow_cold,
       -76.0 dBc at fast_hot (clean-clone CI run of commit 3fb7f9e). The model samples through the cubic of its own static
       transfer, so its SNDR rows carry it.
   * - R15
     - Top switch and input switches opening on one edge return the input switches'
       injection, and drivers released on the edge that closes the input switches short the
       input to VREF and VSS.
     - major
     - pht 0 to 2, sample 0 to 2.5, drive 3 to 19.5 and floating from 19.5 to 3.
     - logic bench: pht falls strictly before sample falls, drive is off strictly before sample
       rises and comes on only after sample has fallen, each edge at its instant of the
       timing table, RTL and gate level.
   * - R16
     - ph5 opens with the signal on the top plates, so a fraction of the nonlinear top-node
       charge stays in the code, and the off shorting device leaks exponentially in the signal
       at fast_hot.
     - major
     - Even part of the top-node capacitance within about 9 fF over VCM +- 0.35 V. FIDA gates
       on the top plates only in ph4. Shorting device sized for under 7 nA at fast_hot.
     - top_cv bench, own row top_cv_even (9 fF) at every corner. The top switch's leakage deck
       (benches/design/top_switch_leak.sp): 1.33 nA averaged over slots 3 to 5 at fast_hot with
       a full-scale sample. The static transfer with ph5 held off showed that ph5's switches,
       not the top-node capacitance, set the third harmonic, and they were narrowed to 1 um.
   * - R17
     - At reltol 1e-4 a node is solved to about 50 uV while a -85 dBc cubic leaves only
       +-38 uV after the best line.
     - major
     - 17 DC inputs, the transfer bench at reltol 1e-5 and vntol 1 uV, and a run at reltol
       3e-6 that must move the fitted cubic by under 15 uV.
     - transfer bench (figure cubic_uv), now at reltol 1e-4 and vntol 1 uV, which its
       convergence runs allow: with the kickback neutralizer the fitted cubic reads 57.2 uV
       and moves by 2.9 uV at half and at 0.3 of both; before it, 25.1 uV, moving by 3.3 uV at half and
       2.9 uV at 0.3 of both, and an earlier run at reltol 3e-6 of the same day read 22.8 uV.
       The runs are recorded in Convergence of the precision benches (make convergence); the
       model bench's pair moves its static HD3 by 0.4 dB.
   * - R18
     - With bottom-plate sampling the code gain is 520 STF/VREF, not the top-plate formula,
       so a model built on the old gain misses model_agreement by about 10 codes at 0.85 FS.
     - minor
     - Formula corrected, k measured beside STF and the LSB, and the model's input gain taken
       from the fitted transfer.
     - transfer bench prints stf, k, lsb_mv and code_gain_per_v at every corner. The converter
       bench's model takes STF, k, the LSB and the offset from its own transfer run:
       model_agreement 2 LSB at every corner (clean-clone CI run of commit 3fb7f9e).
   * - R19
     - The converter bench at reltol 1e-4 is about 38 minutes a corner, and three corners take
       76 minutes on two cores before anything else.
     - minor
     - The converter runs at the loosest options whose codes equal a tight run's, and CI is held
       to 200 core-minutes with no bench over 30 minutes of CPU.
     - Run time of the benches records every bench's CPU time, from the clean-clone CI run of
       commit 3fb7f9e on six cores: 212 core-minutes with the model bench and its planted
       fault, with the converter at 25.1 to 31.4 minutes a corner. Over the 200 core-minutes
       and the 30 minutes of a bench at typ, so listed.
   * - R20
     - Reset held the top switch, ph1 and ph3 on from power-up, but a gate booster charges
       only while its phase is low, so nothing was cleared and the first conversion at
       slow_cold started with the top plates near 0.37 V.
     - blocking
     - Reset holds every phase off, and a clearing pass of the top switch, ph1 and ph3 runs
       in their own slots after release, with no sampling, strobe, code or DVALID.
     - logic bench: the clearing pass, and no boosted or bootstrapped phase high longer than
       its window at any time, reset included (the earlier controller fails it). Own row
       reset_clear (1 mV) in the converter bench. Not met: the top plates are within 0.18 mV,
       but Cd sits 16 to 19 mV above VCM before the first counted ph5, the FIR pairs within
       0.2 mV of each other. Listed.
   * - R21
     - The comparator row was measured at 0.5 V of common mode while the converter's top
       plates sat at 0.37 to 0.47 V at slow_cold.
     - major
     - R20's fix, and the comparator bench at the lowest and highest common mode that the
       converter shows.
     - comparator bench at 0.4816 V and 0.4858 V at every corner, the slower decision
       judged: 1.38 ns at slow_cold. The converter bench prints cm_min_v and cm_max_v, 0.4816
       to 0.4858 V over the three corners with the kickback neutralizer (clean-clone CI run of
       commit 3fb7f9e).
   * - R22
     - The trim did not reach ss, 1.08 V, 105 C or ff, 1.32 V, -40 C, and a binary bank on a
       fixed Ca could not span the range with a small enough step.
     - major
     - Reservoir of 33 to 143 units with a six-bit bank, whose 16 words a static decoder of
       kit cells picks. G follows about the 0.45 power of the reservoir at the low end and
       0.1 to 0.2 at the high end, not the 0.3 of the plan, so the words were chosen from the
       extracted FIDA's gain.
     - fida_gain, g_beta1 and g_beta2_gamma at the locked corners and in the block
       configurations; make crossed of 2026-12-21 (Corners between the locked ones) met the
       fida and coefficients rows at all eight corners between the locked ones. The step of
       G reaches 4.4 % at slow_cold against the plan's 3 %, out of reach with 16 codes over
       that span (3.2 % a step on average there). Listed.
   * - R23
     - The FIR array routed the switching lines of both halves in one order, leaving 7.8 to
       9.8 mV on the top plates after ph5 and HD3 of -75.8 dBc at fast_hot.
     - major
     - Mirrored routing of the two halves, and each ph5 bootstrap circuit beside its switch.
     - Own row ph5_offset (0.5 mV) on the transfer bench: -0.14 to -0.17 mV at the three
       corners. sampling_hd3 at fast_hot is still -76.0 dBc, set by the wiring inside the
       bootstrap cell, and with it the model's SNDR at OSR 16 misses at fast_hot (75.9 dB).
       Listed.
   * - R24
     - The whole converter did not run on the kit's models: Newton diverged on the
       controller's kit cells, whose compiled PSP model has no voltage limiting.
     - blocking
     - The converter bench runs the controller's gate netlist in Icarus through d_cosim, with
       its output buffers, the gates on CMPP and CMPN and the first clock cell on transistors.
     - convert bench on the kit's own models: runs through at the three corners, slow_cold at
       reltol 8e-5 because every run at 1e-4 stopped there. With the comparator's kickback
       neutralizer every residue is within 0.51 LSB and start-up is 0 at every corner. Its
       options do not pass the convergence test (a decision flips in the ninth conversion at
       reltol 5e-5), and its CPU time is about 25 to 31 minutes a corner. Listed.
   * - R25
     - The power figures disagreed: the controller alone drew 69.2 uW while the whole
       converter on diagnostic models drew 95.4 uW.
     - minor
     - Power printed by supply and by share beside the total.
     - convert bench at typ: 96.6 uW in all, with the analog core 25.4 uW, the boundary cells
       6.9 uW and the controller's kit cells 64.4 uW from the run of the controller alone. The
       controller is over its 50 uW share. Listed.
   * - R26
     - One flipped decision moves the next two codes by about 2 and 1 LSB, so raw codes sit at
       the 2 LSB limit of model_agreement unless the model follows the transistor run.
     - minor
     - The model starts from the transistor run's residues and takes that corner's STF, LSB,
       offset and coefficients.
     - model_agreement at every corner: the converter bench runs the model over the eight
       conversions after start-up from the FIR that the two residues before them left, with
       its own trim search, transfer and offset. Codes 2 LSB apart at most at every corner
       (the model from reset in the CI trial run of commit 5319a45, and the same from the
       transistor state, recomputed from that run's waveforms), at the limit.
