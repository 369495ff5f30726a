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
7f20362 with an empty HOME, held to six cores with taskset; 3054 s), except where another run is
named.
In that run signoff/fida.toml and signoff/fir_network.toml ended SIGNOFF PASS, with the planted
Cd and Cres1 faults caught, and signoff/nsadc.toml ended SIGNOFF OPEN: everything that failed is
on the pending list. The FIDA and the FIR network are simulated from their extracted layouts
(capacitance only), every other leaf from its schematic with estimated wire loads. Worst corner
unless a corner is named.

| Row | Limit | Result | Status |
|---|---|---|---|
| FIDA gain after trim (extracted FIDA and FIR network) | 14.5 to 17.5 | 16.81 (typ, code 8), 17.27 (slow_cold, code 11), 16.52 (fast_hot, code 10) | met |
| FIDA gain after trim, drawn blocks alone (signoff/fida.toml) | 14.5 to 17.5 | 16.82 (typ), 17.21 (slow_cold), 16.56 (fast_hot) | met |
| FIDA gain after trim, 8 mismatch samples at typ | 14.5 to 17.5 | 16.78 to 16.81 | met |
| FIDA gain after trim, 2 samples each at slow_cold and fast_hot (own row) | 14.5 to 17.5 | 16.51 to 17.30 | met |
| G·β1 after trim | 1.852 to 2.046 | 1.962 (fast_hot) to 1.983 (slow_cold) | met |
| G·β2γ after trim | 0.95 to 1.05 | 0.982 (fast_hot) to 1.002 (slow_cold) | met |
| G·β2γ after trim, drawn blocks alone (signoff/fir_network.toml) | 0.95 to 1.05 | 0.986 (fast_hot) to 1.000 (slow_cold) | met |
| G·β1 and G·β2γ, 8 mismatch samples at typ | as above | 1.961 to 1.966, 0.988 to 0.990 | met |
| G·β1 and G·β2γ, 2 samples each at slow_cold and fast_hot (own rows) | as above | 1.960 to 1.985, 0.982 to 1.004 | met |
| FIDA gain with one code (8) at every corner (stretch) | 12 to 20 | 15.22 (slow_cold) to 16.66 (typ) | met |
| comparator decision at 1 mV, top plates at 0.4753 V and 0.4817 V | 2 ns | 1.42 ns at slow_cold and 0.4753 V (1.37 at 0.4817 V; 0.80 typ, 0.60 fast_hot) | met |
| even part of the top-node capacitance over VCM ± 0.35 V (own row) | 9 fF | 0.065 fF (fast_hot) | met |
| controller bench and reset test (Icarus, RTL and gate level) | 0 | 0 failures, 0 unknown outputs | met |
| static transfer through whole conversions, HD2 at -1 dBFS (own row) | -85 dBc | -111.9 (typ), -128.9 (slow_cold), -124.0 (fast_hot) | met |
| static transfer through whole conversions, HD3 at -1 dBFS (own row) | -85 dBc | -91.7 (typ), -100.8 (slow_cold), -76.6 (fast_hot) | not met at fast_hot |
| top-plate offset after ph5 with zero input (own row) | ±0.5 mV | -0.151 (typ), -0.138 (slow_cold), -0.168 mV (fast_hot) | met |
| whole converter on the kit's models: track error at typ | 1 LSB | 0.68 LSB (0.74 slow_cold, 0.72 fast_hot) | met |
| the same: largest residue | 1 LSB | 0.929 (typ), 0.495 (slow_cold), 1.068 (fast_hot) | not met at fast_hot |
| the same: start-up | 2 conversions | 0 (typ), 0 (slow_cold), 10 (fast_hot, never settled) | not met at fast_hot |
| the same: loop equation (own row) | 0.2 LSB | 0.71 (typ), 0.79 (slow_cold), 0.72 (fast_hot) | not met |
| the same: FIR and top plates before the first counted ph5 (own row) | 1 mV | top plates within 0.04 mV; Cd +19.2 mV, Cres1 -3.5 mV, Cres2 -2.4 mV at typ (Cd +18.6 mV at slow_cold, +16.1 mV at fast_hot; each P and N node within 0.22 mV of the other) | not met |
| the same: power at typ | 160 uW | 96.5 uW: analog core 25.3, boundary cells 6.9, controller's kit cells 64.4 (own run) | met |
| model agreement, SNDR at OSR 8 and 16, controller flow rows | | not built yet | open |

The converter bench runs the controller's gate netlist in Icarus inside ngspice and keeps
its boundary cells on transistors (Design notes, Converter bench); every analog leaf is on the
kit's own model cards. At slow_cold its run at reltol 1e-4 stops with 'timestep too small' 1.2 ns
into a comparator strobe (its first cause is not traced; the saved comparator nodes show nothing
out of place), so the bench runs that corner again at reltol 8e-5 and prints the stop. Its options do not pass the
convergence test yet (a decision flips in the ninth conversion at halved tolerances), so its
figures are listed with that reason. Every residue at typ and fast_hot leans negative by 0.2 to
1.1 LSB, which sets the misses at fast_hot. The top plates' common mode at the strobes is 0.4753
to 0.4817 V over the three corners.

The two drawn blocks pass the kit's DRC and LVS in their own configurations. The FIDA reservoir
spans 33 to 143 units through a static decoder of kit cells and is drawn as 18 MIM plates, one
for each run of a net in its array, because 143 separate units made every transient bench
several times slower (Design notes, Simulation time of the block benches). The trim reaches
every corner between the locked ones that make crossed ran (Corners between the locked ones),
where only HD3 at two fast, hot crossings misses. The FIR array's switching lines are routed
in mirrored order for the two halves, which keeps the offset after ph5 under 0.2 mV. HD3 at
fast_hot is still set by the wiring inside the ph5 bootstrap cells.

Everything not met is in `signoff/pending` with its reason, and CI prints it. The simulator
options of the coefficients, fida and transfer benches were chosen by the convergence runs
recorded in Convergence of the precision benches; the converter's are not (see the pending
list).

## Set-up and use

On a fresh machine of this project's kind (IHP SG13G2 in `$PDK_ROOT`, ngspice, xschem, Yosys,
Icarus Verilog, Magic, Netgen, KLayout and signoff on the path), two commands do all set-up:

```
bash .ci/run          # main job: builds everything, runs the tests, then signoff on the whole converter
make test             # the tests alone (installs the Python packages, builds netlists, controller and decoder)
```

`.ci/run` installs what it uses (Debian packages that are missing, and the Python packages of
requirements.txt), then runs `make test` and `signoff run` on the three configurations side by
side (signoff/nsadc.toml for the whole converter, signoff/fida.toml and signoff/fir_network.toml
for the two drawn blocks), and prints `signoff/pending`. Its CPU time is in Run time of the
benches: 213 core-minutes, over the plan's 200 (see the pending list). A clean-clone run held to
two cores with taskset (commit fe4be5e, which runs the same simulations) ended in 5956 s, inside
CI's two hours. While designing, one bench at one corner runs as
`signoff sim signoff/nsadc.toml BENCH --corner typ`.

Recorded runs that CI does not repeat: `make convergence` (simulator options of the precision
benches, recorded in Convergence of the precision benches), `make crossed` (the block benches
at skewed and crossed corners of process, supply, temperature and passives, recorded in Corners
between the locked ones; `python3 -m nsadc.crossed OUT 4 coefficients` reruns one bench and
reads the others back), `make headroom` (the threshold table) and `make figures` (the layout
pictures).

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
| `synth/` | Yosys scripts and the writer of the SPICE netlists of the controller and the decoder |
| `benches/` | comparator and top-node C-V decks, threshold deck, controller testbench, design decks, crossed-corner configuration |
| `nsadc/` | bench commands and measurement code (trim, coefficients, block bench, static transfer, converter and its co-simulated controller, convergence, crossed corners, run times) |
| `signoff/` | configurations, the locked limits (an unchanged copy) and the pending list |
| `tests/` | unit tests of the measurement code and the controller, and the planted faults |
| `doc/` | datasheet, threshold table, design review, design notes, convergence record, CPU times |

The threshold table, the CDAC schematic, the controller and decoder netlists, the layouts and
their pictures are generated: `make headroom`, `python3 xschem/make_cdac.py`, `make controller`,
`make decoder`, `make layout` and `make figures`.
