* threshold voltage against gate length, sg13_lv, constant-current criterion
.include corner.inc
.param lg=0.13u vsb=0
.param wg=10u
vds dn 0 0.05
vgs gn 0 0
vbs bn 0 {-vsb}
xn dn gn 0 bn sg13_lv_nmos w={wg} l={lg} ng=1 m=1
vdp dp 0 -0.05
egp gp 0 gn 0 -1
vbp bp 0 {vsb}
xp dp gp 0 bp sg13_lv_pmos w={wg} l={lg} ng=1 m=1
.control
foreach l 0.13u 0.2u 0.3u 0.5u 1u 2u
  foreach vsb 0 0.5
    alterparam lg = $l
    alterparam vsb = $vsb
    reset
    dc vgs 0 1.3 2m
    let icc = 1e-7*10u/$l
    meas dc vthn find v(gn) when i(vds)=-icc cross=1
    meas dc vthp find v(gp) when i(vdp)=icc cross=1
    echo "vth l=$l vsb=$vsb nmos=$&vthn pmos=$&vthp"
  end
end
.endc
.end
