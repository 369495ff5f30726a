v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -560 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -400 -540 0 0 {name=p4 lab=INN}
C {devices/ipin.sym} -400 -520 0 0 {name=p5 lab=AMP}
C {devices/ipin.sym} -400 -500 0 0 {name=p6 lab=BANK5}
C {devices/ipin.sym} -400 -480 0 0 {name=p7 lab=BANK4}
C {devices/ipin.sym} -400 -460 0 0 {name=p8 lab=BANK3}
C {devices/ipin.sym} -400 -440 0 0 {name=p9 lab=BANK2}
C {devices/ipin.sym} -400 -420 0 0 {name=p10 lab=BANK1}
C {devices/ipin.sym} -400 -400 0 0 {name=p11 lab=BANK0}
C {devices/opin.sym} -400 -380 0 0 {name=p12 lab=OUTP}
C {devices/opin.sym} -400 -360 0 0 {name=p13 lab=OUTN}
T {INVERTERS} 0 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=Mpp l=0.3u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l1 sig_type=std_logic lab=PS}
C {devices/lab_pin.sym} -20 260 0 1 {name=l2 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 20 290 0 0 {name=l3 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 20 260 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {Mpp, Mnp, Mpn, Mnn: L=0.3u from the headroom table: Vthn 0.37 V and Vthp -0.49 V at slow_cold leave the pair 0.22 V of overdrive from 1.08 V, and 0.2u lost 6 % of G to output conductance. W/L of 33 and 67 keeps tau0 at code 15 near 10 ns at slow_cold} 40 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 260 0 0 {name=Mnp l=0.3u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 230 0 0 {name=l5 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 540 260 0 1 {name=l6 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 580 290 0 0 {name=l7 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 580 260 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 260 0 0 {name=Mpn l=0.3u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 230 0 0 {name=l9 sig_type=std_logic lab=PS}
C {devices/lab_pin.sym} 1100 260 0 1 {name=l10 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 1140 290 0 0 {name=l11 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1140 260 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 260 0 0 {name=Mnn l=0.3u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 230 0 0 {name=l13 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1660 260 0 1 {name=l14 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 1700 290 0 0 {name=l15 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 1700 260 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {INPUT ISOLATION} 0 520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=Misp l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 0 {name=l17 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} -20 780 0 1 {name=l18 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 810 0 0 {name=l19 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 20 780 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {Misp, Misn: connect the inverter gates to the top plates only while AMP is high, so the sampled signal never meets their channel charge (about 50 fF a side and strongly nonlinear). L=0.3u: Vthn 0.43 V at 0.5 V of Vsb and slow_cold leaves 0.15 V of overdrive from VDD; at fast_hot (Vthn 0.16 V) an off switch leaks a few nA, and only while its top plate is driven low in sampling} 40 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 780 0 0 {name=Misn l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 750 0 0 {name=l21 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 540 780 0 1 {name=l22 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 580 810 0 0 {name=l23 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 580 780 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 780 0 0 {name=Meq l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 750 0 0 {name=l25 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 1100 780 0 1 {name=l26 sig_type=std_logic lab=CH}
C {devices/lab_pin.sym} 1140 810 0 0 {name=l27 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 1140 780 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {Meq, L as Misp: equalises the isolated gates while AMP is low, so the last residue leaves no differential memory} 1160 820 0 0 0.15 0.15 {}
T {RESERVOIR SWITCHES} 0 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=Mchp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 1300 0 1 {name=l30 sig_type=std_logic lab=CHB}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l31 sig_type=std_logic lab=RT}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {Mchp, Mchn: recharge the reservoir to VDD while AMP is low; L=0.13u, as their gates swing rail to rail with a full VDD of drive} 40 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1300 0 0 {name=Mchn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 1270 0 0 {name=l33 sig_type=std_logic lab=RB}
C {devices/lab_pin.sym} 540 1300 0 1 {name=l34 sig_type=std_logic lab=CH}
C {devices/lab_pin.sym} 580 1330 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1300 0 0 {name=Mampp l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 1270 0 0 {name=l37 sig_type=std_logic lab=RT}
C {devices/lab_pin.sym} 1100 1300 0 1 {name=l38 sig_type=std_logic lab=AB2}
C {devices/lab_pin.sym} 1140 1330 0 0 {name=l39 sig_type=std_logic lab=PS}
C {devices/lab_pin.sym} 1140 1300 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {Mampp, Mampn: reservoir onto the inverters while AMP is high; L=0.13u with at least 0.8 V of drive. Their drop at fast_hot, 90 mV 2 ns into ph4 and 40 mV at 10 ns, only trims the strong-inversion current at the start} 1160 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1300 0 0 {name=Mampn l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 1270 0 0 {name=l41 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 1660 1300 0 1 {name=l42 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 1700 1330 0 0 {name=l43 sig_type=std_logic lab=RB}
C {devices/lab_pin.sym} 1700 1300 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {BREAK BEFORE MAKE} 0 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1820 0 0 {name=Mi0p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1790 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 1820 0 1 {name=l46 sig_type=std_logic lab=AMP}
C {devices/lab_pin.sym} 20 1850 0 0 {name=l47 sig_type=std_logic lab=AMPB}
C {devices/lab_pin.sym} 20 1820 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {Mi0p, Mi0n: AMP inverter. All logic here is L=0.13u (Vthn 0.51 V, Vthp -0.56 V at slow_cold switch fully at 1.08 V), PMOS twice the NMOS} 40 1860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1820 0 0 {name=Mi0n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 1790 0 0 {name=l49 sig_type=std_logic lab=AMPB}
C {devices/lab_pin.sym} 540 1820 0 1 {name=l50 sig_type=std_logic lab=AMP}
C {devices/lab_pin.sym} 580 1850 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 1820 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1820 0 0 {name=Mr1a l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 1790 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1100 1820 0 1 {name=l54 sig_type=std_logic lab=AMP}
C {devices/lab_pin.sym} 1140 1850 0 0 {name=l55 sig_type=std_logic lab=R1}
C {devices/lab_pin.sym} 1140 1820 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {Mr1a to Mr1d, charge enable NOR(AMP, A2): the recharge waits until the supply switches are open; series PMOS at 2 um} 1160 1860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1820 0 0 {name=Mr1b l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 1790 0 0 {name=l57 sig_type=std_logic lab=R1}
C {devices/lab_pin.sym} 1660 1820 0 1 {name=l58 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 1700 1850 0 0 {name=l59 sig_type=std_logic lab=CHEN}
C {devices/lab_pin.sym} 1700 1820 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2080 0 0 {name=Mr1c l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2050 0 0 {name=l61 sig_type=std_logic lab=CHEN}
C {devices/lab_pin.sym} -20 2080 0 1 {name=l62 sig_type=std_logic lab=AMP}
C {devices/lab_pin.sym} 20 2110 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 2080 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 2080 0 0 {name=Mr1d l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 2050 0 0 {name=l65 sig_type=std_logic lab=CHEN}
C {devices/lab_pin.sym} 540 2080 0 1 {name=l66 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 580 2110 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 2080 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 2080 0 0 {name=Mi1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 2050 0 0 {name=l69 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1100 2080 0 1 {name=l70 sig_type=std_logic lab=CHEN}
C {devices/lab_pin.sym} 1140 2110 0 0 {name=l71 sig_type=std_logic lab=CHB}
C {devices/lab_pin.sym} 1140 2080 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {Mi1, Mi2: CHB and CH} 1160 2120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2080 0 0 {name=Mi1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 2050 0 0 {name=l73 sig_type=std_logic lab=CHB}
C {devices/lab_pin.sym} 1660 2080 0 1 {name=l74 sig_type=std_logic lab=CHEN}
C {devices/lab_pin.sym} 1700 2110 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 2080 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2340 0 0 {name=Mi2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2310 0 0 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 2340 0 1 {name=l78 sig_type=std_logic lab=CHB}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l79 sig_type=std_logic lab=CH}
C {devices/lab_pin.sym} 20 2340 0 0 {name=l80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 2340 0 0 {name=Mi2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 2310 0 0 {name=l81 sig_type=std_logic lab=CH}
C {devices/lab_pin.sym} 540 2340 0 1 {name=l82 sig_type=std_logic lab=CHB}
C {devices/lab_pin.sym} 580 2370 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 2340 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 2340 0 0 {name=Mr2a l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 2310 0 0 {name=l85 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1100 2340 0 1 {name=l86 sig_type=std_logic lab=AMPB}
C {devices/lab_pin.sym} 1140 2370 0 0 {name=l87 sig_type=std_logic lab=R2}
C {devices/lab_pin.sym} 1140 2340 0 0 {name=l88 sig_type=std_logic lab=VDD}
T {Mr2a to Mr2d, amplifier enable NOR(AMPB, CH): the inverters wait until the recharge switches are open} 1160 2380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 2340 0 0 {name=Mr2b l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 2310 0 0 {name=l89 sig_type=std_logic lab=R2}
C {devices/lab_pin.sym} 1660 2340 0 1 {name=l90 sig_type=std_logic lab=CH}
C {devices/lab_pin.sym} 1700 2370 0 0 {name=l91 sig_type=std_logic lab=AMPEN}
C {devices/lab_pin.sym} 1700 2340 0 0 {name=l92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=Mr2c l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2570 0 0 {name=l93 sig_type=std_logic lab=AMPEN}
C {devices/lab_pin.sym} -20 2600 0 1 {name=l94 sig_type=std_logic lab=AMPB}
C {devices/lab_pin.sym} 20 2630 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 2600 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 2600 0 0 {name=Mr2d l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 2570 0 0 {name=l97 sig_type=std_logic lab=AMPEN}
C {devices/lab_pin.sym} 540 2600 0 1 {name=l98 sig_type=std_logic lab=CH}
C {devices/lab_pin.sym} 580 2630 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 2600 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 2600 0 0 {name=Mi3p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 2570 0 0 {name=l101 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1100 2600 0 1 {name=l102 sig_type=std_logic lab=AMPEN}
C {devices/lab_pin.sym} 1140 2630 0 0 {name=l103 sig_type=std_logic lab=AB}
C {devices/lab_pin.sym} 1140 2600 0 0 {name=l104 sig_type=std_logic lab=VDD}
T {Mi3, Mi4: AB and A, which drive the isolation switches} 1160 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2600 0 0 {name=Mi3n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 2570 0 0 {name=l105 sig_type=std_logic lab=AB}
C {devices/lab_pin.sym} 1660 2600 0 1 {name=l106 sig_type=std_logic lab=AMPEN}
C {devices/lab_pin.sym} 1700 2630 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 2600 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2860 0 0 {name=Mi4p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2830 0 0 {name=l109 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 2860 0 1 {name=l110 sig_type=std_logic lab=AB}
C {devices/lab_pin.sym} 20 2890 0 0 {name=l111 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 2860 0 0 {name=l112 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 2860 0 0 {name=Mi4n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 2830 0 0 {name=l113 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 540 2860 0 1 {name=l114 sig_type=std_logic lab=AB}
C {devices/lab_pin.sym} 580 2890 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 2860 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 2860 0 0 {name=Mi5p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 2830 0 0 {name=l117 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1100 2860 0 1 {name=l118 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1140 2890 0 0 {name=l119 sig_type=std_logic lab=AB2}
C {devices/lab_pin.sym} 1140 2860 0 0 {name=l120 sig_type=std_logic lab=VDD}
T {Mi5, Mi6: AB2 and A2; the supply switches close two gate delays after the isolation switches} 1160 2900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2860 0 0 {name=Mi5n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 2830 0 0 {name=l121 sig_type=std_logic lab=AB2}
C {devices/lab_pin.sym} 1660 2860 0 1 {name=l122 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1700 2890 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 2860 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3120 0 0 {name=Mi6p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3090 0 0 {name=l125 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 3120 0 1 {name=l126 sig_type=std_logic lab=AB2}
C {devices/lab_pin.sym} 20 3150 0 0 {name=l127 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 20 3120 0 0 {name=l128 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 3120 0 0 {name=Mi6n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 3090 0 0 {name=l129 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 540 3120 0 1 {name=l130 sig_type=std_logic lab=AB2}
C {devices/lab_pin.sym} 580 3150 0 0 {name=l131 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 3120 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {RESERVOIR} 0 3380 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 3640 0 0 {name=CA[2:0] model=cap_cmim w=7.3u l=80.3u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 3610 0 0 {name=lp1t sig_type=std_logic lab=RT}
C {devices/lab_pin.sym} 0 3670 0 0 {name=lp1b sig_type=std_logic lab=RB}
T {Ca: 33 units of 7.3 x 7.3 um (81 fF each), drawn as three plates of eleven. The reservoir of code 0 is then 2.7 pF, small enough for G*beta1 at ff, 1.32 V, -40 C. Every plate is a whole number of units, one for each run of a net in the drawn array, because each cap_cmim adds a stiff 55 mohm node that slows every transient. The plates lose a little perimeter against separate units, which the per-corner trim takes up} 40 3680 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 560 3640 0 0 {name=CB0 model=cap_cmim w=7.3u l=14.6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 3610 0 0 {name=lp2t sig_type=std_logic lab=RT}
C {devices/lab_pin.sym} 560 3670 0 0 {name=lp2b sig_type=std_logic lab=BK0}
T {Cb bit 0: 2 units, the finest step. Near 33 units G rises as about the 0.45 power of the reservoir, so 2 units (6 %) move G by 2.5 %} 600 3680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 3640 0 0 {name=Mtn0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 3610 0 0 {name=l137 sig_type=std_logic lab=BK0}
C {devices/lab_pin.sym} 1100 3640 0 1 {name=l138 sig_type=std_logic lab=BANK0}
C {devices/lab_pin.sym} 1140 3670 0 0 {name=l139 sig_type=std_logic lab=RB}
C {devices/lab_pin.sym} 1140 3640 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {Mtn0 to Mtn5 put a bit in the reservoir. W is about 1.8 um a pF at L=0.13u (1 um at least), so every bit sees near 1 ns in series with its capacitor} 1160 3680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 3640 0 0 {name=Mtp0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 3610 0 0 {name=l141 sig_type=std_logic lab=RT}
C {devices/lab_pin.sym} 1660 3640 0 1 {name=l142 sig_type=std_logic lab=BANK0}
C {devices/lab_pin.sym} 1700 3670 0 0 {name=l143 sig_type=std_logic lab=BK0}
C {devices/lab_pin.sym} 1700 3640 0 0 {name=l144 sig_type=std_logic lab=VDD}
T {Mtp0 to Mtp5, minimum size: an unused bit has both plates on RT, holds no charge and loads RT only with its bottom-plate parasitic} 1720 3680 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 3900 0 0 {name=CB1 model=cap_cmim w=7.3u l=29.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 3870 0 0 {name=lp3t sig_type=std_logic lab=RT}
C {devices/lab_pin.sym} 0 3930 0 0 {name=lp3b sig_type=std_logic lab=BK1}
T {Cb bit 1: 4 units, with bit 0 the 2-unit steps of codes 1 to 3} 40 3940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 3900 0 0 {name=Mtn1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 3870 0 0 {name=l147 sig_type=std_logic lab=BK1}
C {devices/lab_pin.sym} 540 3900 0 1 {name=l148 sig_type=std_logic lab=BANK1}
C {devices/lab_pin.sym} 580 3930 0 0 {name=l149 sig_type=std_logic lab=RB}
C {devices/lab_pin.sym} 580 3900 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 3900 0 0 {name=Mtp1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 3870 0 0 {name=l151 sig_type=std_logic lab=RT}
C {devices/lab_pin.sym} 1100 3900 0 1 {name=l152 sig_type=std_logic lab=BANK1}
C {devices/lab_pin.sym} 1140 3930 0 0 {name=l153 sig_type=std_logic lab=BK1}
C {devices/lab_pin.sym} 1140 3900 0 0 {name=l154 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1680 3900 0 0 {name=CB2A model=cap_cmim w=7.3u l=29.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1680 3870 0 0 {name=lp4t sig_type=std_logic lab=RT}
C {devices/lab_pin.sym} 1680 3930 0 0 {name=lp4b sig_type=std_logic lab=BK2}
C {sg13g2_pr/cap_cmim.sym} 1880 3900 0 0 {name=CB2B model=cap_cmim w=7.3u l=36.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1880 3870 0 0 {name=lp5t sig_type=std_logic lab=RT}
C {devices/lab_pin.sym} 1880 3930 0 0 {name=lp5b sig_type=std_logic lab=BK2}
T {Cb bit 2: 9 units, with bits 0 and 1 the 2-unit steps of codes 4 to 6} 1720 3940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4160 0 0 {name=Mtn2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 4130 0 0 {name=l157 sig_type=std_logic lab=BK2}
C {devices/lab_pin.sym} -20 4160 0 1 {name=l158 sig_type=std_logic lab=BANK2}
C {devices/lab_pin.sym} 20 4190 0 0 {name=l159 sig_type=std_logic lab=RB}
C {devices/lab_pin.sym} 20 4160 0 0 {name=l160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 4160 0 0 {name=Mtp2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 4130 0 0 {name=l161 sig_type=std_logic lab=RT}
C {devices/lab_pin.sym} 540 4160 0 1 {name=l162 sig_type=std_logic lab=BANK2}
C {devices/lab_pin.sym} 580 4190 0 0 {name=l163 sig_type=std_logic lab=BK2}
C {devices/lab_pin.sym} 580 4160 0 0 {name=l164 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1120 4160 0 0 {name=CB3A model=cap_cmim w=7.3u l=58.4u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 4130 0 0 {name=lp6t sig_type=std_logic lab=RT}
C {devices/lab_pin.sym} 1120 4190 0 0 {name=lp6b sig_type=std_logic lab=BK3}
C {sg13g2_pr/cap_cmim.sym} 1320 4160 0 0 {name=CB3B model=cap_cmim w=7.3u l=51.1u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1320 4130 0 0 {name=lp7t sig_type=std_logic lab=RT}
C {devices/lab_pin.sym} 1320 4190 0 0 {name=lp7b sig_type=std_logic lab=BK3}
T {Cb bit 3: 15 units, alone at code 7 and with the smaller bits at codes 8 and 9} 1160 4200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 4160 0 0 {name=Mtn3 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 4130 0 0 {name=l167 sig_type=std_logic lab=BK3}
C {devices/lab_pin.sym} 1660 4160 0 1 {name=l168 sig_type=std_logic lab=BANK3}
C {devices/lab_pin.sym} 1700 4190 0 0 {name=l169 sig_type=std_logic lab=RB}
C {devices/lab_pin.sym} 1700 4160 0 0 {name=l170 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4420 0 0 {name=Mtp3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 4390 0 0 {name=l171 sig_type=std_logic lab=RT}
C {devices/lab_pin.sym} -20 4420 0 1 {name=l172 sig_type=std_logic lab=BANK3}
C {devices/lab_pin.sym} 20 4450 0 0 {name=l173 sig_type=std_logic lab=BK3}
C {devices/lab_pin.sym} 20 4420 0 0 {name=l174 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 560 4420 0 0 {name=CB4A model=cap_cmim w=7.3u l=43.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 4390 0 0 {name=lp8t sig_type=std_logic lab=RT}
C {devices/lab_pin.sym} 560 4450 0 0 {name=lp8b sig_type=std_logic lab=BK4}
C {sg13g2_pr/cap_cmim.sym} 760 4420 0 0 {name=CB4B[1:0] model=cap_cmim w=7.3u l=80.3u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 760 4390 0 0 {name=lp9t sig_type=std_logic lab=RT}
C {devices/lab_pin.sym} 760 4450 0 0 {name=lp9b sig_type=std_logic lab=BK4}
C {sg13g2_pr/cap_cmim.sym} 960 4420 0 0 {name=CB4C model=cap_cmim w=7.3u l=21.9u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 4390 0 0 {name=lp10t sig_type=std_logic lab=RT}
C {devices/lab_pin.sym} 960 4450 0 0 {name=lp10b sig_type=std_logic lab=BK4}
T {Cb bit 4: 31 units, for codes 10, 11 and 14} 600 4460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 4420 0 0 {name=Mtn4 l=0.13u w=4.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 4390 0 0 {name=l177 sig_type=std_logic lab=BK4}
C {devices/lab_pin.sym} 1100 4420 0 1 {name=l178 sig_type=std_logic lab=BANK4}
C {devices/lab_pin.sym} 1140 4450 0 0 {name=l179 sig_type=std_logic lab=RB}
C {devices/lab_pin.sym} 1140 4420 0 0 {name=l180 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 4420 0 0 {name=Mtp4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 4390 0 0 {name=l181 sig_type=std_logic lab=RT}
C {devices/lab_pin.sym} 1660 4420 0 1 {name=l182 sig_type=std_logic lab=BANK4}
C {devices/lab_pin.sym} 1700 4450 0 0 {name=l183 sig_type=std_logic lab=BK4}
C {devices/lab_pin.sym} 1700 4420 0 0 {name=l184 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 0 4680 0 0 {name=CB5A[3:0] model=cap_cmim w=7.3u l=80.3u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 4650 0 0 {name=lp11t sig_type=std_logic lab=RT}
C {devices/lab_pin.sym} 0 4710 0 0 {name=lp11b sig_type=std_logic lab=BK5}
C {sg13g2_pr/cap_cmim.sym} 200 4680 0 0 {name=CB5B model=cap_cmim w=7.3u l=36.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 4650 0 0 {name=lp12t sig_type=std_logic lab=RT}
C {devices/lab_pin.sym} 200 4710 0 0 {name=lp12b sig_type=std_logic lab=BK5}
T {Cb bit 5: 49 units, alone at code 12 and in codes 13 to 15. With every bit in, the reservoir is 143 units (11.6 pF), enough for G*beta2*gamma at ss, 1.08 V, 105 C} 40 4720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 4680 0 0 {name=Mtn5 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 4650 0 0 {name=l187 sig_type=std_logic lab=BK5}
C {devices/lab_pin.sym} 540 4680 0 1 {name=l188 sig_type=std_logic lab=BANK5}
C {devices/lab_pin.sym} 580 4710 0 0 {name=l189 sig_type=std_logic lab=RB}
C {devices/lab_pin.sym} 580 4680 0 0 {name=l190 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 4680 0 0 {name=Mtp5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 4650 0 0 {name=l191 sig_type=std_logic lab=RT}
C {devices/lab_pin.sym} 1100 4680 0 1 {name=l192 sig_type=std_logic lab=BANK5}
C {devices/lab_pin.sym} 1140 4710 0 0 {name=l193 sig_type=std_logic lab=BK5}
C {devices/lab_pin.sym} 1140 4680 0 0 {name=l194 sig_type=std_logic lab=VDD}
