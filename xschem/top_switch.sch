v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -560 0 0 {name=p3 lab=VCM}
C {devices/iopin.sym} -400 -540 0 0 {name=p4 lab=TOPP}
C {devices/iopin.sym} -400 -520 0 0 {name=p5 lab=TOPN}
C {devices/ipin.sym} -400 -500 0 0 {name=p6 lab=ON}
T {SWITCHES} 0 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=Mshort l=0.13u w=8u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l1 sig_type=std_logic lab=TOPP}
C {devices/lab_pin.sym} -20 260 0 1 {name=l2 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 20 290 0 0 {name=l3 sig_type=std_logic lab=TOPN}
C {devices/lab_pin.sym} 20 260 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {Mshort: 8/0.13 um, about 120 ohm at slow_cold, so the top charge settles to 6 uV of a 0.3 V step by slot 2; a wider device adds injection for little gain. Minimum L because Vth falls with L in the threshold table, so a longer device leaks more for the same on-resistance. Five fingers keep the TOPP and TOPN junctions equal} 40 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 260 0 0 {name=Mcmp l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 230 0 0 {name=l5 sig_type=std_logic lab=TOPP}
C {devices/lab_pin.sym} 540 260 0 1 {name=l6 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 580 290 0 0 {name=l7 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 580 260 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {Mcmp, Mcmn: common mode only, 1/0.13 um, about 1 kohm each at slow_cold. Same L as Mshort, so all three open at one gate voltage} 600 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 260 0 0 {name=Mcmn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 230 0 0 {name=l9 sig_type=std_logic lab=TOPN}
C {devices/lab_pin.sym} 1100 260 0 1 {name=l10 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 1140 290 0 0 {name=l11 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1140 260 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {GATE LINE} 0 520 0 0 0.15 0.15 {}
C {gate_booster.sym} 0 780 0 0 {name=xboost}
C {devices/lab_pin.sym} -80 790 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -80 810 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -80 830 0 1 {name=l15 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} -80 850 0 1 {name=l16 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 80 790 0 0 {name=l17 sig_type=std_logic lab=GATE}
T {GATE at about VCM + VDD during pht} 100 880 0 0 0.15 0.15 {}
C {devices/capa.sym} 560 780 0 0 {name=Cwgate m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 560 750 0 0 {name=l18 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 560 810 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {gate line, about 100 um of Metal2, estimate} 600 820 0 0 0.15 0.15 {}
