* comparator decision time at 1 mV overdrive, driven from CDAC-sized top plates

* SUPPLIES
vsupply vsupply 0 {vdd}
rvdd vsupply vdd 1
cvdd vdd 0 20p
vlogic vlogic 0 {vdd}
rlogic vlogic vddl 1
clogic vddl 0 20p
vvcm vcmsrc 0 {cm}
rvcm vcmsrc vcm 20
cvcm vcm 0 100p

* TOP PLATES
* Each input is precharged to VCM +- 0.5 mV through 50 ohm and an NMOS switch whose gate is
* lifted to VCM + VDD, as the bootstrapped switch does, then floats for 3 ns before the strobe.
voffp srcp vcm pwl(0 -0.5m 14n -0.5m 14.1n 0.5m 34n 0.5m 34.1n -0.5m)
voffn srcn vcm pwl(0 0.5m 14n 0.5m 14.1n -0.5m 34n -0.5m 34.1n 0.5m)
rsp srcp swp 50
rsn srcn swn 50
vsample sample 0 pwl(0 {vdd+0.5} 2n {vdd+0.5} 2.1n 0 15.5n 0 15.6n {vdd+0.5} 22n {vdd+0.5} 22.1n 0
+ 35.5n 0 35.6n {vdd+0.5} 42n {vdd+0.5} 42.1n 0)
xswp swp sample topp 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xswn swn sample topn 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xctopp topp 0 cap_cmim w=2u l=2u m=536
xctopn topn 0 cap_cmim w=2u l=2u m=536

* CLOCK
* Strobes at 5, 25 and 45 ns; the first one sets the SR latch so that both measured strobes flip it.
vclk clksrc 0 pwl(0 0 5n 0 5.1n {vdd} 15n {vdd} 15.1n 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0
+ 45n 0 45.1n {vdd} 55n {vdd} 55.1n 0)
xclkbuf cmpclk clksrc vddl 0 sg13g2_buf_2
xclkinv regclk cmpclk vddl 0 sg13g2_inv_1

* COMPARATOR
xdut vdd 0 topp topn cmpclk outp outn comparator

* CONTROLLER INPUTS
xregp qp qpn regclk outp vddl vddl 0 sg13g2_dfrbp_1
xregn qn qnn regclk outn vddl vddl 0 sg13g2_dfrbp_1
xinvp outpb outp vddl 0 sg13g2_inv_1
xinvn outnb outn vddl 0 sg13g2_inv_1
cwirep outp 0 5f
cwiren outn 0 5f

* TOP-PLATE COMMON MODE
* The deck runs at the lowest and then at the highest common mode of the top plates at a
* strobe in the converter bench with the kickback neutralizer: 0.4816 V at fast_hot and
* 0.4858 V at slow_cold (signoff sim runs of the converter bench of 2026-12-21, fast_hot
* 0.4816 to 0.4848 V, slow_cold 0.4818 to 0.4858 V). Both levels are run at every corner.
.param cm = 0.4816

.options method=gear reltol=1e-4
.save v(vsupply) v(cmpclk) v(outp) v(outn) v(qp) v(qn) v(topp) v(topn) i(vsupply)

.control
let slowest = -1
let valid = 1
let pass = 0
while pass lt 2
  if pass eq 1
    alterparam cm = 0.4858
    reset
  end
  tran 5p 65n
  let half = v(vsupply)[0] / 2

  * crossings, set invalid first so that a missed one cannot pass
  let t_clk1 = -1
  let t_clk2 = -1
  let t_outp = -1
  let t_outn = -1
  meas tran t_clk1 when v(cmpclk)=$&half rise=1 td=24n
  meas tran t_clk2 when v(cmpclk)=$&half rise=1 td=44n
  meas tran t_outp when v(outp)=$&half rise=1 td=24n
  meas tran t_outn when v(outn)=$&half rise=1 td=44n

  * signs at the end of each strobe and after the register edge
  meas tran v_p1 find v(outp) at=34.5n
  meas tran v_n1 find v(outn) at=34.5n
  meas tran v_q1 find v(qp) at=37n
  meas tran v_p2 find v(outp) at=54.5n
  meas tran v_n2 find v(outn) at=54.5n
  meas tran v_q2 find v(qn) at=57n
  meas tran v_cm avg v(topp) from=20n to=24n
  let hi = 1.8 * half
  let lo = 0.2 * half
  let right1 = v_p1 gt hi and v_n1 lt lo and v_q1 gt hi
  let right2 = v_n2 gt hi and v_p2 lt lo and v_q2 gt hi
  let timed = t_clk1 gt 0 and t_clk2 gt 0 and t_outp gt t_clk1 and t_outn gt t_clk2 and t_outp lt 35n and t_outn lt 55n

  * comparator energy over the two measured strobes; power at 11 strobes a conversion, 2.5 MS/s
  meas tran q_strobes integ i(vsupply) from=24n to=64n
  let energy = -q_strobes * v(vsupply)[0] / 2

  if right1 and right2 and timed
    let delay_pos = (t_outp - t_clk1) * 1e9
    let delay_neg = (t_outn - t_clk2) * 1e9
    let decision = delay_pos
    if delay_neg gt delay_pos
      let decision = delay_neg
    end
    if decision gt slowest
      let slowest = decision
    end
    let energy_fj = energy * 1e15
    let power = energy * 27.5e6 * 1e6
    if pass eq 0
      echo "common_mode_low_v = $&v_cm"
      echo "decision_low_cm_ns = $&decision"
      echo "power_low_cm_uw = $&power"
    else
      echo "common_mode_high_v = $&v_cm"
      echo "decision_high_cm_ns = $&decision"
      echo "power_high_cm_uw = $&power"
    end
  else
    let valid = 0
    echo "wrong or missing decision at common mode $&v_cm: right1 $&right1 right2 $&right2 timed $&timed"
  end
  let pass = pass + 1
end

* the slower of the two common modes; nothing is printed if either run failed
if valid
  echo "decision_ns = $&slowest"
end
.endc

.end
