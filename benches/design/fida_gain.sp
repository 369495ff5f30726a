* fida gain against time, stand-alone, loaded as in the core
* run in a folder that holds corner.inc and .spiceinit from nsadc.kit
.include corner.inc
.include ../../build/spice/fida.spice
.include ../../build/spice/gate_booster.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.options method=gear reltol=1e-4
* bank word of the reservoir, bits of 2, 4, 9, 15, 31 and 49 units (trim code 8: 001010)
.param word=10 vd=1m cm=0.5
.param b5={floor(word/32)} b4={floor(word/16)-2*floor(word/32)} b3={floor(word/8)-2*floor(word/16)}
.param b2={floor(word/4)-2*floor(word/8)} b1={floor(word/2)-2*floor(word/4)} b0={word-2*floor(word/2)}

* SUPPLIES
vdd vdds 0 {vdd}
rdd vdds vdd 1
vcm vcms 0 0.5
rcm vcms vcm 20
xdec vcm 0 cap_cmim w=20u l=20u m=4

* TOP PLATES, plus then minus residue
vin ind 0 pwl(0 {vd} 400n {vd} 400.1n {-vd})
ep inp 0 vol='cm+v(ind)/2'
en inn 0 vol='cm-v(ind)/2'

* CONTROLS, through kit buffers
vamp ampi 0 pwl(0 0 320n 0 320.1n {vdd} 380n {vdd} 380.1n 0 720n 0 720.1n {vdd} 780n {vdd} 780.1n 0)
vph3 ph3i 0 pwl(0 0 150n 0 150.1n {vdd} 180n {vdd} 180.1n 0 550n 0 550.1n {vdd} 580n {vdd} 580.1n 0)
vph4 ph4i 0 pwl(0 0 320n 0 320.1n {vdd} 380n {vdd} 380.1n 0 720n 0 720.1n {vdd} 780n {vdd} 780.1n 0)
xbamp amp ampi vdd 0 sg13g2_buf_2
xbph3 ph3 ph3i vdd 0 sg13g2_buf_2
xbph4 ph4 ph4i vdd 0 sg13g2_buf_2
vt5 t5i 0 {b5*vdd}
vt4 t4i 0 {b4*vdd}
vt3 t3i 0 {b3*vdd}
vt2 t2i 0 {b2*vdd}
vt1 t1i 0 {b1*vdd}
vt0 t0i 0 {b0*vdd}
xbt5 t5 t5i vdd 0 sg13g2_buf_2
xbt4 t4 t4i vdd 0 sg13g2_buf_2
xbt3 t3 t3i vdd 0 sg13g2_buf_2
xbt2 t2 t2i vdd 0 sg13g2_buf_2
xbt1 t1 t1i vdd 0 sg13g2_buf_2
xbt0 t0 t0i vdd 0 sg13g2_buf_2

* DEVICE UNDER TEST
vmeas vdd vddf 0
xdut vddf 0 inp inn amp t5 t4 t3 t2 t1 t0 outp outn fida

* LOAD: ph3 reset and ph4 switches onto Cres1 + Cres2 (176 units) per side
xg3 vdd 0 vcm ph3 g3 gate_booster
xg4 vdd 0 vcm ph4 g4 gate_booster
xr1 outp g3 vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xr2 outn g3 vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xr3 lp g3 vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=2
xr4 ln g3 vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=2
xs1 outp g4 lp 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=2
xs2 outn g4 ln 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=2
xclp lp 0 cap_cmim w=2u l=2u m=176
xcln ln 0 cap_cmim w=2u l=2u m=176

.control
save v(lp) v(ln) v(inp) v(inn) v(vdd) v(xdut.rt) v(xdut.rb) v(xdut.ps) v(xdut.ns) i(vmeas)
tran 0.1n 800n
let vo = v(lp)-v(ln)
let vi = v(inp)-v(inn)
meas tran vi_pos find vi at=300n
meas tran vi_neg find vi at=700n
foreach t 2 5 10 20 30 45 60
  meas tran pos$t find vo at=$t*1n+320n
  meas tran neg$t find vo at=$t*1n+720n
  let g = (pos$t - neg$t)/(vi_pos - vi_neg)
  echo "gain_t $t $&g"
end
meas tran rt_end find v(xdut.rt) at=380n
meas tran rb_end find v(xdut.rb) at=380n
meas tran cm_end find v(lp) at=380n
meas tran charge integ i(vmeas) from=380n to=780n
meas tran supply find v(vdd) at=700n
let power_uw = charge*supply*2.5e6*1e6
echo "reservoir_uw $&power_uw"
let pdrop = v(xdut.rt)-v(xdut.ps)
let ndrop = v(xdut.ns)-v(xdut.rb)
meas tran pdrop_2ns find pdrop at=722n
meas tran ndrop_2ns find ndrop at=722n
meas tran pdrop_10ns find pdrop at=730n
let reservoir = v(xdut.rt)-v(xdut.rb)
meas tran recharged find reservoir at=719n
.endc
.end
