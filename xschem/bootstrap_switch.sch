v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=IN}
C {devices/ipin.sym} -400 -320 0 0 {name=p5 lab=ON}
C {devices/opin.sym} -400 -300 0 0 {name=p6 lab=GATE}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=Cboot model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l9 sig_type=std_logic lab=BT}
C {devices/lab_pin.sym} 400 30 0 0 {name=l10 sig_type=std_logic lab=BB}
T {Cboot 603 fF: about seven times the CDAC gate line (input switches of one side, 90 fF with wiring), so GATE rises to about 0.87 VDD above IN} 440 35 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=Mchg l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l11 sig_type=std_logic lab=BT}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l12 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l14 sig_type=std_logic lab=BT}
T {Mchg: tops up Cboot within the 350 ns off time; gate on GATE, so it is off while boosted; well on BT} 440 -265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=Mbot l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l15 sig_type=std_logic lab=BB}
C {devices/lab_pin.sym} 380 300 0 0 {name=l16 sig_type=std_logic lab=ONB}
C {devices/lab_pin.sym} 420 330 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 300 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {Mbot: bottom plate to VSS while off} 440 335 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=Mprot l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l19 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l21 sig_type=std_logic lab=GM}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {Mprot: gate at VDD keeps Vds of Mpull below 1 V while GATE is boosted to 2.3 V} 840 -65 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=Mpull l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 0 {name=l23 sig_type=std_logic lab=GM}
C {devices/lab_pin.sym} 780 100 0 0 {name=l24 sig_type=std_logic lab=ONB}
C {devices/lab_pin.sym} 820 130 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 100 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {Mprot and Mpull 2 um: the CDAC gate line falls within 1 ns at the end of ON} 840 135 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=Mtop l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l27 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l28 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 1220 -330 0 0 {name=l29 sig_type=std_logic lab=BT}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l30 sig_type=std_logic lab=BT}
T {Mtop 4 um: connects Cboot top to GATE within 1 ns; Vsg = VDD because Z follows BB} 1240 -265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=Min l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l31 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l32 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l33 sig_type=std_logic lab=BB}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {Min: lifts the bottom plate to IN once GATE is up} 1240 335 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=Mzup l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -270 0 0 {name=l35 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l36 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 1620 -330 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 -300 0 0 {name=l38 sig_type=std_logic lab=VDD}
T {Mzup: holds Mtop off while ON is low} 1640 -265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=Mzfollow l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l39 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l40 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l41 sig_type=std_logic lab=BB}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {Mzfollow: ties Z to BB while GATE is high, so no gate sees more than VDD} 1640 35 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=Mzstart l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l43 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l44 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l45 sig_type=std_logic lab=BB}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {Mzstart: pulls Z to BB at the start of ON, before G is up} 1640 335 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -150 0 0 {name=Minvp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -120 0 0 {name=l47 sig_type=std_logic lab=ONB}
C {devices/lab_pin.sym} 1980 -150 0 0 {name=l48 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 2020 -180 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 -150 0 0 {name=l50 sig_type=std_logic lab=VDD}
T {Minvp/Minvn: local ON inverter, 2:1 for equal edges} 2040 -115 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 150 0 0 {name=Minvn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 120 0 0 {name=l51 sig_type=std_logic lab=ONB}
C {devices/lab_pin.sym} 1980 150 0 0 {name=l52 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 2020 180 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 150 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2400 0 0 0 {name=Cwg m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=l55 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 2400 30 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {gate line inside the cell, estimate; the line across the CDAC is counted there} 2440 35 0 0 0.15 0.15 {}
C {devices/capa.sym} 2400 200 0 0 {name=Cwbb m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2400 170 0 0 {name=l57 sig_type=std_logic lab=BB}
C {devices/lab_pin.sym} 2400 230 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {Cboot bottom plate (Metal5) to substrate, estimate} 2440 235 0 0 0.15 0.15 {}
T {All lengths 0.13 um: every device here switches with Vgs = VDD, so the short-channel Vthn 0.51 V and |Vthp| 0.56 V at slow_cold leave about 0.5 V of overdrive.} -400 -500 0 0 0.2 0.2 {}
