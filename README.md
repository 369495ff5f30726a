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

## Set-up and use

On a fresh machine of this project's kind (IHP SG13G2 in `$PDK_ROOT`, ngspice, xschem, Yosys,
Icarus Verilog and signoff on the path), two commands do all set-up:

```
bash .ci/run          # main job: builds everything, runs the tests, then signoff on the whole converter
make test             # the tests alone (builds the netlists and the controller first)
```

`.ci/run` installs what it uses (Debian packages that are missing, and the Python packages of
requirements.txt), then runs `make test` and `signoff run signoff/nsadc.toml`, and prints
`signoff/pending`. While designing, one bench at one corner runs as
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
