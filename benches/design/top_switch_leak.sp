* top switch: off-state leakage while the top plates float, slots 3 to 5
* run in a folder that holds corner.inc and .spiceinit from nsadc.kit
.include corner.inc
.include ../../build/spice/top_switch.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param swing=0.485 shared=0.37
.param ratio={3.29/3.39}
.options method=gear reltol=1e-6 vntol=1e-9 abstol=1e-15

* SUPPLIES
vdd vdds 0 {vdd}
rdd vdds vdd 2
vcm vcms 0 0.5
rcm vcms vcm 20
xdec vcm 0 cap_cmim w=20u l=20u m=4

* BOTTOM PLATES
* A full-scale sample (INP at 0, INN at 1 V) in slots 0 to 2.5, then the drivers' step at slot 3
* (80 ns) puts the top plates at VCM +- swing. ph5 shares them down to VCM +- shared one
* nanosecond later, which is emulated by a second step of the bottoms. No decision is taken, so
* the window stays at its widest.
vbotp bots 0 pwl(0 0 79.9n 0 80n 0.5 81n 0.5 81.1n {0.5-(swing-shared)/ratio})
vbotn botns 0 pwl(0 1 79.9n 1 80n 0.5 81n 0.5 81.1n {0.5+(swing-shared)/ratio})
rbotp bots botp 50
rbotn botns botn 50

* PHT, SLOTS 0 TO 2
von oni 0 pwl(0 0 20n 0 20.1n {vdd} 60n {vdd} 60.1n 0)
xbuf on oni vdd 0 sg13g2_buf_2

* DEVICE UNDER TEST, CDAC AND TOP-PLATE PARASITIC
xdut vdd 0 vcm topp topn on top_switch
cdacp topp botp 3.29p
cdacn topn botn 3.29p
cparp topp 0 0.1p
cparn topn 0 0.1p

.control
* held share first, then ph5 left out so the plates stay at VCM +- swing
foreach held 0.37 0.485
  alterparam shared = $held
  reset

  * reset drops the save list, so it is given on every pass; ids is the channel current of the
  * PSP instance inside the kit's subcircuit
  save v(topp) v(topn) @n.xdut.xmshort.nsg13_lv_nmos[ids] @n.xdut.xmcmp.nsg13_lv_nmos[ids] @n.xdut.xmcmn.nsg13_lv_nmos[ids]
  tran 20p 121n
  meas tran top_high find v(topp) at=100n
  meas tran top_low find v(topn) at=100n
  let ishort = @n.xdut.xmshort.nsg13_lv_nmos[ids]
  let icmp = @n.xdut.xmcmp.nsg13_lv_nmos[ids]
  let icmn = @n.xdut.xmcmn.nsg13_lv_nmos[ids]
  meas tran short_avg avg ishort from=80n to=120n
  meas tran cmp_avg avg icmp from=80n to=120n
  meas tran cmn_avg avg icmn from=80n to=120n
  let spread = v(topp) - v(topn)
  meas tran spread_start find spread at=82n
  meas tran spread_end find spread at=120n
  let leak_na = abs(short_avg)*1e9
  let cm_high_na = abs(cmp_avg)*1e9
  let cm_low_na = abs(cmn_avg)*1e9
  let droop_uv = (spread_start - spread_end)*1e6
  if $held < 0.4
    print top_high top_low leak_na cm_high_na cm_low_na droop_uv
  else
    let leak_full_na = leak_na
    let droop_full_uv = droop_uv
    print top_high top_low leak_full_na droop_full_uv
  end
end
.endc
.end
