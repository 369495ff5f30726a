* gate_booster on the ph3 gate line, and the reset it drives
* run in a folder that holds corner.inc and .spiceinit from nsadc.kit
.include corner.inc
.include ../../build/spice/gate_booster.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.options method=gear reltol=1e-4

* SUPPLIES
vdd vdds 0 {vdd}
rdd vdds vdd 2
vcm vcms 0 0.5
rcm vcms vcm 20
xdec vcm 0 cap_cmim w=20u l=20u m=4

* CONTROL, ph3 twice (30 ns) and a 60 ns pulse as long as ph4
von oni 0 pwl(0 0 20n 0 20.1n {vdd} 50n {vdd} 50.1n 0 120n 0 120.1n {vdd} 180n {vdd} 180.1n 0)
xbuf on oni vdd 0 sg13g2_buf_2

* DEVICE UNDER TEST
xdut vdd 0 vcm on gate gate_booster

* LOAD: the six ph3 switches of fir_network, each resetting a Cres-sized node that holds
* 16 mV (G times a residue of 1 mV), and the line wiring
xs1 vcm gate nd1 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xs2 vcm gate nd2 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xs3 vcm gate nd3 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xs4 vcm gate nd4 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xs5 vcm gate nd5 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xs6 vcm gate nd6 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
cn1 nd1 0 0.56p
cn2 nd2 0 0.56p
cn3 nd3 0 0.56p
cn4 nd4 0 0.56p
cn5 nd5 0 0.56p
cn6 nd6 0 0.56p
cwire gate 0 10f
.ic v(nd1)=0.516 v(nd2)=0.516 v(nd3)=0.516 v(nd4)=0.516 v(nd5)=0.516 v(nd6)=0.516

.control
save v(on) v(gate) v(vcm) v(nd1) v(xdut.ct) v(xdut.cb) v(xdut.pg) v(xdut.gm)
tran 20p 200n
let left = v(nd1)-v(vcm)
meas tran reset_left find left at=50n
meas tran reset_tau trig v(on) val=0.5 rise=1 targ left val=5.9m fall=1
meas tran vhigh find v(gate) at=125n
meas tran vhold find v(gate) at=179n
meas tran vlow find v(gate) at=115n
meas tran vhigh_max max v(gate)
let ninety = 0.9*vhigh
meas tran trise trig v(on) val=0.5 rise=2 targ v(gate) val=$&ninety rise=2
meas tran tfall trig v(on) val=0.5 fall=2 targ v(gate) val=0.1 fall=2
let vtop = v(xdut.ct)-v(xdut.pg)
let vprot = v(gate)-v(xdut.gm)
let vboot = v(xdut.ct)-v(xdut.cb)
meas tran top_vsg_max max vtop
meas tran prot_vds_max max vprot
meas tran boot_max max vboot
.endc
.end
