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
- Holding ph3 through reset in its falling-edge window would have dropped it half a slot
  after release. A reset-hold flop clears it on the first rising edge instead.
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
  halves in the extracted netlist left 0.41 mV at typ. Fix, not done yet: route the switching
  lines of the P and N halves in mirrored order.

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

Converter bench
---------------

- The whole converter stops with 'timestep too small, trouble with node vdd'. Runs of its deck
  at typ on 2026-12-20 stopped 1.5 ns after the rising CLK edge of slot 19, where the output
  register loads, the SAR register's inputs switch to their clear value together and ph4
  falls, but in a different conversion for each option set: 2.18 us with the bench's options
  (with KLU and without), 981 ns at default reltol, vntol and abstol, 581 ns with trapezoidal
  integration, 480 ns with a 5 ns step limit and 1.38 us at reltol 2e-3. At slow_cold the
  bench's deck stops at 443.04 ns every time, 3 ns into the comparator strobe of slot 12, also
  with a Newton limit of 50 iterations a time point (itl4).
- Cause, found with scratch runs of the slow_cold deck on 2026-12-20. With ngspice's debug
  messages on (set ngdebug) every retry before the stop reports the node solution as NaN, so
  cutting the step cannot help. Run under gdb with floating-point traps on invalid operations,
  the first invalid operation of the whole run is a square root of -3.9e-9 inside the kit's
  compiled PSP model (psp103.osdi, eval_0), while ngspice loads the output NMOS of the kit
  buffer that drives CMPCLK (xbuf_CMPCLK, sg13g2_buf_4, XN1, 2.96/0.13 um, 4 fingers). That
  device is off, with CMPCLK high, and its terminal voltages at the last accepted point are
  ordinary. The typ deck, run the same way, first fails at the same instruction of the model
  with a square root of -9.5e-9, while loading the NMOS XN5 (0.42/0.13 um) of a kit flip-flop of
  the controller (x178, sg13g2_dfrbpq_1), and the controller's own design deck at slow_cold and
  default reltol fails there too, in the output NMOS of the POS10 buffer, with exactly the same
  argument as the CMPCLK buffer's (-3.91113e-9). So the argument follows the device's size and
  temperature, and the bias only decides when the model takes that root. A NaN from one device
  reaches every node through the solve, and the step then falls to 1e-21 s. The stop moves
  with any change of the step sequence, because the root is taken only in a narrow range of
  the Newton iterates.
- No deck of a few devices reproduces it. The same NMOS alone, swept in DC over -1.5 to 2.5 V
  on two terminals at a time and in transient with one terminal switching at 1 GHz under a
  slow ramp of another, ran with the same traps and raised no invalid operation, nor did the
  comparator, clocked through a kit buffer, at 36 input levels and common modes near the
  failing one.
  Inside the converter the Newton iterates also move the model's inner nodes (gate, source
  and noise nodes of each device), which a small deck solved to convergence does not.
- With gate current, GIDL and impact ionisation switched off in a diagnostic copy of the MOS
  cards (swigate, swgidl and swimpact at 0), the slow_cold deck ran through 1.2 us and the
  typ deck through the whole 4.2 us (2068 s of CPU). With only swigate or only swimpact at 0
  the slow_cold deck also ran through 1.2 us, and with only swgidl at 0 it stopped at
  191.4 ns instead. ``make convert-diagnostic`` runs the converter bench unchanged on that
  copy at the three corners and records the figures in Converter bench on diagnostic
  models. The product, its benches and signoff keep the kit's own cards.
- Earlier attempts, each of which moved the stop but did not remove it: absolute tolerances
  (vntol 10 uV and abstol 0.1 nA, then vntol 0.1 mV and abstol 1 nA), reltol 5e-4, 1e-4 and
  2e-3, trapezoidal integration, a 5 ns step limit, a 0.01 fF shunt (dropped, since it also
  lands inside the kit's models), and a Newton limit of 50 iterations a time point instead of
  10. In the controller deck, clock gates held still during reset moved its stop as well.
- On the diagnostic models the bench's options do not pass the convergence test: at typ the
  codes of a run at reltol 1e-4 differ in 8 of the 10 conversions, by 1 or 2 codes, and the
  residues by up to 0.88 LSB (Converter bench on diagnostic models). The noise-shaping loop
  feeds each residue into the next decisions, so a difference of a fraction of an LSB changes
  later codes. The reference run took 81.8 minutes against 36.7.
- The deck costs about 30 ms of CPU an iteration (about 3,300 MOS, of which the controller's
  kit cells are 2,670 and its 53 flip-flops 1,700) and about 23 iterations a simulated ns, so
  the whole run would take about 48 minutes of CPU at typ, over the 30 minutes of a bench.

Netlisting
----------

- xschem exits non-zero on clean netlists and writes the top cell as a commented testbench.
  The Makefile checks the netlist itself and turns the top cell into a real subcircuit.
- The CDAC's port list is long enough that xschem continues it on a second line, which it
  also comments out, so the subcircuit lost its TOP port. The Makefile now uncomments the
  continuation lines too.
