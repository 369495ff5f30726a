* fida input charge against the top-plate voltage, amplifier idle
* run in a folder that holds corner.inc and .spiceinit from nsadc.kit
.include corner.inc
.include ../../build/spice/fida.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.options method=gear reltol=1e-4
.param vmax=0.5

* SUPPLIES
vdd vdd 0 {vdd}

* TOP PLATES, a differential ramp from 0 to vmax and back to 0
vin ind 0 pwl(0 0 100n 0 150n {vmax} 250n {vmax} 300n 0)
eip ipi 0 vol='0.5+v(ind)'
ein ini 0 vol='0.5-v(ind)'
vqp ipi inp 0
vqn ini inn 0

* CONTROLS
vamp ampi 0 0
xbamp amp ampi vdd 0 sg13g2_buf_2
vt tii 0 0
xbt t tii vdd 0 sg13g2_buf_2

* DEVICE UNDER TEST, outputs floating on the ph3 and ph4 switch junctions
xdut vdd 0 inp inn amp t t t t t t outp outn fida
cop outp 0 20f
con outn 0 20f

.control
save i(vqp) i(vqn) v(ind)
tran 0.1n 300n
meas tran qp_up integ i(vqp) from=100n to=200n
meas tran qn_up integ i(vqn) from=100n to=200n
meas tran qp_back integ i(vqp) from=100n to=300n
.endc
.end
