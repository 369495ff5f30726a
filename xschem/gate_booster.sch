v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -560 0 0 {name=p3 lab=VCM}
C {devices/ipin.sym} -400 -540 0 0 {name=p4 lab=ON}
C {devices/opin.sym} -400 -520 0 0 {name=p5 lab=GATE}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Minvp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=ONB}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {Minvp, Minvn: local ON inverter for the pull-downs. Every device here is L=0.13u: each gate swings rail to rail or by VDD across its channel, against Vthn 0.55 V at slow_cold} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 0 0 0 {name=Minvn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 -30 0 0 {name=l5 sig_type=std_logic lab=ONB}
C {devices/lab_pin.sym} 540 0 0 1 {name=l6 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 580 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1120 0 0 0 {name=Cboot model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l9 sig_type=std_logic lab=CT}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l10 sig_type=std_logic lab=CB}
T {Cboot 0.39 pF, over ten times the heaviest gate line (ph3, six switches and wiring): GATE reaches 1.49 V at slow_cold and 1.69 V at fast_hot, so no switch sees more than 1.2 V of Vgs} 1160 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=Mchg l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1660 0 0 1 {name=l12 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l13 sig_type=std_logic lab=CT}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l14 sig_type=std_logic lab=CT}
T {Mchg: recharges Cboot to VDD while GATE is low; its well follows CT, so it stays off while CT is boosted} 1720 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=Mbot l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l15 sig_type=std_logic lab=CB}
C {devices/lab_pin.sym} -20 260 0 1 {name=l16 sig_type=std_logic lab=ONB}
C {devices/lab_pin.sym} 20 290 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 260 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {Mbot: bottom plate to VSS while ON is low} 40 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 260 0 0 {name=Mlift l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 230 0 0 {name=l19 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 540 260 0 1 {name=l20 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 580 290 0 0 {name=l21 sig_type=std_logic lab=CB}
C {devices/lab_pin.sym} 580 260 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {Mlift: lifts the bottom plate to VCM; its gate is the boosted line, Vgs about VDD} 600 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 260 0 0 {name=Mtop l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 230 0 0 {name=l23 sig_type=std_logic lab=CT}
C {devices/lab_pin.sym} 1100 260 0 1 {name=l24 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1140 290 0 0 {name=l25 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 1140 260 0 0 {name=l26 sig_type=std_logic lab=CT}
T {Mtop: Cboot top plate onto GATE; PG follows CB, so Vsg stays near VDD} 1160 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 260 0 0 {name=Mpgup l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 230 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1660 260 0 1 {name=l28 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 1700 290 0 0 {name=l29 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1700 260 0 0 {name=l30 sig_type=std_logic lab=VDD}
T {Mpgup: holds Mtop off while ON is low} 1720 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=Mpgdn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 0 {name=l31 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} -20 520 0 1 {name=l32 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 20 550 0 0 {name=l33 sig_type=std_logic lab=CB}
C {devices/lab_pin.sym} 20 520 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {Mpgdn: ties PG to the bottom plate while ON is high} 40 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 520 0 0 {name=Mprot l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 490 0 0 {name=l35 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 540 520 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 550 0 0 {name=l37 sig_type=std_logic lab=GM}
C {devices/lab_pin.sym} 580 520 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {Mprot: gate at VDD splits the boosted level, so Mpull sees under VDD} 600 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 520 0 0 {name=Mpull l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 490 0 0 {name=l39 sig_type=std_logic lab=GM}
C {devices/lab_pin.sym} 1100 520 0 1 {name=l40 sig_type=std_logic lab=ONB}
C {devices/lab_pin.sym} 1140 550 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1140 520 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {Mpull: GATE to VSS within 1 ns of ON falling} 1160 560 0 0 0.15 0.15 {}
C {devices/capa.sym} 1680 520 0 0 {name=Cwct m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1680 490 0 0 {name=l43 sig_type=std_logic lab=CT}
C {devices/lab_pin.sym} 1680 550 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {CT wiring, estimate} 1720 560 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 780 0 0 {name=Cwcb m=1 value=8f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 0 750 0 0 {name=l45 sig_type=std_logic lab=CB}
C {devices/lab_pin.sym} 0 810 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {Cboot bottom plate (Metal5) to substrate, about 2 %, estimate} 40 820 0 0 0.15 0.15 {}
