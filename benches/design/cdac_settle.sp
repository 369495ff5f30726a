* cdac bit steps and settling, both sides moving, stand-alone
.include corner.inc
.include ../../build/spice/cdac.spice
.include ../../build/spice/comparator.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.options method=gear reltol=1e-4
.param vref=1.0

* SUPPLIES
vdd vdds 0 {vdd}
rdd vdds vdd 1
cdd vdd 0 20p
vref vrefs 0 {vref}
rref vrefs vref 20
* on-chip decoupling as in the core
xdecvref vref 0 cap_cmim w=20u l=20u m=8
vcm vcms 0 {vref/2}
rcm vcms vcm 20
xdecvcm vcm 0 cap_cmim w=20u l=20u m=4

* TOP PLATES
* held at VCM by boosted NMOS switches until 12 ns into every 40 ns event, then floating
vsample sample 0 pulse({vdd+0.5} 0 12n 0.1n 0.1n 27.8n 40n)
xswp vcm sample topp 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xswn vcm sample topn 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
cwtopp topp 0 20f
cwtopn topn 0 20f
xcmp vdd 0 topp topn 0 cmpp cmpn comparator

* CONTROLS
* Event 2*(10-i) raises POS_i and the next one NEG_i, 16 ns after the event starts and for 20 ns.
vpos10 pos10s 0 pulse(0 {vdd} 16n 0.1n 0.1n 20n 2u)
xbpos10 pos10 pos10s vdd 0 sg13g2_buf_2
vneg10 neg10s 0 pulse(0 {vdd} 56n 0.1n 0.1n 20n 2u)
xbneg10 neg10 neg10s vdd 0 sg13g2_buf_2
vpos9 pos9s 0 pulse(0 {vdd} 96n 0.1n 0.1n 20n 2u)
xbpos9 pos9 pos9s vdd 0 sg13g2_buf_2
vneg9 neg9s 0 pulse(0 {vdd} 136n 0.1n 0.1n 20n 2u)
xbneg9 neg9 neg9s vdd 0 sg13g2_buf_2
vpos8 pos8s 0 pulse(0 {vdd} 176n 0.1n 0.1n 20n 2u)
xbpos8 pos8 pos8s vdd 0 sg13g2_buf_2
vneg8 neg8s 0 pulse(0 {vdd} 216n 0.1n 0.1n 20n 2u)
xbneg8 neg8 neg8s vdd 0 sg13g2_buf_2
vpos7 pos7s 0 pulse(0 {vdd} 256n 0.1n 0.1n 20n 2u)
xbpos7 pos7 pos7s vdd 0 sg13g2_buf_2
vneg7 neg7s 0 pulse(0 {vdd} 296n 0.1n 0.1n 20n 2u)
xbneg7 neg7 neg7s vdd 0 sg13g2_buf_2
vpos6 pos6s 0 pulse(0 {vdd} 336n 0.1n 0.1n 20n 2u)
xbpos6 pos6 pos6s vdd 0 sg13g2_buf_2
vneg6 neg6s 0 pulse(0 {vdd} 376n 0.1n 0.1n 20n 2u)
xbneg6 neg6 neg6s vdd 0 sg13g2_buf_2
vpos5 pos5s 0 pulse(0 {vdd} 416n 0.1n 0.1n 20n 2u)
xbpos5 pos5 pos5s vdd 0 sg13g2_buf_2
vneg5 neg5s 0 pulse(0 {vdd} 456n 0.1n 0.1n 20n 2u)
xbneg5 neg5 neg5s vdd 0 sg13g2_buf_2
vpos4 pos4s 0 pulse(0 {vdd} 496n 0.1n 0.1n 20n 2u)
xbpos4 pos4 pos4s vdd 0 sg13g2_buf_2
vneg4 neg4s 0 pulse(0 {vdd} 536n 0.1n 0.1n 20n 2u)
xbneg4 neg4 neg4s vdd 0 sg13g2_buf_2
vpos3 pos3s 0 pulse(0 {vdd} 576n 0.1n 0.1n 20n 2u)
xbpos3 pos3 pos3s vdd 0 sg13g2_buf_2
vneg3 neg3s 0 pulse(0 {vdd} 616n 0.1n 0.1n 20n 2u)
xbneg3 neg3 neg3s vdd 0 sg13g2_buf_2
vpos2 pos2s 0 pulse(0 {vdd} 656n 0.1n 0.1n 20n 2u)
xbpos2 pos2 pos2s vdd 0 sg13g2_buf_2
vneg2 neg2s 0 pulse(0 {vdd} 696n 0.1n 0.1n 20n 2u)
xbneg2 neg2 neg2s vdd 0 sg13g2_buf_2
vpos1 pos1s 0 pulse(0 {vdd} 736n 0.1n 0.1n 20n 2u)
xbpos1 pos1 pos1s vdd 0 sg13g2_buf_2
vneg1 neg1s 0 pulse(0 {vdd} 776n 0.1n 0.1n 20n 2u)
xbneg1 neg1 neg1s vdd 0 sg13g2_buf_2
vpos0 pos0s 0 pulse(0 {vdd} 816n 0.1n 0.1n 20n 2u)
xbpos0 pos0 pos0s vdd 0 sg13g2_buf_2
vneg0 neg0s 0 pulse(0 {vdd} 856n 0.1n 0.1n 20n 2u)
xbneg0 neg0 neg0s vdd 0 sg13g2_buf_2

* CDAC PAIR
xdacp vdd 0 vref pos10 pos9 pos8 pos7 pos6 pos5 pos4 pos3 pos2 pos1 pos0
+ neg10 neg9 neg8 neg7 neg6 neg5 neg4 neg3 neg2 neg1 topp cdac
xdacn vdd 0 vref neg10 neg9 neg8 neg7 neg6 neg5 neg4 neg3 neg2 neg1 neg0
+ pos10 pos9 pos8 pos7 pos6 pos5 pos4 pos3 pos2 pos1 topn cdac

.control
set num_threads=1
tran 10p 880n
let vx = v(topp) - v(topn)
* one unit at the top plate: the P side of bit 2 (1 Cu a half), event 16
meas tran v_before find v(topp) at=655n
meas tran v_after find v(topp) at=675n
let lsb = abs(v_after - v_before)
let lsb_mv = lsb * 1e3
echo "lsb_mv = $&lsb_mv"
let worst = 0
let k = 0
while k lt 22
  let bit = 10 - floor(k / 2)
  let t_edge = 40n * k + 16n
  let t_final = 40n * k + 35.9n
  meas tran v_start find vx at=$&t_edge
  meas tran v_final find vx at=$&t_final
  let step_lsb = (v_final - v_start) / lsb
  let err = abs(vx - v_final)
  let late = (time gt t_edge) and (time lt t_final) and (err gt 0.1 * lsb)
  let settle_ns = (vecmax(time * late) - t_edge) * 1e9
  if settle_ns gt worst
    let worst = settle_ns
  end
  echo "bit $&bit event $&k step_lsb $&step_lsb settle_ns $&settle_ns"
  let k = k + 1
end
echo "settle_worst_ns = $&worst"

* reference disturbance during the first bit 10 step
meas tran vref_idle find v(vref) at=15n
meas tran vref_low min v(vref) from=16n to=36n
let vref_dip_mv = (vref_idle - vref_low) * 1e3
echo "vref_dip_mv = $&vref_dip_mv"
.endc
.end
