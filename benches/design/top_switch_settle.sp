* top switch: settling of the sampled top charge and injection when pht falls
* run in a folder that holds corner.inc and .spiceinit from nsadc.kit
.include corner.inc
.include ../../build/spice/top_switch.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param step=0.15

* The figures are microvolts on 0.5 V nodes, so reltol is 1e-6; 1e-7 gives the same figures.
.options method=gear reltol=1e-6 vntol=1e-9 abstol=1e-14

* SUPPLIES
vdd vdds 0 {vdd}
rdd vdds vdd 2
vcm vcms 0 0.5
rcm vcms vcm 20
xdec vcm 0 cap_cmim w=20u l=20u m=4

* INPUT
* The bottom plates start where the last code left them, 0.15 V a side from the next input (0.3 V
* differential, the (1 - STF) share of a full-scale sample plus a -1 dBFS tone's change over one
* conversion). Slot 0 starts at 20 ns.
vinp inps 0 pwl(0 0.5 20n 0.5 20.1n {0.5+step})
vinn inns 0 pwl(0 0.5 20n 0.5 20.1n {0.5-step})
rinp inps botp 1k
rinn inns botn 1k

* PHT, SLOTS 0 TO 2
von oni 0 pwl(0 0 20n 0 20.1n {vdd} 60n {vdd} 60.1n 0)
xbuf on oni vdd 0 sg13g2_buf_2

* DEVICE UNDER TEST AND THE CDAC OF EACH SIDE
xdut vdd 0 vcm topp topn on top_switch
ctopp topp botp 3.39p
ctopn topn botn 3.39p
.ic v(topp)=0.5 v(topn)=0.5

.control
save v(on) v(topp) v(topn) v(botp) v(botn) v(inps) v(inns) v(vcm) v(xdut.gate)
tran 10p 80n
meas tran gate_high find v(xdut.gate) at=55n

* settling: differential top charge against the source, as a voltage across the capacitors
let settle = (v(topp)-v(botp)) - (v(topn)-v(botn)) + (v(inps)-v(inns))
let level = (v(topp)+v(topn))/2 - v(vcm)
meas tran settle_v find settle at=60n
meas tran level_v find level at=60n

* injection: the top plates float from 60 ns while the bottoms stay on the source
meas tran after_v find settle at=78n
meas tran level_after_v find level at=78n
let settle_uv = settle_v*1e6
let settle_cm_uv = level_v*1e6
let inject_diff_uv = (after_v - settle_v)*1e6
let inject_cm_mv = (level_after_v - level_v)*1e3
print gate_high settle_uv settle_cm_uv inject_diff_uv inject_cm_mv
.endc
.end
