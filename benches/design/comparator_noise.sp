* comparator input-referred noise, estimate from the integration phase
.include corner.inc
.include ../../build/spice/comparator.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.options method=gear reltol=1e-4

* The estimate is sigma^2 = (Sid/gm) / integral(gm dt): the thermal noise of the input pair,
* integrated on the drain nodes until the latch PMOS turn on, against the signal charge of the
* same window. Sid/gm comes from .noise of one input device at its integration bias; the
* integral of gm comes from a transient of a copy of the front end with ammeters in the drains.
* The copy must follow comparator.sch. Noise of the latch, once regenerating, is left out.
.param vcm=0.5 vin=1m
.param vthp={vdd < 1.1 ? 0.485 : (vdd > 1.3 ? 0.298 : 0.403)}
* |Vthp| of the latch PMOS at L=0.3u by corner (headroom table), read back as a node
vvthp vthp 0 {vthp}
bkelvin kelvin 0 v=temper+273.15

* FRONT END WITH AMMETERS
.subckt comparator_front VDD VSS INP INN CLK lp ln
xm1 tail CLK VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xm2 dpa INP tail VSS sg13_lv_nmos w=8u l=0.5u ng=2 m=1
xm3 dna INN tail VSS sg13_lv_nmos w=8u l=0.5u ng=2 m=1
vip dp dpa 0
vin dn dna 0
xm4 lp ln dp VSS sg13_lv_nmos w=1u l=0.3u ng=1 m=1
xm5 ln lp dn VSS sg13_lv_nmos w=1u l=0.3u ng=1 m=1
xm6 lp ln VDD VDD sg13_lv_pmos w=1u l=0.3u ng=1 m=1
xm7 ln lp VDD VDD sg13_lv_pmos w=1u l=0.3u ng=1 m=1
xm8 lp CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xm9 dp CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xm10 ln CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xm11 dn CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xc1 dp VSS cap_cmim w=2u l=2u m=2
xc2 dn VSS cap_cmim w=2u l=2u m=2
xm12 sp lp VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xm13 sp lp VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xm14 sn ln VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xm15 sn ln VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends

* TRANSIENT
vdd vdd 0 {vdd}
vp inp 0 {vcm+vin/2}
vn inn 0 {vcm-vin/2}
vclk clksrc 0 pwl(0 0 1n 0 1.1n {vdd})
xbuf clk clksrc vdd 0 sg13g2_buf_2
xfront vdd 0 inp inn clk lp ln comparator_front

* ONE INPUT DEVICE AT ITS INTEGRATION BIAS
* gate at VCM, source near the tail's drop, drain halfway down; the ammeter's current is read
* through a unit transresistance, so the output noise is Sid in A^2/Hz.
vg g 0 dc {vcm} ac 1
vs s 0 0.05
vdn d 0 {vdd/2}
vsense d da 0
xm da g s 0 sg13_lv_nmos w=8u l=0.5u ng=2 m=1
hsense sense 0 vsense 1
rsense sense 0 1g

.control
set num_threads=1
tran 2p 4n
let half = v(vdd)[0] / 2
let level = 2 * (v(vdd)[0] - v(vthp)[0])
let input = v(inp)[0] - v(inn)[0]
let t_clk = -1
let t_end = -1
meas tran t_clk when v(clk)=$&half rise=1
let outsum = v(lp) + v(ln)
meas tran t_end when outsum=$&level fall=1
let qdiff = integ(i(v.xfront.vip) - i(v.xfront.vin))
meas tran q_clk find qdiff at=$&t_clk
meas tran q_end find qdiff at=$&t_end
let gm_dt = abs(q_end - q_clk) / input
let window_ns = (t_end - t_clk) * 1e9
let gm_dt_ff = gm_dt * 1e15

noise v(sense) vg dec 10 100e6 1e9
let sid = mean(noise1.onoise_spectrum * noise1.onoise_spectrum)
let gm = mean(noise1.onoise_spectrum / noise1.inoise_spectrum)
let sigma_mv = sqrt(sid / gm / tran1.gm_dt) * 1e3
let gamma = sid / (4 * 1.380649e-23 * tran1.v(kelvin)[0] * gm)
echo "window_ns = $&tran1.window_ns"
echo "gm_dt_ff = $&tran1.gm_dt_ff"
echo "gamma = $&gamma"
echo "noise_sigma_mv_estimate = $&sigma_mv"
.endc
.end
