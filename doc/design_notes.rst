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

Netlisting
----------

- xschem exits non-zero on clean netlists and writes the top cell as a commented testbench.
  The Makefile checks the netlist itself and turns the top cell into a real subcircuit.
