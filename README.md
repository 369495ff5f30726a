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

Figures from the clean-clone CI run of 2026-12-20 (`bash .ci/run` in a fresh clone of commit
cfc02c1 on 8 cores: 2580 s of wall time, signoff/nsadc.toml SIGNOFF OPEN, signoff/fida.toml and
signoff/fir_network.toml SIGNOFF PASS, exit 0), except where another run is named. The FIDA and the FIR network are simulated from their extracted
layouts (capacitance only), every other leaf from its schematic with estimated wire loads. Worst
corner unless a corner is named.

| Row | Limit | Result | Status |
|---|---|---|---|
| FIDA gain after trim (extracted FIDA and FIR network) | 14.5 to 17.5 | 16.78 (fast_hot, code 11), 16.84 (typ, code 4), 17.19 (slow_cold, code 9) | met |
| FIDA gain after trim, drawn blocks alone (signoff/fida.toml) | 14.5 to 17.5 | 16.84 (typ), 17.12 (slow_cold), 16.82 (fast_hot), codes 4, 9, 11 | met |
| FIDA gain after trim, 8 mismatch samples at typ | 14.5 to 17.5 | 16.82 to 16.86 | met |
| FIDA gain after trim, 2 samples each at slow_cold and fast_hot (own row) | 14.5 to 17.5 | 16.74 to 17.41 | met |
| G·β1 after trim | 1.852 to 2.046 | 1.958 (slow_cold, typ) to 1.980 (fast_hot) | met |
| G·β2γ after trim | 0.95 to 1.05 | 0.978 (fast_hot) to 0.987 (slow_cold) | met |
| G·β2γ after trim, drawn blocks alone (signoff/fir_network.toml) | 0.95 to 1.05 | 0.982 (typ, fast_hot) to 0.984 (slow_cold) | met |
| G·β1 and G·β2γ, 8 mismatch samples at typ | as above | 1.950 to 1.957, 0.979 to 0.983 | met |
| G·β1 and G·β2γ, 2 samples each at slow_cold and fast_hot (own rows) | as above | 1.950 to 1.984, 0.975 to 1.001 | met |
| FIDA gain with one code (4) at every corner (stretch) | 12 to 20 | 15.44 (fast_hot) to 16.80 (typ) | met |
| comparator decision at 1 mV | 2 ns | 1.28 ns at slow_cold (0.75 typ, 0.58 fast_hot) | met |
| even part of the top-node capacitance over VCM ± 0.35 V (own row) | 9 fF | 0.07 fF (fast_hot) | met |
| controller bench and reset test (Icarus, RTL and gate level) | 0 | 0 failures in 6,856 checks, 0 unknown outputs | met |
| static transfer through whole conversions, HD2 at -1 dBFS (own row) | -85 dBc | -87.8 (slow_cold), -104.0 (typ), -117.6 (fast_hot) | met |
| static transfer through whole conversions, HD3 at -1 dBFS (own row) | -85 dBc | -89.4 (slow_cold), -89.3 (typ), -75.8 (fast_hot) | not met at fast_hot |
| whole converter on the kit's models | | stops with 'timestep too small' (443 ns at slow_cold, 2.18 us at typ) or reaches its 30-minute limit (fast_hot): the kit's compiled PSP model returns NaN | tool |
| whole converter on diagnostic models (make convert-diagnostic, runs of 2026-12-20): track error at typ | 1 LSB | 4.78 LSB | not met |
| the same: largest residue | 1 LSB | 1.026 (typ), 0.735 (slow_cold), 0.817 (fast_hot) | not met at typ |
| the same: start-up | 2 conversions | 5 (typ), 0 (slow_cold, fast_hot) | not met at typ |
| the same: power at typ | 160 uW | 95.4 uW | met |
| the same: loop equation (own row) | 0.2 LSB | 4.14 to 5.89 LSB | not met |
| model agreement, SNDR at OSR 8 and 16, controller flow rows | | not built yet | open |

The transfer bench also gives STF 0.7135, k 0.9669 and an LSB of 1.859 mV at the top plates at
typ (0.7213, 0.9696, 1.864 mV at slow_cold; 0.7041, 0.9635, 1.852 mV at fast_hot), and a static
offset of about 4.4 LSB, the same offset that the converter's codes and its loop equation carry.
Scratch runs traced it to the drawn FIR network's routing, whose switching lines couple more to
one half's capacitor nets than to the other's (Design notes, Layout); the fix is listed.
The drawn FIDA's tau0 at code 15 is 6.5 ns after a 4.7 ns start delay at slow_cold, inside the
60 ns of ph4. The two drawn blocks pass the kit's DRC and LVS in their own configurations
(signoff/fida.toml and signoff/fir_network.toml), whose block bench simulates the two drawn cells
alone, and the planted Cres1 unit on the wrong net fails LVS there. At the corners between the
locked ones (Corners between the locked ones, `make crossed`) the trim range runs out at ss,
1.08 V, 105 C and at ff, 1.32 V, -40 C, and HD3 misses at the fast and hot crossings; both are
in the pending list.

The whole converter stops on the kit's models because the kit's compiled PSP model takes the
square root of a small negative number in some Newton iterations (Design notes, Converter bench).
Its rows are therefore listed with a reason that starts with 'tool:', and `make convert-diagnostic`
runs the same bench on a copy of the MOS cards with gate current, GIDL and impact ionisation off
as their stand-in (Converter bench on diagnostic models). Those figures are not sign-off figures.

Everything not met is in `signoff/pending` with its reason, and CI prints it. The simulator
options of the coefficients, fida and transfer benches were chosen by the convergence runs
recorded in Convergence of the precision benches.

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
benches, and it is over the plan's 200 core-minutes (see the pending list), so on a machine of
two cores it would not end inside two hours. While designing, one bench at one corner runs as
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
