* top-plate capacitance against voltage in hold, whole analog core

.include $ROOT/spice/nsadc.spice

* SUPPLIES AND REFERENCES
* Everything ramps up from zero, so no operating point is solved: the core's latches and floating
* nodes leave ngspice's operating-point search failing or taking half a minute a point.
vsupply vsupply 0 pwl(0 0 20n {vdd})
rvdd vsupply vdd 1
vlogic vlogic 0 pwl(0 0 20n {vdd})
rlogic vlogic vddl 1
clogic vddl 0 20p
vvref vrefsrc 0 pwl(0 0 20n {vref})
rvref vrefsrc vref 20
vvcm vcms 0 pwl(0 0 20n {vref/2})
rvcm vcms vcm 20

* INPUTS ON VCM THROUGH THE SOURCE IMPEDANCE
rinp vcms inp 1k
rinn vcms inn 1k

* HOLD STATE
* Top switch, input switches, ph1 to ph5 and the comparator clock off, drivers on with every
* bit in its initial state (half A on VREF, half B on VSS), trim code 0. One ph1 and ph3 pulse
* after the ramp puts Cd, Cres1, Cres2 and the FIDA outputs on VCM, as in every conversion.
xlow low vddl 0 sg13g2_tielo
xhigh high vddl 0 sg13g2_tiehi
vreset resetsrc 0 pwl(0 0 25n 0 25.1n {vdd} 45n {vdd} 45.1n 0)
xreset reset resetsrc vddl 0 sg13g2_buf_2
xcore vdd 0 vref vcm inp inn low low high reset low reset low low low
+ low low low low low low low low low low low
+ low low low low low low low low low low low
+ low low low low low low cmpp cmpn nsadc_core
ccmpp cmpp 0 5f
ccmpn cmpn 0 5f

* TOP-PLATE PROBES
* The plates move antisymmetrically, TOPP to VCM + v and TOPN to VCM - v, with v ramped at
* 5 V/us from -0.05 to 0.4 V and back. A node's capacitance is its current over the slope, and
* half the difference of the up and down ramps cancels the leakage. The coupling between the two
* plates counts twice, as it does for the signal.
.param slope=5e6 start=60n
.param turn={start + 0.45/slope}
.param finish={start + 2*0.45/slope}
vtopp xcore.topp 0 pwl(0 0 20n {vref/2} {start} {vref/2 - 0.05} {turn} {vref/2 + 0.4}
+ {finish} {vref/2 - 0.05})
vtopn xcore.topn 0 pwl(0 0 20n {vref/2} {start} {vref/2 + 0.05} {turn} {vref/2 - 0.4}
+ {finish} {vref/2 + 0.05})

.options method=gear reltol=1e-5
.save i(vtopp) i(vtopn) v(xcore.topp) v(xcore.topn)

.control
tran 0.1n 240n 0 0.5n uic

* even part, (C(VCM + v) + C(VCM - v))/2 - C(VCM), largest magnitude over v
let slope = 5e6
let start = 60e-9
let turn = start + 0.45/slope
let finish = turn + 0.45/slope
set worst = 0
set center_c = 0
foreach offset 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35
  let rising = start + (0.05 + $offset)/slope
  let falling = finish - (0.05 + $offset)/slope
  meas tran ip_up find i(vtopp) at=$&rising
  meas tran ip_down find i(vtopp) at=$&falling
  meas tran in_up find i(vtopn) at=$&rising
  meas tran in_down find i(vtopn) at=$&falling
  let c_high = (ip_down - ip_up)/(2*slope)
  let c_low = (in_up - in_down)/(2*slope)
  let pair = (c_high + c_low)/2
  if $offset = 0
    set center_c = "$&pair"
  end
  let even_ff = abs(pair - $center_c)*1e15
  let high_ff = c_high*1e15
  let low_ff = c_low*1e15
  echo "v $offset: high_ff $&high_ff low_ff $&low_ff even_ff $&even_ff"
  if even_ff > $worst
    set worst = "$&even_ff"
  end
end
let c_top_ff = $center_c*1e15
let cv_even_ff = $worst
echo "c_top_ff = $&c_top_ff"
echo "cv_even_ff = $&cv_even_ff"
.endc

.end
