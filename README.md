# statusmonitoradc

A second-order error-feedback noise-shaping SAR ADC for the digital-diagnostics monitor of an
optical transceiver, on IHP SG13G2 (sg13_lv MOS, cap_cmim). A 10-bit SAR core with one
redundant bit converts at 2.5 MS/s from a 50 MHz clock. Its quantization error is fed back through
a passive FIR filter whose taps are scaled by a floating-inverter dynamic amplifier (FIDA) of
gain near 16, so the chip's decimator sees the noise pushed out of 156.25 kHz (OSR 8) or
78.125 kHz (OSR 16). Full scale is 2.0 Vppd against VREF = 1.0 V.

```
            ┌──── top_switch (pht): TOPP, TOPN shorted and on VCM ───────────────────────┐
 INP ─[bootstrap_switch]─► input switches ─► bottom plates  cdac (P) ── TOPP ─┬─ comparator ─► sar_controller ─► DOUT[10:0], DVALID
 INN ─[bootstrap_switch]─► input switches ─► bottom plates  cdac (N) ── TOPN ─┤   ▲ CMPCLK      │ phases, POS/NEG, DRIVE
                                                                               └─► fida (G≈16, bank ◄ trim_decoder ◄ TRIM[3:0]) ─► Cres1, Cres2
                          ph5: Cres1 straight, Cd crossed onto TOPP/TOPN ◄── Cd ◄─ph2─ Cres2   (fir_network)
```

The input is sampled on the bottom plates of the CDAC while the top switch holds both top plates
on VCM. The top switch opens first (slot 2), the input switches half a slot later, and the
three-state drivers then force every half to VREF or VSS. In ph5, Cres1 (holding G·Vres(n−1))
shares straight and Cd (holding γ·G·Vres(n−2)) crossed with the top plates, so the quantizer sees
Vx(n) = STF·Vin(n) + Gβ1·Vres(n−1) − Gβ2γ·Vres(n−2), and the noise transfer is
NTF(z) = 1 − Gβ1·z⁻¹ + Gβ2γ·z⁻², with Gβ1 = 1.949 and Gβ2γ = 1 for the OSR-8 optimum zeros.
DOUT rises with INP − INN.

## Results

Figures from the clean-clone CI run of 2026-12-21 (`bash .ci/run` in a fresh clone of commit
3fb7f9e with an empty HOME, held to six cores with taskset), except where another run is named.
In that run signoff/fida.toml and signoff/fir_network.toml ended SIGNOFF PASS, with the planted
Cd and Cres1 faults caught, and signoff/nsadc.toml ended SIGNOFF OPEN: everything that failed is
on the pending list, and its planted faults (FIDA outputs swapped, ph5 overlapping sampling)
were caught. The FIDA and the FIR network are simulated from their extracted layouts
(capacitance only), every other leaf from its schematic with estimated wire loads. The SNDR rows
come from the real-number model, whose noise figures are .noise estimates. Worst corner unless
a corner is named.

| Row | Limit | Result | Status |
|---|---|---|---|
| FIDA gain after trim (extracted FIDA and FIR network) | 14.5 to 17.5 | 16.82 (typ, code 8), 17.27 (slow_cold, code 11), 16.52 (fast_hot, code 10) | met |
| FIDA gain after trim, 8 mismatch samples at typ | 14.5 to 17.5 | 16.80 to 16.82 | met |
| FIDA gain after trim, 2 samples each at slow_cold and fast_hot (own row) | 14.5 to 17.5 | 16.52 to 17.29 | met |
| G·β1 after trim | 1.852 to 2.046 | 1.954 (fast_hot) to 1.977 (slow_cold) | met |
| G·β2γ after trim | 0.95 to 1.05 | 0.978 (fast_hot) to 0.999 (slow_cold) | met |
| G·β1 and G·β2γ, 8 mismatch samples at typ | as above | 1.956 to 1.961, 0.985 to 0.986 | met |
| G·β1 and G·β2γ, 2 samples each at slow_cold and fast_hot (own rows) | as above | 1.952 to 1.979, 0.977 to 1.000 | met |
| FIDA gain with one code (8) at every corner (stretch) | 12 to 20 | 15.22 (slow_cold) to 16.67 (typ) | met |
| drawn blocks alone (signoff/fida.toml, signoff/fir_network.toml) | as above | FIDA gain and G·β2γ within their limits at every corner | met |
| comparator decision at 1 mV, top plates at 0.4816 V and 0.4858 V | 2 ns | 1.38 ns at slow_cold (0.79 typ, 0.59 fast_hot) | met |
| even part of the top-node capacitance over VCM ± 0.35 V (own row) | 9 fF | 4.81 fF (typ) | met |
| static transfer through whole conversions, HD2 at -1 dBFS (own row) | -85 dBc | -112.3 (typ), -112.4 (slow_cold), -119.4 (fast_hot) | met |
| static transfer through whole conversions, HD3 at -1 dBFS (own row) | -85 dBc | -83.6 (typ), -86.7 (slow_cold), -76.0 (fast_hot) | not met at typ and fast_hot |
| top-plate offset after ph5 with zero input (own row) | ±0.5 mV | -0.149 (typ), -0.137 (slow_cold), -0.166 mV (fast_hot) | met |
| whole converter on the kit's models: track error at typ | 1 LSB | 0.66 LSB | met |
| the same: largest residue | 1 LSB | 0.494 (typ), 0.505 (slow_cold), 0.418 (fast_hot) | met |
| the same: start-up | 2 conversions | 0 at every corner | met |
| the same: loop equation (own row) | 0.2 LSB | 0.83 (typ), 0.92 (slow_cold), 0.79 (fast_hot) | not met |
| the same: FIR and top plates before the first counted ph5 (own row) | 1 mV | Cd +19.3 mV (typ), +18.6 mV (slow_cold), +16.2 mV (fast_hot); top plates within 0.2 mV | not met |
| the same: power at typ | 160 uW | 97.9 uW, of which the controller's kit cells about 64 uW (own run) | met |
| model agreement: 8 codes after start-up against the model | 2 LSB | 2 at every corner | met |
| SNDR at OSR 8, -1 dBFS (model) | 72 dB | 80.78 (typ), 82.90 (slow_cold), 75.40 dB (fast_hot) | met |
| SNDR at OSR 16, -1 dBFS (model) | 78 dB | 82.19 (typ), 84.75 (slow_cold), 75.88 dB (fast_hot) | not met at fast_hot |
| SNDR at OSR 8 with 0.5 % CDAC unit mismatch, worst of five seeds (model, stretch) | 76 dB | 68.86 (typ), 68.62 (slow_cold), 70.39 dB (fast_hot); the five seeds spread over 68.6 to 83.1 dB | not met |
| controller bench around the model, and reset test (Icarus, RTL and gate level) | 0 | 0 failures, 0 unknown outputs | met |
| controller through the stock OpenROAD flow: worst setup or hold slack, 5 % derate | 0 ns | 0.433 ns (slow), 0.182 ns (fast) | met |
| the same: violations left after detailed routing | 0 | 0 | met |

The converter bench runs the controller's gate netlist in Icarus inside ngspice and keeps its
boundary cells on transistors (Design notes, Converter bench); every analog leaf is on the kit's
own model cards. The comparator's kickback, which had made the residues lean with the input,
is cancelled by dummy input devices on its clock and on a delayed copy (Design notes,
Comparator), so every residue now stays within 0.51 LSB. The dummies' gates sit near threshold
on the top plates and raised HD3 of the static transfer at typ from -91.7 to -83.6 dBc, which is
listed. At slow_cold the converter runs at reltol 8e-5, because every run at 1e-4 stopped with
'timestep too small'. Its options do not pass the convergence test yet (a decision flips in the
ninth conversion at halved tolerances), so its figures are listed with that reason.

The model bench takes its parameters at each corner from its own block simulations: the trim
search with G, G·β1 and G·β2γ, the input transfer (STF, k, LSB), the static transfer through
five whole conversions (a cubic fit), the comparator's offset, and .noise estimates of the top
plates, the ph5 disconnect, Cres1, Cres2, Cd, the FIDA and the comparator. The real-number model
(model/nsadc_model.sv, in Icarus) then converts 64 + 8192 samples of a -1 dBFS tone at
17395.01953125 Hz, and nsadc/sndr.py takes a Hann-windowed FFT without DC. At fast_hot the
OSR-16 row misses because of the static transfer's third harmonic, the cause of the
sampling_hd3 miss. The converter bench holds the model to the transistors: from the state that
the two residues before them left, its eight codes after start-up are within 2 LSB of the
transistors' at every corner, exactly at the limit.

The controller also goes through the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform
ihp-sg13g2) from its RTL to a routed layout with filler cells and metal fill, by flow/run.sh
(`make flow`, and the command bench flow). The flow synthesises the RTL itself, so the three
clock gates are the kit's sg13g2_lgcp_1, and it repairs the slow and the fast corner together.
The constraints in flow/sar_controller.sdc carry a 5 % derate. They take the comparator's
decision 2 ns after the strobe reaches cmpclk, give the DAC controls 5 ns before the next strobe
and every phase line a quarter slot, and bound the release of RST_N to half a slot. After
routing, the script times the final layout with one Liberty corner loaded at a time, on the
flow's own extraction.

The two drawn blocks pass the kit's DRC and LVS in their own configurations. The FIDA reservoir
spans 33 to 143 units through a static decoder of kit cells and is drawn as 18 MIM plates. The
trim reaches every corner between the locked ones that make crossed ran (Corners between the
locked ones), where only HD3 at two fast, hot crossings misses. The datasheet (doc/datasheet.rst)
carries the figures with their sources and the main curves.

Everything not met is in `signoff/pending` with its reason, and CI prints it. The simulator
options of the coefficients, fida, transfer and model benches were chosen by the convergence
runs recorded in Convergence of the precision benches (the model's SNDR moves by 0.26 dB at
half the tolerances, against 7.2 dB allowed); the converter's are not (see the pending list).

## Set-up and use

On a fresh machine of this project's kind (IHP SG13G2 in `$PDK_ROOT`, ngspice, xschem, Yosys,
Icarus Verilog, Magic, Netgen, KLayout and signoff on the path), two commands do all set-up:

```
bash .ci/run          # main job: builds everything, runs the tests, then signoff on the whole converter
make test             # the tests alone (installs the Python packages, builds netlists, controller and decoder)
```

`.ci/run` installs what it uses (Debian packages that are missing, and the Python packages of
requirements.txt), checks for the tools and for OpenROAD-flow-scripts in `$FLOW_HOME`
(default /opt/orfs/flow), then runs `make test` and `signoff run` on the three configurations
side by side (signoff/nsadc.toml for the whole converter, signoff/fida.toml and
signoff/fir_network.toml for the two drawn blocks), and prints `signoff/pending`. Its CPU time
is in Run time of the benches: 212 core-minutes, over the plan's 200 (see the pending list).
The clean-clone run of commit 3fb7f9e took 2536 s on six cores, and the same commit held to two
cores with taskset took 6879 s, inside CI's two hours but with under six minutes to spare. While
designing, one bench at one corner runs as `signoff sim signoff/nsadc.toml BENCH --corner typ`.

Recorded runs that CI does not repeat: `make convergence` (simulator options of the precision
benches, recorded in Convergence of the precision benches), `make crossed` (the block benches
at skewed and crossed corners, recorded in Corners between the locked ones), `make linearity`
(the model's static linearity from a slow ramp, recorded in Static linearity of the model),
`make datasheet-figures` (the datasheet's curves from a sign-off run folder and its label),
`make flow` (the controller through the stock flow into build/flow), `make headroom` (the
threshold table) and `make figures` (the layout pictures).

signoff is a tool this project needs: it is the sign-off, and it is installed on the machine,
not in this repository. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI prints.

## Repository

| Path | Contents |
|---|---|
| `xschem/` | leaf schematics: bootstrap_switch, gate_booster, top_switch, cdac (written by make_cdac.py), comparator, fida, fir_network |
| `layout/` | Magic Tcl scripts of the drawn fida and fir_network, and the picture script |
| `spice/nsadc.spice` | hand-written analog core (`nsadc_core`) and top level (`nsadc`) |
| `rtl/` | the controller (slot sequencer, clearing pass, SAR register, phases and clock gates) and the FIDA's trim decoder |
| `model/` | the real-number SystemVerilog model of the converter (analog core, behavioural sequencer, top for long records) |
| `flow/` | OpenROAD flow set-up of the controller: configuration, constraints, hooks, run script and timing read-out |
| `synth/` | Yosys scripts and the writer of the SPICE netlists of the controller and the decoder |
| `benches/` | comparator and top-node C-V decks, threshold deck, controller testbench around the model, design decks, crossed-corner configuration |
| `nsadc/` | bench commands and measurement code (trim, coefficients, block bench, static transfer, converter and its co-simulated controller, model bench, noise estimates, model runner, SNDR, linearity, flow bench, convergence, crossed corners, run times, datasheet figures) |
| `signoff/` | configurations, the locked limits (an unchanged copy) and the pending list |
| `tests/` | unit tests of the measurement code and the controller, and the planted faults |
| `doc/` | datasheet and its figures, threshold table, design review, design notes, convergence record, model linearity, CPU times |

The threshold table, the CDAC schematic, the controller and decoder netlists, the layouts and
their pictures are generated: `make headroom`, `python3 xschem/make_cdac.py`, `make controller`,
`make decoder`, `make layout` and `make figures`.
