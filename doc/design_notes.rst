Design failures and their fixes
===============================

Each note records a circuit, bench or flow step that did not work, why, and what fixed it.

Comparator
----------

- A NAND SR latch driven straight from the StrongARM outputs gave wrong decisions at 1 mV.
  Its input load depends on the state it holds, which favoured the previous decision by
  more than 1 mV. Equal inverters now load both latch outputs identically during reset,
  followed by a NOR SR latch.
- With a 4 um input pair and no drain capacitance the input-referred noise at fast_hot was
  about 0.8 mV (estimate), because the integration window was near 0.1 ns. An 8 um pair with
  12.6 fF MIM capacitors on the drain nodes brings it to 0.43 mV (estimate) for 0.1 ns more
  delay at slow_cold.
- The first comparator bench did not settle its precharge: a 2 um switch and 100 ohm left 5 %
  of the previous strobe's input, so 0.95 mV was applied instead of 1 mV. A 4 um switch,
  50 ohm and a 6.5 ns window now land within about 2 uV.
- The kit's PSP operating-point values (gm, sid) stay frozen at the operating point during a
  transient, so the noise estimate integrates drain currents measured by ammeters in a copy
  of the front end instead.

- The NOR SR latch's series PMOS cost about 0.4 ns at slow_cold in one variant of the
  latch. NMOS pull-downs with a cross-coupled keeper recovered it (1.40 to 1.26 ns on an
  ideal-input deck). The cell in the tree keeps the NOR latch and meets the row at 1.27 ns.

- In the first converter run at typical (with a 1 fF shunt on every node, see Controller)
  the comparator decided five times in 132 strobes
  against inputs between -0.24 and -0.86 mV, always towards "TOPP above TOPN". The cell is
  symmetric, the top-plate common mode was 0.487 V, and CMPP and CMPN each drive one gate
  input of the controller, so the cause of this offset of about 0.7 mV is not found yet. It
  shifts every residue by the same amount, and the largest residue was 0.95 LSB against
  the specification's 1 LSB.
- Near full scale the converter's residues leaned to one side by about 0.6 LSB (typ and
  fast_hot at +0.85 FS, both negative), as if the comparator tripped 1.1 to 1.3 mV off zero.
  The comparator alone trips within 0.1 mV of zero at 0.4785 V, with the controller's
  nor2b/nand2b inputs on its outputs or with the bench's registers. The lean comes from
  kickback. As CMPCLK rises, the tail node falls from about 0.36 V to ground and pulls
  5 to 7 mV of common mode off both top plates within 0.1 ns. At that speed the bit drivers
  do not hold the bottom plates (the MSB halves follow the top plates by 85 to 90 %), so
  the top-plate impedance is set by the drivers. A half on VREF through its PMOS pair
  moves more than a half on VSS through its NMOS pair. Because the two arrays hold
  complementary codes, part of the common-mode kick turns into a differential step of
  about 1.5 mV while the latch decides, and its sign follows the input. At -0.85 FS the
  kick was -1.45 mV and the residues leaned positive (+0.70 and +0.12 LSB in the first
  two counted conversions).
  With both arrays in the reset pattern the in-situ trip point is within 0.1 mV of zero.
  With the TOPP halves on VSS and the TOPN halves on VREF it is above +1.15 mV.
- Slowing the kick or weakening the pair would cost decision time or noise, so the fix
  cancels the kick at the comparator, and it is now in the design (devices M24 to M31 of the
  comparator). It was first tried in scratch copies of the converter deck (gear, reltol
  1e-4, KLU, runs of 2026-12-21). The converter bench ran it at fast_hot and slow_cold in a
  scratch clone (signoff sim, 2026-12-21): largest residue 0.418 and 0.505 LSB, start-up 0 at
  both. The dummies raise the even part of the top-node capacitance from 0.065 to 4.8 fF, and
  the strobe common mode to 0.4816 to 0.4858 V, so the comparator deck now runs at those two
  levels (1.38 ns at slow_cold, signoff sim of 2026-12-21). Dummy NMOS devices with their gates on INP and INN
  hold channel charge while CLK is low and return it as CLK rises, which opposes the
  tail's pull. Half of the dummy area (1.5 um by 0.5 um a side) sits on CMPCLK itself and
  half on a copy delayed by two small inverters. One group alone releases its charge too
  early and the other too late. Together they keep the common-mode kick within 0.5 mV of
  zero over the first 0.2 ns, against 1.7 mV without them (top plates of 536 unit MIM
  capacitors, typ). In the converter the differential kick during the decision drops from
  about 1.5 mV to under 0.4 mV. At typ the ten counted residues lie between -0.49 and
  +0.40 LSB with a mean of -0.04 LSB (were -0.93 to -0.17 LSB, mean -0.53), and the
  in-situ trip point lies between -0.18 and +0.02 mV (was -1.25 to -0.80 mV). The
  comparator row at slow_cold moves from 1.417 to 1.422 ns, and the comparator's own
  supply power from 2.92 to 3.50 uW.
- A single dummy pair on CMPCLK (3 um) and 4 fF MIM capacitors from CMPCLK to each input
  were also tried. Both return their charge with the clock edge, ahead of the tail's fall,
  so the converter still saw a bipolar differential kick (1.4 to 1.9 mV of the other sign
  at 0.02 ns, then about 0.6 mV from 0.15 to 0.3 ns).
- The cancellation tracks the corners only roughly. Over the first 0.2 ns the common-mode
  kick is -0.1 to +0.5 mV at fast_hot (was -1.1 to -2.4 mV) and +0.15 to +0.5 mV at
  slow_cold (was -0.2 to -0.9 mV), so slow_cold is slightly overcompensated.

CDAC
----

- The first drivers (0.1/0.05 um of PMOS/NMOS per unit) settled in 1.8 ns and loaded VREF for
  no benefit. At 0.03/0.015 um per unit the slowest bit settles to 0.1 LSB in 4.3 ns at
  slow_cold, inside the 10 ns half slot.

Sampling
--------

- Top-plate sampling through a bootstrapped switch gave -65.5 dBc of HD3 at fast_hot and
  -69.4 dBc at typ with the switch alone, because its charge injection at opening depends on
  the input. Sampling moved to the bottom plates: the top switch opens first at a fixed
  voltage (VCM), and the input switches open half a slot later onto plates that the drivers
  then force to VREF or VSS.
- With bottom-plate sampling the first static transfer read -85.5 dBc of HD3 at typ (17 DC
  inputs, reltol 1e-4, on the schematic FIR network of 87 and 89 units), at the limit. This
  run and the two below were scratch runs of the bench code, not sign-off runs. A run with
  ph5 held off read -92.7 dBc, so the third harmonic came from ph5. The ph5 switches open while the top plates carry the signal, and
  their channel charge follows the body effect, which is odd in the signal. Shrinking M5
  and its dummy from 4 um to 1 um gave -94.9 dBc at nine inputs. Their on-resistance, about
  1 kohm at slow_cold, still settles the share within the 10 ns of ph5.
- When SAMPLE falls, the bootstrap circuit grounds its capacitor's bottom plate while the gate
  line is still up, so each input node is pulled down for a moment and the floating bottom
  plates settle 0.1 to 0.2 V low (typ, 0.05 V and 0.95 V inputs). The top plates float by
  then and the drivers force the bottom plates at slot 3, so the sample is not affected, but
  the source sees a kick every conversion. In the converter at slow_cold the top plates'
  common mode falls by about 0.11 V between slots 2.4 and 2.9, as SAMPLE falls, and stays near
  0.37 V through the first conversion, while later conversions come back to 0.45 to 0.47 V
  once the drivers are on (scratch run on the diagnostic models, 2026-12-20). Why the first
  conversion does not come back is not found yet. The
  comparator then decides 1 mV at slow_cold in 1.65 ns at 0.45 V and 4.37 ns at 0.37 V,
  against 1.28 ns at 0.5 V where its row is measured (scratch runs of the comparator deck).
  Not changed yet.
- The static transfer through whole conversions (transfer bench, 17 DC inputs across
  +-0.9 FS, reltol 1e-5) reads the top plates at each stage. In the clean-clone CI run of
  2026-12-20 it gave -82.0 dBc of HD2 and -80.5 dBc of HD3 at typ and -81.6 and -72.8 dBc at
  fast_hot, with the third harmonic already on the top plates after ph5.
- Cause, found with scratch runs of the same bench code at fast_hot (nine inputs, reltol
  3e-5, the top plates read at slots 3.25, 3.9 and 15.5): the first conversion after the
  bench's reset read 280 uV off the line through the others, and 450 uV off with the inputs
  in the reverse order, so the error followed the first conversion and not the input.
  Converting every input twice showed that each conversion also keeps about 85 uV of a step
  of 0.225 FS from the conversion before it (3 uV on the schematic FIR network). Fix: the
  bench now converts a warm-up input one step below the first and does not read it, so
  every read conversion follows one a step lower and the memory term is a constant offset.
  The signoff sim runs of 2026-12-20 after the fix read, with the same 17 inputs:

  .. list-table::
     :header-rows: 1

     * - Figure
       - slow_cold
       - typ
       - fast_hot
     * - HD2 of code plus residue
       - -87.8 dBc
       - -104.0 dBc
       - -117.6 dBc
     * - HD3 of code plus residue
       - -89.4 dBc
       - -89.3 dBc
       - -75.8 dBc
     * - HD3 of the top plates after ph5 (slot 3.9)
       - -89.7 dBc
       - -88.3 dBc
       - -76.4 dBc
     * - fitted cubic after the best line
       - 29.4 uV
       - 29.6 uV
       - 136.6 uV

- HD3 at fast_hot is still over the budget. Scratch runs at fast_hot (nine inputs, reltol
  3e-5, with the warm-up conversion) read the cubic on the top plates during ph5 (slot 3.25):

  .. list-table::
     :header-rows: 1

     * - FIR network in the run
       - Cubic during ph5
       - HD3 of code plus residue
     * - extracted (each input converted twice, the second read)
       - 81 uV
       - -76.2 dBc
     * - extracted, every wiring capacitor removed
       - 32 uV
       - -83.6 dBc
     * - extracted, every coupling between two FIR nodes moved to ground
       - 80 uV
       - -74.5 dBc
     * - extracted, the wiring of the four ph5 bootstrap circuits removed
       - 32 uV
       - -85.2 dBc
     * - extracted, only the wiring of the ph5 gate lines removed
       - 44 uV
       - -82.9 dBc
     * - extracted, only the wiring of the bootstrap circuits' inner nodes removed
       - 38 uV
       - -80.6 dBc
     * - extracted, with 28 um instead of 20 um bootstrap capacitors
       - 80 uV
       - -75.2 dBc
     * - schematic
       - 31 uV
       - -81.4 dBc
     * - schematic, 50 fF from each ph5 gate line to VSS
       - 53 uV
       - -73.7 dBc
     * - schematic, 50 fF from each ph5 gate line to PH5
       - 137 uV
       - -73.4 dBc

  So the extra load that the drawn FIR network puts on the ph5 gate lines (47 to 60 fF each,
  against the 5 fF estimate of the schematic) and on the bootstrap circuits' inner nodes adds
  the third harmonic at fast_hot, and the same load added to the schematic reproduces it. Note
  that the schematic FIR network itself reads -81.4 dBc at fast_hot, so the ph5 opening adds
  about 30 uV of cubic even with short gate lines. A larger bootstrap capacitor does not
  help, so it is not the boost ratio. Delaying the bootstrap's release of its capacitor at turn-off (the kick below),
  with a shared delay line and gates in a scratch netlist, stopped the cubic from growing
  after ph5 (103 uV during ph5, 102 uV after it) but raised it during ph5. The next layout
  puts each bootstrap circuit next to its switch, to shorten the gate lines. Not resolved yet.

Bootstrapped switch
-------------------

- A 10 um switch tracked to 10 uV in 50 ns but injected 9 mV at 0.95 V input (4 mV at
  0.05 V), a 0.6 % gain error and a source of distortion. At 4 um it tracks within 46 uV at
  slow_cold and injects 2.5 times less.

Controller
----------

- Yosys left the falling-edge and set flip-flops unmapped, because the kit has only
  rising-edge flops with an active-low reset. dfflegalize now turns them into those with
  inverters before dfflibmap.
- A design deck and the first netlist writer wired the kit's buffers backwards. The kit's
  standard-cell subcircuits list their output first (X A VDD VSS), and the reversed buffers
  fought their sources with 2.4 mA. The netlist writer now takes every pin order from the
  kit's SPICE.
- The kit's Verilog cell models do not parse in Icarus (edge-sensitive paths with ifnone).
  Gate-level simulation uses cell models written by Yosys from the Liberty file.
- On transistors the controller stopped with 'timestep too small' at fixed logic events
  (55.5 ns with gear, 441.4 ns with trap), with or without KLU and with or without the MIM
  decoupling, and the whole converter stopped at 561 ns. A small shunt capacitor on every
  node (ngspice cshunt) ran it through, but the shunt also lands on the node inside each
  cap_cmim model (behind its 55 mohm series resistor): 1 fF made every 6.32 fF FIR unit 16 %
  larger, and the converter's STF fell from 0.741 to 0.713, 11 LSB of track error at
  0.85 FS. The cause was the absolute tolerances: with vntol = 10 uV and abstol = 0.1 nA
  (gear, no shunt) the converter runs through at about 0.27 s of CPU per ns of simulated
  time, and its STF agrees with the coefficients bench. reltol = 1e-4 also runs through, at
  twice the CPU time.
- With those tolerances the converter bench still stops with 'timestep too small' at the
  extreme corners, at 322 ns at slow_cold and 590 ns at fast_hot (both in the first
  conversion). Three variants were run to 700 ns at each corner: reltol 5e-4, vntol 0.1 mV
  with abstol 1 nA, and a 0.01 fF shunt. All three pass 700 ns at fast_hot and all three stop
  at slow_cold, between 384 and 443 ns. Over the whole 5 us at typ, vntol 10 uV with
  abstol 0.1 nA stopped at 3.09 us and trap stopped at 900 ns, while reltol 5e-4 and vntol
  0.1 mV with abstol 1 nA both ran through. The bench now uses the latter (0.05 LSB of
  voltage tolerance). The two that ran through left residues that differ by up to 0.8 LSB
  (largest 0.99 and 1.13 LSB), because decisions near the comparator threshold depend on
  the numerical error, so the residue row has little margin at typ. slow_cold is open, and
  the converter rows at that corner stay on the pending list.
- The clock of the SAR register and of the output register is gated by latch-based clock
  gates, because 50 flip-flops clocked every cycle drew too much. In the same controller
  deck (with a shunt capacitor on every node, see above) gating cut the supply current from
  77 to 61 uA. Without the shunt the gated controller draws 54 uA (65 uW) at typical.

- Reset parks the counter in slot 19, which enabled the SAR register's gated clock for the
  whole reset and supply ramp. Every clock-gate enable is now ANDed with RST_N, and the
  gates are the kit's clock-gate cell (sg13g2_lgcp_1), so the timer sees them as clocks.
- The kit clock gate's latch holds while CLK is high, so a strobe would have run on to the
  falling edge after reset was asserted. cmpclk is ANDed with RST_N after its gate.
- Reset first held the top switch, ph1 and ph3 on, to clear the FIR before the first
  conversion. A gate booster charges its capacitor only while its phase is low, so a phase
  held high from power-up leaves its gate line near 0.3 V and its switch open: the top plates
  started the first conversion at 0.37 V at slow_cold. Reset now holds every phase off, and
  the first conversion after release is a clearing pass that pulses only the top switch, ph1
  and ph3 in their own slots, with no sampling, strobe, code or DVALID. The logic bench checks
  the pass, and checks every quarter slot, reset included, that no boosted or bootstrapped
  phase stays high longer than its window in the timing table; the earlier controller fails
  that check in reset.
- With the gated clocks still during reset, the controller deck at slow_cold and ngspice's
  default reltol still stops with 'timestep too small, trouble with node vdd', now at
  25.08 ns of the 40 ns supply ramp (VDD near 0.68 V), as the flip-flops' internal clock
  nodes switch together. Bisecting the netlist did not reduce it to a few devices: the
  flip-flops with the clock inverter and the three clock gates (57 cells) stop, any one
  clock gate alone runs through, and removing any single flip-flop from a stopping set of
  46 lets it run. Decks of 1 to 53 kit flip-flops run through, and so does the full deck with
  a 0.52 ns step limit. In a copy of the model cards used for this diagnosis only, swigate=0
  ran through the ramp. The deck runs through at every corner at reltol 1e-4 (26 to 29 min
  of CPU for 860 ns), which it now uses.
- In the stock OpenROAD flow the clock tree builder stopped at the inverter ahead of the SAR
  register's clock gate, so the gated clock of its 22 flip-flops stayed on one net against
  Liberty's fanout limit of 8. The flow now names clk, sar_clock and load_clock as the roots of
  the tree, because naming roots also stops it from finding load_clock by itself. It leaves
  out dummy loads, whose open outputs sit below Liberty's minimum load of 1 fF.
- The placer's OpenMP threads spun while one of them waited for a core held by another job:
  104 s of CPU and 21 s of wall time for a global placement that takes 0.4 s alone. The flow
  script sets OMP_WAIT_POLICY to PASSIVE, which leaves the layout unchanged.

ngspice
-------

- In the control language, ``>`` and ``<`` inside ``let`` are read as output redirects. Use
  ``gt``, ``lt`` and ``and``.
- A subcircuit parameter named ``ln`` collides with the logarithm function and gives
  "Undefined parameter [l]".
- A ``tran`` step of 10 ps forces 10 ps steps over the whole run, because ngspice caps the
  internal step at the print step. A CDAC settling deck over 1.8 us ran over 20 minutes at
  10 ps and about 11 minutes at 0.5 ns. Every bench here gives 1 ns or more and lets the
  truncation-error control refine the edges.

Top switch
----------

- The first C-V bench of the top node solved an operating point and ran .ac. The operating
  point failed on the whole core (floating plates, latches) and the fallback took 30 s a
  point. The bench now ramps everything up from zero with uic and takes the capacitance
  from the current of a slow antisymmetric ramp, up and down, which also cancels leakage.
- After uic the Cres1, Cres2 and Cd nodes sat at 0 V and leaked about 35 nA into each top
  plate at fast_hot through the off ph5 switches. One ph1 and ph3 pulse now puts them on
  VCM first, as every conversion does.

Layout
------

- Magic's getcell places a cell by its bounding box, not its origin, so devices overlapped.
  Cells are placed with their origin on the box.
- The device generator's own guard rings broke the pSD rules next to gates without a bottom
  contact, and its source and drain Metal2 broke M2.b and M2.d on 0.5 um devices. Both are
  switched off: one ring is drawn around each row, and Metal1 is lengthened under the channel
  for the vias.
- LVS refuses ideal capacitors, so the estimated wire loads left the fida and fir_network
  schematics. The bootstrap switches and gate boosters drawn inside the FIR network keep
  theirs as leaves, and the FIR layout is compared with a netlist that drops them.
- The first extracted FIDA gained 14.15 at code 4 against 16.05 on the schematic. Runs with
  only some extracted capacitors kept showed that a few fF from INP and INN onto the held
  gate nodes GP and GN caused all of it. The output transistors now sit in two facing rows
  with the gates between them, and INP and INN leave at the far ends: the extracted gain is
  16.14. The logic nets still run in long channel tracks, so tau0 at code 15 is 6.2 ns at
  typ against 2.7 ns on the schematic.
- The FIR array puts 146 to 180 fF of wiring on each Cres1, Cres2 and Cd node, 34 to 43 fF of
  it between the P and N node of one capacitor. Reordering the columns so that no P column
  stands next to its own N column cut that coupling to under 3 fF, but moved it to other
  pairs and left the totals unchanged, so that version was dropped. Magic extracts about
  0.36 fF on every 2 x 2 um unit from its TopMetal1 and Vmim edges, 31 fF for 87 units, and
  each column strip adds about 9 fF. The rest is the routing from the array to the switches.
- The static transfer carries an offset of 4 to 5 LSB, and the converter's codes and its loop
  equation the same. Scratch runs of 2026-12-20 with zero input and no mismatch traced it to the
  drawn FIR network's wiring. With the schematic FIDA and FIR network the top plates end ph5 at
  0.000 mV, and with the extracted FIR network at +8.84 mV (typ), +7.83 mV (slow_cold) and
  +9.83 mV (fast_hot), in the whole core and in the block bench alike. ph1 to ph3 then move the
  floating top plates by -0.5 to -0.9 mV, and the ph4 gate line adds about +0.7 mV in the
  converter. The FIDA's own offset (-0.06 mV), the top switch (under 0.01 mV) and the
  comparator (under 10 uV) do not matter. Most of it appears when ph5 closes, through couplings
  that differ between the halves: PH5 couples 7.19 fF to R1P against 0.21 fF to R1N, G4 2.45 fF
  to R1P against 0.11 fF, and the ph5 gate lines cross to the other half's nets (G5R1P to DP
  7.49 fF). The channel router lays its vertical Metal3 lines in the order in which their nets
  first appear (G4, R1P, PH5, G5R1P, DP, G5DP, DN, G5DN, R1N, G5R1N), so the switch row mirrors
  but its wiring does not. Averaging the couplings of PH5 and the ph5 gate lines over the two
  halves in the extracted netlist left 0.41 mV at typ. Fix: the switches, the ph5 bootstrap
  circuits and their channels are drawn once, as the TOPP half, and placed twice, the second
  copy flipped about the middle of the capacitor array. The gate boosters stand upside down
  under both halves, and each switching line of the channel between them is drawn out to the
  mirror image of its span. In the extracted netlist every switching line now couples to a P
  net exactly as to its N net (PH5 0.461 fF to R1P and to R1N, G4 0.422 fF to each). Only
  the couplings among the capacitor nets still differ between the halves, in the channel
  under the array, where the P and N net of one capacitor run on different tracks (R1P to
  R2N 16.0 fF, R1N to R2P 19.8 fF). The -0.14 to -0.17 mV that the top plates still show
  after ph5 (table below) is not traced further.
- The first mirrored draft failed the Metal4 minimum area (0.144 um2) where a ph5 gate line
  meets its switch in a single via stack. A 0.6 um piece of Metal4 is drawn there. That draft
  also kept the boosters' ports in a channel below them, joined to the halves through spines
  right of the block, and the mirrored spans of those lines put 75 to 94 fF on G1 to G4 and
  PH5 (52 to 63 fF before). With the boosters upside down their lines carry 50 to 68 fF.
- The mirrored layout took 11 to 16 fF of wiring off every Cres1, Cres2 and Cd node, which
  now carry 107 to 132 fF. With the old 56 and 58 units the trim chose a higher G (17.65 at
  slow_cold in the FIR network's block bench, over the 17.5 of the FIDA gain row), and G·β1
  over G·β2γ rose from about 1.99 to 2.04 against 1.949. Cres1 now has 58 units and Cd and
  Cres2 62, in columns of 16 slots. With the FIDA of commit 36410cc the block bench (signoff
  run of the FIR network's configuration) reads G·β2γ 0.987 to 1.002 and G·β1 1.972 to
  1.990, at G 16.57 (fast_hot, code 9), 17.00 (typ, code 5) and 17.18 (slow_cold, code 10).
- Each ph5 switch now sits under the gate spine of its own bootstrap circuit, so the ph5 gate
  lines carry 25 fF of wiring instead of 47 to 60 fF, most of it inside the bootstrap cell,
  whose gate spine runs its whole height. The third harmonic at fast_hot did not move.
  signoff sim runs of the transfer bench on the mirrored array, with the FIDA of commit
  36410cc and the bench's options (reltol 1e-5, vntol 1 uV), read as follows. The offset
  after ph5 is the quantizer's input, TOPN - TOPP, at slot 3.9 of the zero-input conversion.

  .. list-table::
     :header-rows: 1

     * - Figure
       - slow_cold
       - typ
       - fast_hot
     * - top plates after ph5 with zero input (ph5_offset_mv)
       - -0.138 mV
       - -0.151 mV
       - -0.168 mV
     * - code offset
       - -0.073 LSB
       - -0.081 LSB
       - -0.091 LSB
     * - HD2 of code plus residue
       - -107.1 dBc
       - -111.2 dBc
       - -123.1 dBc
     * - HD3 of code plus residue
       - -102.0 dBc
       - -91.6 dBc
       - -76.6 dBc
     * - CPU time
       - 12.5 min
       - 11.2 min
       - 10.8 min

  A run at typ with reltol and vntol halved (NSADC_TOLERANCE_SCALE 0.5, 15.5 minutes of CPU)
  moved the offset after ph5 by 0.1 uV, against the 50 uV that a tenth of its 0.5 mV bound
  allows, the fitted cubic by 0.05 uV and HD3 by 0.02 dB, so the bench's options hold for
  the new figure too.

  This is the fourth recorded attempt at HD3 at fast_hot (after the larger bootstrap
  capacitors, the FIR couplings moved to ground and the delayed release in Sampling), and it
  still misses -85 dBc. The first array with gate lines of 47 to 60 fF read -75.8 dBc, this
  one with 25 fF -76.6 dBc, so the part of the gate line outside the bootstrap cell is not
  what sets it. A scratch run of the same fast_hot deck with every extracted capacitor on the
  nets of the four ph5 bootstrap circuits removed (their inner nodes and gate lines, 326 fF
  in all, 9.9 minutes of CPU) read -85.5 dBc, with a cubic of 46 uV against 126 uV. The
  wiring inside the bootstrap cell, which this layout leaves as it was, is therefore what
  sets HD3 at fast_hot, and a compact bootstrap cell is the next step. Both groups of its
  nets matter: without the wiring of the gate lines and the capacitor plates (230 fF) the
  run read -82.4 dBc, without that of Z, ONB and GM (137 fF) -82.9 dBc (8.6 and 8.9 minutes
  of CPU).

  At the two crossed corners where HD3 missed (signoff sim of the crossed configuration) it
  reads -84.5 dBc at ff, 1.08 V, 105 C (-82.9 dBc with the first array) and -77.3 dBc at ff,
  1.32 V, 105 C with wcs passives (-77.1 dBc), and the top plates end ph5 at -0.162 and
  -0.146 mV (11.5 and 12.5 minutes of CPU).

Simulation time of the block benches
-------------------------------------

- The core with bottom-plate sampling (three-state drivers and an input switch on every
  half) simulates about 1.45 times slower per nanosecond than the first core: 59 s against
  41 s of CPU for the same two-conversion gain deck at typ with KLU, on a loaded machine.
- The trim search first measured the taps at code 8 and then G at four to six codes by
  bisection, and every code that it chose away from 8 cost a second tap run: about 4.4 minutes
  of CPU for a coefficients run at typ. It now measures G at codes 0 and 15, guesses the code
  from the tap ratios at typ, and refines the gain curve with each tap run until the best
  code is one that it measured, with a neighbour predicted within 0.5 % measured as well:
  3.5 minutes for the coefficients bench and 3.6 minutes for the fida bench at typ, with the
  same code (4) at typ.
- The FIDA gain needs the 1 ns step limit during ph4: 5 ns moved G by 1 %. Raising reltol
  from 1e-4 to 1e-3 moved G by 0.02 % and the taps by 0.0005, and cut the gain deck from
  59 s to 37 s, so the coefficients and fida benches run at reltol 1e-3 (see Convergence of
  the precision benches). A breakpoint source that held 1 ns steps inside ph4 alone saved
  nothing, because edges and the truncation error set most time points.
- The six-bit reservoir was first drawn as 143 separate MIM units of 7.3 um, and every bench
  with the extracted FIDA became several times slower: the transfer bench at typ had not
  ended after 40 minutes of CPU, against 11 to 13 minutes with the earlier reservoir, although the FIDA is idle in that bench. Each cap_cmim is a subcircuit
  with a 55 mohm resistor in front of its capacitor, so every unit added a node with a time
  constant of a few femtoseconds, and the timestep control paid for 143 of them. The first
  three conversions of the transfer deck at typ took 698 s of CPU as drawn, 144 s with each
  column's run of one net merged into one plate, and about as long with one plate for each
  net (scratch copies of the deck from the clean-clone CI run of commit 4487672, one thread).
- The reservoir is now drawn as 18 plates, one for each run of a net in the array's 13
  columns of 11 units, each exactly that many units' area (7.3 um wide and 7.3 um a unit
  long). The whole transfer bench at typ then took 14 minutes of CPU (signoff sim of
  2026-12-21). The fida and coefficients benches, where the FIDA amplifies, were not slowed
  by the separate units: 2.9 and 2.5 minutes of CPU at typ on an idle machine (convergence
  runs of 2026-12-21), as before. The plates lose a little perimeter
  against separate units, which moves the bank ratios by under 1 %, and the per-corner trim
  takes that up: typ still chooses code 8.
- The transfer bench ran its 17 conversions at reltol 1e-5, which the distortion rows were
  thought to need. At reltol 1e-4 (vntol 1 uV) the fitted cubic reads 25.1 uV at typ, against
  21.9 uV at half of both and 22.2 uV at 0.3 of both, well within the 15 uV that the budget
  allows, and HD3 moves from -91.7 dBc (reltol 1e-5) to -90.8 dBc. The bench now runs at
  1e-4, in 8.3 minutes of CPU at typ instead of 13 to 15 (convergence runs of 2026-12-21,
  made just before the comparator's kickback neutralizer went in). With the neutralizer the
  cubic reads 57.2 uV at typ and moves by 2.9 uV at half and at 0.3 of both tolerances
  (convergence runs of 2026-12-21).
- The model bench and the model's planted fault added about 60 core-minutes to CI (model bench
  8 to 11 minutes of CPU a corner in the CI trial run of 2026-12-21, half of it the static
  transfer through seven whole conversions), and a CI run on eight cores took 255
  core-minutes before the faults. The model bench now fits its cubic to five conversions and
  reads HD2 and HD3 from the cubic. The fida bench's eight mismatch samples at typ are judged
  on the trimmed gain alone, so they now search on the prior gain curve, as the coefficients
  bench does, and skip the runs at codes 0, 8 and 15 (about 4.3 minutes a sample before).
  The converter at slow_cold stopped at reltol 1e-4 in every run and was rerun at 8e-5, so
  that corner now starts at 8e-5.

Converter bench
---------------

The converter bench now runs every analog leaf on transistors and the controller's synthesised
gate netlist as event-driven logic in Icarus, inside ngspice through d_cosim. The kit cells at
the logic's boundary stay on transistors:

- the output buffers of every phase line, DAC control, DOUT bit and DVALID (sg13g2_buf_4 on
  POS, NEG and CMPCLK, sg13g2_buf_2 elsewhere), which drive the top level's wire loads and the
  analog blocks,
- the two gates that load CMPP and CMPN (sg13g2_nor2b_1 and sg13g2_nand2b_1), whose outputs
  are bridged back into the logic,
- the clock inverter that starts the falling-edge clock path. CLK itself is bridged to the
  flip-flops and clock gates behind its 50 ohm source and 100 ps edges.

The split is written from the Yosys netlist at every run and compiled into the run folder. Every
bridged net carries the wire load of the netlist writer plus the Liberty input capacitance of the
event-driven pins that it feeds, so CLK carries about 75 fF. The gate models have no delay, so
the logic's outputs are held back by 0.2 ns, a flip-flop's clock-to-output time at typ. The
boundary cells have their own supply branch, which gives their share of the power. The power
row adds the controller's logic from a run of the controller alone on transistors, with its
boundary cells on a separate supply, over the first conversion after the clearing pass. That run
is made at typ only.

- d_cosim's Icarus shim passes each port through one 32-bit VPI word. With the 43 logic outputs
  in one vector, the 11 above bit 31 (the phase lines and CMPCLK) never reached ngspice, while
  Icarus itself ran them. The ports are now cut into words of 32 bits. The shim also scales
  Icarus ticks by the time unit, so the logic is compiled at 1 ps for unit and precision.
- ngspice sets trtol to 1 as soon as any XSPICE device is present, which tightens the
  truncation error of the whole analog core sevenfold. The bench sets xtrtol back to 7.
- At the earlier options (gear, reltol 1e-3, vntol 0.1 mV, abstol 1 nA) the deck at typ stops
  with 'timestep too small, cause unrecorded' at 881 ns, 1 ns into the last strobe of the first
  counted conversion. The same deck on the diagnostic copy of the MOS cards (below) runs past it,
  so this is the stop in the kit's compiled PSP model described below, now without the
  controller's cells. At reltol 1e-4 the deck runs through the whole 4.6 us at typ in about 16
  minutes of CPU (scratch run with trim code 4), and the bench now uses that.
- The controller alone stopped with 'timestep too small' at 1381 ns at gear, reltol 1e-3,
  vntol 0.1 mV and abstol 1 nA, 19 ns before the end of a second counted conversion. Its power
  deck now runs one counted conversion, which it completes at those options.
- Stimulus decks that drove CMPP and CMPN through 1 kohm made the two comparator gates take
  about 20 Newton iterations a time point while the two inputs differ: about 20,000 iterations
  over 140 ns, against 2,000 with 1 ohm. A 150 ns deck of all boundary cells took 80 s of CPU
  that way. In the converter the comparator's latch drives them, and the power deck drives
  them through 50 ohm.
- The first run of the bench at typ (signoff sim, trim code 8, 32 minutes of CPU of which the
  converter deck took 21 and the controller alone 7) met the track error (0.68 LSB) and power
  (95.8 uW: analog core 25.4, boundary cells 6.9, controller 63.5) and missed the residue
  (1.093 LSB in the ninth counted conversion, so start-up reads 9) and the loop equation
  (0.71 LSB). The residues all lean negative, by -0.29 to -1.09 LSB.
- In that run the stand-in comparator of the controller's power deck fell with the CLK edge on
  which the controller takes its decision. It now holds its output 5 ns past that edge, and
  the controller alone then draws 64.3 uW instead of 63.5 (scratch run, 8.4 minutes of CPU).
- Before the first counted ph5 the top plates sit 191 mV (TOPP) and 110 mV (TOPN) below VCM,
  81 mV apart, Cd 19 mV above it on both halves and Cres1 and Cres2 within 3.5 mV. The FIR
  pairs agree within 0.2 mV, so only their common mode misses the 1 mV. The top plates follow
  the input kick of the bootstrap circuits when SAMPLE falls, which is listed. Their common
  mode at the strobes is 0.479 to 0.481 V.
- The same deck at half the bench's reltol and vntol (reltol 5e-5, vntol 0.5 uV, 30 minutes of
  CPU, run apart from signoff on the deck that the typ run wrote) gives the same first eight
  codes, but its residues drift from the bench's by 0.002 LSB in the first counted conversion
  to 0.04 LSB in the eighth, and the ninth decision flips: codes 847 and 850 against 848 and
  848, residues apart by up to 0.95 LSB. The loop amplifies every small difference of a
  residue, so reltol 1e-4 does not pass the convergence test, and reltol 1e-3 stops (above).
  The reference run reads a track error of 0.81 LSB and a largest residue of 0.98 LSB.
- At slow_cold the first run of the bench reached the 30-minute limit of a bench, on a machine
  shared with three other workers: the trim search and the transfer took 9 minutes, and the
  converter deck was stopped after about 20 minutes of CPU, before its end.
- At fast_hot (trim code 10, 27 minutes of CPU, 21 of them in the converter deck) the bench met
  the track error (0.59 LSB), the residue (0.88 LSB) and start-up (2), and missed the loop
  equation (0.72 LSB). The top plates sat 242 and 120 mV below VCM before the first counted
  ph5, and their common mode at the strobes was 0.475 to 0.479 V.
- With the reservoir drawn as plates, the bench at slow_cold (trim code 11, reltol 1e-4)
  stopped with 'timestep too small; cause unrecorded' at 801.18 ns, 1.2 ns into the strobe of
  the seventh decision of the first counted conversion. A copy of the deck saved every
  comparator node up to 801.17 ns: the latch nodes had fallen from 1.14 V to 0.66 and 0.62 V
  and were just parting, and the inverters behind them had not yet moved. Nothing in the
  circuit is out of place there, and the same stop came with a Newton limit of 50 iterations.
  A run at reltol 8e-5 went through that instant. A run of the bench set that stops with
  'timestep too small' is now repeated once at reltol 8e-5, and the bench prints the reltol
  that it used and the stop that came before (signoff sim runs of 2026-12-21).
- In the same series the bench at fast_hot (trim code 10) left a last residue of -1.07 LSB,
  so start-up never ended inside the run. start-up now counts every conversion of such a run,
  where the bench used to stop with an error and print no figure.

Earlier findings, with the controller on transistors:

- The converter stopped with 'timestep too small' at typ and slow_cold, and reached its time
  limit at fast_hot. Under floating-point traps the first invalid operation was a square root
  of a small negative number inside the kit's compiled PSP model (psp103.osdi), in the output
  NMOS of a kit buffer or in a flip-flop NMOS, after Newton had already diverged (iterates near
  1e6 V). No deck of a few devices reproduced it. A diagnostic copy of the MOS cards with gate
  current, GIDL and impact ionisation off ran through. That copy served as a stand-in for the
  converter rows until the controller became event-driven logic, and has been retired.
- Absolute tolerances, reltol from 5e-4 to 2e-3, trapezoidal integration, a step limit, a
  shunt capacitor and a Newton limit of 50 iterations each moved the stop but did not remove it.
- The deck of about 3,300 MOS, 2,670 of them the controller's kit cells, cost 35 to 48 minutes
  of CPU a corner. At typ the codes of a run at reltol 1e-4 differed from those at reltol 1e-3 in
  8 of 10 conversions, because the loop carries every small difference of a residue into the
  next decisions.

Clearing the FIR before the first counted ph5
---------------------------------------------

- The FIR nodes come out of reset near ground, because every phase is held off through the
  supply ramp. The clearing pass closes ph1 in slot 4 and ph3 in slot 7.5, in the order of a
  conversion, so Cd is released first and floats while ph3 lifts Cres1 and Cres2 by 0.48 V
  onto VCM. The channel under the array couples 22 fF of Cres2 wiring and 1.6 fF of Cres1
  wiring onto each Cd node, and both Cd nodes rose by 23.4 mV at that edge (typ). The
  signoff sim of 2026-12-21 shows only 0.2 to 0.7 mV at the same edge in every later
  conversion, so this is a fault of the reset sequence.
- The rest of the distance is the same in every conversion of that run:

  .. list-table::
     :header-rows: 1

     * - Edge
       - Cd
       - Cres1
       - Cres2
     * - ph1 opens (slot 5)
       - -2.31 mV
       - -0.31 mV
       - -0.21 mV
     * - ph3 opens (slot 9)
       - -0.40 mV
       - -2.56 mV
       - -2.28 mV
     * - top switch closes in the next conversion
       - +0.18 mV
       - +0.11 mV
       - +0.02 mV
     * - SAMPLE falls (slot 2.5)
       - -1.74 mV
       - -1.04 mV
       - -0.18 mV

  The switch steps are the channel charge and overlap of the 1 um switches, whose boosted
  gates fall in about 0.5 ns. When SAMPLE falls, the bootstrap kick (see Sampling) takes the
  top plates' common mode 150 mV down, and 5.6 fF of wiring from TOPP and TOPN onto each Cd
  node and 3 fF onto each Cres1 node carry it over before ph5. The P and N nodes move
  together, so the differential part stays under 0.2 mV.
- Two clearing passes remove the reset fault, tried in scratch and not yet in the design (it
  changes the controller and every converter run). The second pass clears Cd again after Cres1 and Cres2 sit on VCM,
  and its own ph3 moves them by only 2.5 mV. The phases still pulse in their own slots, so
  the timing table and the logic bench are unchanged apart from CLEARING_CONVERSIONS = 2.
  The first counted conversion starts 400 ns later. Scratch runs of the converter deck from
  the signoff run, stopped after the first counted ph5 (gear, reltol 1e-4, KLU, xtrtol 7):

  .. list-table::
     :header-rows: 1

     * - Figure
       - one pass (typ)
       - two passes (typ)
       - two passes (fast_hot, code 10)
     * - top plates (slot 1.95)
       - +0.04 mV
       - +0.04 mV
       - +0.02 mV
     * - Cd
       - +19.2 mV
       - -3.67 mV
       - -8.16 mV
     * - Cres1
       - -3.51 mV
       - -3.38 mV
       - -6.69 mV
     * - Cres2
       - -2.45 mV
       - -2.43 mV
       - -3.03 mV

  The row's 1 mV is still missed, so the row stays listed with these three attempts. At fast_hot Cres1 and Cd also lose about 2 mV by leakage
  while they float from slot 9 to the next ph5.
- Two changes to the gate booster did not help. A weak pull-down (Mpull 0.3/1 um, gate
  falling over about 3 ns) doubled the steps (Cd -6.2 mV, Cres1 -6.0 mV), because
  the booster pulls its bottom plate down while Mlift still joins it to VCM, and VCM fell by
  5.6 mV while the switches were still closed. Releasing the bottom plate only after the gate
  has fallen, with a NOR of ON and GATE on Mbot, removes that 2.5 mV dip on VCM but moves each
  node by only 0.2 to 0.3 mV (Cd -3.45 mV, Cres1 -3.13 mV, Cres2 -2.18 mV with two passes).
- The remaining 2 to 3.5 mV comes from the switch steps above and the kick on the top
  plates, which every conversion carries. Meeting 1 mV needs compensated switches (dummies
  driven only after the gate has fallen) on the Cd, Cres1 and Cres2 switches and a smaller
  kick, or less wiring between the top plates and the Cd and Cres1 nets. Not changed yet.

Netlisting
----------

- xschem exits non-zero on clean netlists and writes the top cell as a commented testbench.
  The Makefile checks the netlist itself and turns the top cell into a real subcircuit.
- The CDAC's port list is long enough that xschem continues it on a second line, which it
  also comments out, so the subcircuit lost its TOP port. The Makefile now uncomments the
  continuation lines too.

FIDA trim
---------

- The first reservoir was a fixed Ca of 10 units of 14 x 14 um and a binary bank of 1, 2, 4
  and 8 units, switched straight by TRIM[3:0], so it ran from 10 to 25 units. At the corners
  between the locked ones it ran out at both ends. Code 15 left G·β2γ at 0.900 at ss, 1.08 V,
  105 C and at 0.937 at ff, 1.08 V, 105 C, and code 0 left G·β1 at 2.075 at ff, 1.32 V, -40 C.
- We then drew reservoir sizes in equal ratios, 33 to 124 units of 7.3 x 7.3 um (81 fF) in
  steps of 8 to 10 %, on the rule that G follows the 0.3 power of the reservoir. On the
  extracted FIDA at typ the steps of G fell from 4.2 % at code 0 to 0.8 % at code 15.
  Scratch runs that added units to the extracted reservoir or removed them showed why: G
  follows about the 0.45 power of the reservoir near 33 units and only the 0.1 to 0.2 power
  above 120 units.

  .. list-table:: G of the extracted FIDA against the reservoir size (block bench decks)
     :header-rows: 1

     * - Corner
       - 33 units
       - 60 units
       - 124 units
       - 160 units
     * - typ
       - 14.18
       - 17.61
       - 20.38
       - 21.10
     * - ss, 1.08 V, 105 C
       - 11.35
       - 14.05
       - 16.54
       - 17.26
     * - ff, 1.32 V, -40 C
       - 16.87
       - 20.93
       - 23.61
       - 24.14

- The reservoir is now a Ca of 33 units and six bank bits of 2, 4, 9, 15, 31 and 49 units,
  all of the same 7.3 um unit, so it runs from 33 to 143 units (2.7 to 11.6 pF). A static
  decoder of 22 kit cells (rtl/trim_decoder.sv, synthesised like the controller) sits in
  the top level beside the FIDA and turns TRIM[3:0] into the bank word. It first sat inside
  nsadc_core, where its cells, which never switch, made the core's gain deck about 15 %
  slower (37.2 s against 32.1 s of CPU at typ). The core benches now drive the bank word of
  each code through kit buffers, from the same table that the decoder's Icarus test holds the
  RTL and the gate netlist to, and the converter bench runs the decoder itself. The
  bit sizes came from the curves above. The 16 words were then picked from the gain of the
  extracted FIDA at all 64 words, at typ, ss 1.08 V 105 C and ff 1.32 V -40 C, as the chain
  from word 0 to word 63 whose largest step of G over those three corners is smallest. The
  reservoir steps widen from under 5 % near code 0 to 24 % at code 15.
- Code 0 stays at 33 units because ff, 1.32 V, -40 C gives G 16.8 there and G·β1 2.007
  (coefficients bench), and 35 units would take G·β1 past 2.046. Code 15 at 143 units
  gives G 17.0 and G·β2γ 0.986 at ss, 1.08 V, 105 C.
- Steps of G do not all stay under 3 %. With the drawn FIDA and FIR network (block bench
  decks, every code) the largest step is 3.5 % at typ, 3.0 % at fast_hot and 4.4 % at
  slow_cold, where G rises 1.6 times from code 0 to code 15 (3.2 % a step on average). The
  bank has no word between 39 and 42 units, and near 33 units one unit moves G by about
  1.3 %, so at typ the step from code 3 to 4 is 3.4 % and its neighbours 1.6 to 1.7 %.
  Fix, not done yet: a seventh bank bit of 1 unit, so that the low codes can take even
  steps and leave more of the span to the high codes.
- tau0 at code 15 grew with the reservoir: 8.2 ns after a 5.1 ns start delay at slow_cold
  (fida bench), against 6.5 ns after 4.7 ns with the first bank. 5 tau0 and the delay still
  fit in the 60 ns of ph4.
- The reservoir recharge draws about 6.1 uW at typ against its budget of 5 uW. A scratch run
  of the block bench's gain deck at typ's code 8 (52 units, 4.2 pF) saw the reservoir drop by
  0.48 V in ph4, so 2.0 pC a conversion comes back from VDD. Not fixed yet.
- The coefficients bench at ff, 1.08 V, 105 C (make crossed) stops with 'timestep too small'
  at 0.44 ns, on the bootstrap switch's node BT, in the tap run at code 13 with the positive
  residue. The same deck stops there again, with its end moved to 921 ns as well, while a
  copy that ends at 20 ns and saves one node runs through. A scratch copy of the tap run at
  code 14 runs and gives G 16.84, G·β1 2.001 and G·β2γ 1.001. Not traced further yet.

Real-number model
-----------------

The model is one SystemVerilog file. nsadc_analog follows the controller's phases and DAC
controls as events and keeps every voltage differential at the top plates, as the comparator
sees it. nsadc_sequencer makes the same phases from the conversion timing table, with reset and
the clearing pass, and nsadc_model joins the two for long runs. nsadc.model writes the inputs,
runs Icarus and reads the code, residue and vx of every counted conversion.

- With every noise off, vx follows the loop equation within 1e-6 LSB, and the mean code of 64
  conversions of a DC input is within 0.05 LSB of the fitted transfer (model tests).
- The comparator's offset rides on the residue, so the loop shapes it like the quantization
  error. A 12 LSB offset moves the mean code by 0.54 LSB with G*beta1 1.955 and G*beta2*gamma
  1.000, and by the whole 12 LSB in a plain SAR.
- Every noise source and the CDAC units draw from their own seeded stream. The controller changes
  cmpclk and ph3 in different delta cycles of one time step, and a shared stream gave the two
  copies of the model different numbers there.
- The first model refused a negative FIDA gain. A FIDA wired inverted is a fault that the model
  bench must show, so the model now takes any gain but zero and simulates the inverted taps.
- 8256 conversions with every noise and the mismatch on take 7 to 10 s of CPU in Icarus 13.
  Verilator 5.046 builds the same file and runs them in 0.2 s with equal codes.
- The controller's testbench runs the controller on nsadc_analog beside a whole nsadc_model with
  the same settings and seeds. Every DOUT, residue and vx must equal the model's, and the model's
  phases must equal the controller's at every quarter slot, reset included.
- The SNDR with 0.5 % CDAC unit mismatch depends strongly on the draw. With the plan's noise
  figures, gains near the targets and the typ transfer, five seeds gave 82.6, 73.8, 76.6, 68.2
  and 82.7 dB at OSR 8 (scratch model runs of 2026-12-21). The stretch row therefore takes the
  worst of five fixed seeds, and the model bench prints each.

Noise estimates
---------------

The model bench estimates each noise of the model from .noise at a frozen operating point of the
real core, patched from nsadc_core and held in one phase state, because ngspice has no periodic
noise analysis. Floating nodes are held at their levels by noiseless 10 Mohm resistors
(noisy=0), boosted gate lines by 100 Mohm, and nodes that carry DC current by 1 kH inductors,
all open in the integrated band.

- The frozen operating points first held floating nodes with 1 Gohm. At fast_hot the
  junctions and off switches leak about a nanoampere a node, so the top plates sat near
  0.14 V and the FIDA outputs near 1.28 V, and the FIDA gain run read 0.41. The feeds are
  now 10 Mohm and noiseless, which holds every node within millivolts.
- A floating source across the FIDA reservoir cost about 10 s of CPU an operating point
  and found none at slow_cold, and .nodeset made it fail at every corner. The reservoir is
  now held as recharged and the outputs on VCM through inductors, and each node of the
  FIDA's enable chain is pulled towards its level through 100 Mohm. The ph4 operating point
  then converges at every corner.
- With the top switch off in ph5, its channel noise moves charge onto the top plates at low
  frequency, 31 % of the ph5 variance between 0.1 and 1 MHz at fast_hot. That is leakage
  over a hold, so the ph5 charge is integrated from 1 MHz.
- Under mismatch (typ, sample 8) DN - DP of the comparator kept its sign where the decision
  changed, and a gain read at each input's own peak came out 8.5 instead of 4.4. Both inputs
  are now read at the same instant.
- Two thirds or more of the FIDA's frozen output noise comes from its two input switches
  (2/0.3 um, gate on A), in series with the inverter gates. That noise adds with gm squared,
  and gm falls by ten within a few ns of ph4, so its share is weighted by G(t) from the gain
  run (0.36 to 0.38). Wider input switches would lower the FIDA noise.
- The FIDA's noise is estimated at code 8, and its variance goes with G, so the model bench
  scales it to the gain at the corner's trim code.

