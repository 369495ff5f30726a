* bootstrap switch: boost, tracking into the top plate and hold droop
.include corner.inc
.include ../../build/spice/bootstrap_switch.spice
.param vin=0.95 vinx=0.05
vdd vdd 0 {vdd}
vsig sig 0 pwl(0 0.5 1n 0.5 1.1n {vin})
vsigx sigx 0 pwl(0 0.5 1n 0.5 1.1n {vinx})
rsrc sig in 1k
rsrcx sigx inx 1k
von onb 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 51n 0 51.1n {vdd})
xon on onb vdd 0 sg13g2_inv_2
xsw vdd 0 in inx on out bootstrap_switch
xswx vdd 0 inx in on outx bootstrap_switch
xctop out 0 cap_cmim w=2u l=2u m=536
xctopx outx 0 cap_cmim w=2u l=2u m=536
.options method=gear reltol=1e-4
.tran 20p 350n
.control
run
meas tran t_err find v(out) at=50n
meas tran t_boost find v(xsw.g) at=40n
meas tran t_hold1 find v(out) at=55n
meas tran t_hold2 find v(out) at=350n
meas tran t_holdx1 find v(outx) at=55n
meas tran t_holdx2 find v(outx) at=350n
let err_mv = (t_err - vin)*1e3
let boost = t_boost - vin
let droop_mv = (t_hold2 - t_hold1)*1e3
let droopx_mv = (t_holdx2 - t_holdx1)*1e3
let diff_droop_mv = droop_mv - droopx_mv
print err_mv boost droop_mv droopx_mv diff_droop_mv
.endc
.end
