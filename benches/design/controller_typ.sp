* controller on transistors: edges, power and CPU time per conversion
.include corner.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../build/spice/sar_controller.spice
vsup vsup 0 pwl(0 0 40n {vdd})
rsup vsup vdd 1
xdec vdd 0 cap_cmim w=20u l=20u m=8
vclk clkin 0 pulse(0 {vdd} 0 0.1n 0.1n 9.9n 20n)
xclk clk clkin vdd 0 sg13g2_buf_4
vrst rstin 0 pwl(0 0 55n 0 55.1n {vdd})
xrst rst_n rstin vdd 0 sg13g2_buf_2
vcmp cmpin 0 pulse(0 {vdd} 0 0.1n 0.1n 30n 60n)
xcmpp cmpp cmpin vdd 0 sg13g2_buf_2
xcmpn cmpn cmpp vdd 0 sg13g2_inv_2
* controller supply kept apart to read its own current
vctl vdd vddctl 0
xctl vddctl 0 clk rst_n cmpp cmpn pht sample drive ph1 ph2 ph3 ph4 ph5 cmpclk POS10 POS9 POS8 POS7 POS6 POS5 POS4 POS3 POS2 POS1 POS0 NEG10 NEG9 NEG8 NEG7 NEG6 NEG5 NEG4 NEG3 NEG2 NEG1 NEG0 DOUT10 DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 dvalid sar_controller
* phase and DAC control loads
cpht pht 0 10f
csample sample 0 10f
cdrive drive 0 10f
cph1 ph1 0 10f
cph2 ph2 0 10f
cph3 ph3 0 10f
cph4 ph4 0 10f
cph5 ph5 0 10f
cPOS10 POS10 0 20f
cPOS9 POS9 0 20f
cPOS8 POS8 0 20f
cPOS7 POS7 0 20f
cPOS6 POS6 0 20f
cPOS5 POS5 0 20f
cPOS4 POS4 0 20f
cPOS3 POS3 0 20f
cPOS2 POS2 0 20f
cPOS1 POS1 0 20f
cPOS0 POS0 0 20f
cNEG10 NEG10 0 20f
cNEG9 NEG9 0 20f
cNEG8 NEG8 0 20f
cNEG7 NEG7 0 20f
cNEG6 NEG6 0 20f
cNEG5 NEG5 0 20f
cNEG4 NEG4 0 20f
cNEG3 NEG3 0 20f
cNEG2 NEG2 0 20f
cNEG1 NEG1 0 20f
cNEG0 NEG0 0 20f
* At the default reltol this deck stops with 'timestep too small' at slow_cold, in the
* supply ramp (25.1 ns) or on a clock edge (442 ns with a 0.5 ns step limit). At 1e-4
* it runs through at slow_cold, typ and fast_hot.
.options method=gear reltol=1e-4
.option num_threads=1
.options klu
.csparam supply={vdd}

.tran 1n 860n uic
.control
run

* EDGES
let half = supply/2
meas tran t_pht when v(pht)=half fall=1
meas tran t_s1 when v(sample)=half rise=1
meas tran t_s2 when v(sample)=half fall=1
meas tran t_dr when v(drive)=half rise=1
meas tran t_p5 when v(ph5)=half rise=1
meas tran t_p4 when v(ph4)=half rise=1
meas tran t_dv when v(dvalid)=half rise=1

* SUPPLY CURRENT AFTER RESET
meas tran i_total avg i(vsup) from=60n to=860n
meas tran i_controller avg i(vctl) from=60n to=860n
let controller_ua = i_controller*1e6
let controller_uw = i_controller*supply*1e6
let total_uw = -i_total*supply*1e6
print controller_ua controller_uw total_uw
rusage time
.endc
.end
