# statusmonitoradc

A second-order error-feedback noise-shaping SAR ADC for the digital-diagnostics monitor of an
optical transceiver, on IHP SG13G2 (sg13_lv MOS, cap_cmim). A 10-bit SAR core with one
redundant bit converts at 2.5 MS/s from a 50 MHz clock. Its quantization error is fed back through
a passive FIR filter whose taps are scaled by a floating-inverter dynamic amplifier (FIDA) of
gain near 16, so the chip's decimator sees the noise pushed out of 156.25 kHz (OSR 8) or
78.125 kHz (OSR 16). Full scale is 2.0 Vppd against VREF = 1.0 V.

```
 INP ─[bootstrap_switch]─┬─ TOPP ─┬─ cdac (P) ──────────┐
                         │        ├─ comparator ─► sar_controller ─► DOUT[10:0], DVALID
 INN ─[bootstrap_switch]─┼─ TOPN ─┼─ cdac (N)    ▲ CMPCLK   │ phases, POS/NEG
                         │        └─ fida (G≈16, TRIM[3:0]) ─► Cres1, Cres2
                         └──── ph5: Cres1 straight, Cd crossed ◄── Cd ◄─ph2─ Cres2   (fir_network)
```

After sampling, ph5 shares Cres1 (holding G·Vres(n−1)) straight and Cd (holding γ·G·Vres(n−2))
crossed with the CDAC, so the quantizer sees Vx(n) = STF·Vin(n) + Gβ1·Vres(n−1) − Gβ2γ·Vres(n−2)
and the noise transfer is NTF(z) = 1 − Gβ1·z⁻¹ + Gβ2γ·z⁻², with Gβ1 = 1.949 and Gβ2γ = 1 for
the OSR-8 optimum zeros.

## Results

Figures from the sign-off run of 2026-12-19 (`signoff run signoff/nsadc.toml -j 8` on the first
commit's tree), schematics with estimated wire loads, no layout yet. Worst corner unless a
corner is named. Every gate length is read from the document Threshold voltage against gate
length, and the CPU time of each bench run is in Run time of the benches.

| Row | Limit | Result | Status |
|---|---|---|---|
| FIDA gain after trim | 14.5 to 17.5 | 15.56 (slow_cold, code 7) to 15.89 (typ, code 4) | met |
| FIDA gain after trim, 8 mismatch samples at typ | 14.5 to 17.5 | 15.69 to 15.95 | met |
| G·β1 after trim | 1.852 to 2.046 | 1.951 to 1.980 | met |
| G·β2γ after trim | 0.95 to 1.05 | 0.991 to 1.005 | met |
| G·β1 and G·β2γ, 8 mismatch samples at typ | as above | 1.977 to 1.983, 1.003 to 1.006 | met |
| comparator decision at 1 mV | 2 ns | 1.28 ns at slow_cold (0.75 typ, 0.58 fast_hot) | met |
| controller bench and reset test (Icarus, RTL and gate level) | 0 | 0 failures, 0 unknown outputs | met |
| FIDA gain with one code at every corner (stretch) | 12 to 20 | 14.41 to 15.89 | met |
| sampling, ph5 and hold HD2 at -1 dBFS (own row) | -85 dBc | -93.4 dBc | met |
| sampling, ph5 and hold HD3 at -1 dBFS (own row) | -85 dBc | -65.5 dBc (fast_hot), -69.4 best | not met |
| whole converter at typ: track error over 8 conversions | 1 LSB | 0.51 LSB | met |
| whole converter at typ: largest residue, start-up, power | 1 LSB, 2, 160 uW | 0.99 LSB, 0 conversions, 78 uW | met |
| whole converter at slow_cold and fast_hot | as above | the simulation stops with 'timestep too small' (403 ns, 1.79 us) | not met |
| loop equation after ph5 (own row) | 0.2 LSB | 0.49 LSB at typ | not met |
| model agreement, SNDR at OSR 8 and 16, controller flow rows | | not built yet | open |

The whole-converter figures at typ come from a run of the converter bench's own deck with
the bench's present simulator tolerances (vntol 0.1 mV, abstol 1 nA, gear), made on the same
machine after the sign-off run above. ngspice is deterministic, and CI runs that deck again.
With tighter tolerances the same deck stopped with 'timestep too small', and a 1 fF shunt on
every node, which ran through, enlarges every FIR unit by 16 % through the node inside the
kit's MIM model, so those runs give no figures of this design. The design notes (Design
failures and their fixes, Controller) list what was tried. Everything not met is in
`signoff/pending` with its reason, and CI prints it.

## Set-up and use

On a fresh machine of this project's kind (IHP SG13G2 in `$PDK_ROOT`, ngspice, xschem, Yosys,
Icarus Verilog and signoff on the path), two commands do all set-up:

```
bash .ci/run          # main job: builds everything, runs the tests, then signoff on the whole converter
make test             # the tests alone (installs the Python packages, builds netlists and controller)
```

`.ci/run` installs what it uses (Debian packages that are missing, and the Python packages of
requirements.txt), then runs `make test` and `signoff run signoff/nsadc.toml`, and prints
`signoff/pending`. A clean-clone run of `.ci/run` (empty HOME, beside a copy of the shared
folder) took 2931 s of wall time on 8 cores on 2026-12-20 and ended SIGNOFF OPEN; its converter
run at typ gave the same codes and figures as the results above. While designing, one bench at one corner runs as
`signoff sim signoff/nsadc.toml BENCH --corner typ`.

signoff is a tool this project needs: it is the sign-off, and it is installed on the machine,
not in this repository. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI prints.

## Repository

| Path | Contents |
|---|---|
| `xschem/` | leaf schematics: bootstrap_switch, gate_booster, cdac, comparator, fida, fir_network |
| `spice/nsadc.spice` | hand-written analog core (`nsadc_core`) and top level (`nsadc`) |
| `rtl/sar_controller.sv` | slot sequencer, SAR register and phases |
| `synth/` | Yosys script and the writer of the controller's SPICE netlist |
| `benches/` | comparator deck, threshold deck, controller testbench, design decks |
| `nsadc/` | bench commands and measurement code (trim, coefficients, converter figures, plots) |
| `signoff/` | configuration, the locked limits (an unchanged copy) and the pending list |
| `tests/` | unit tests of the measurement code and planted faults |
| `doc/` | datasheet, threshold table, design review, design notes, CPU times |

The threshold table and the controller netlist are generated: `make headroom` and
`make controller`.
