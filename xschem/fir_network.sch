v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -560 0 0 {name=p3 lab=VCM}
C {devices/ipin.sym} -400 -540 0 0 {name=p4 lab=TOPP}
C {devices/ipin.sym} -400 -520 0 0 {name=p5 lab=TOPN}
C {devices/ipin.sym} -400 -500 0 0 {name=p6 lab=PH1}
C {devices/ipin.sym} -400 -480 0 0 {name=p7 lab=PH2}
C {devices/ipin.sym} -400 -460 0 0 {name=p8 lab=PH3}
C {devices/ipin.sym} -400 -440 0 0 {name=p9 lab=PH4}
C {devices/ipin.sym} -400 -420 0 0 {name=p10 lab=PH5}
C {devices/iopin.sym} -400 -400 0 0 {name=p11 lab=FIDAP}
C {devices/iopin.sym} -400 -380 0 0 {name=p12 lab=FIDAN}
T {FIR CAPACITORS, CDAC UNIT (2 X 2 UM, 6.32 FF)} 0 0 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 260 0 0 {name=C1P[57:0] model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 230 0 0 {name=l1 sig_type=std_logic lab=R1P}
C {devices/lab_pin.sym} 0 290 0 0 {name=l2 sig_type=std_logic lab=VSS}
T {Cres1, 58 units a side; every unit is its own instance so the ratio to the CDAC holds with perimeter and mismatch. The drawn array adds 107 to 132 fF of wiring to every Cres1, Cres2 and Cd node, so 58 and 62 units stand for the 87 and 89 of the plan} 40 300 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 560 260 0 0 {name=C1N[57:0] model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 230 0 0 {name=l3 sig_type=std_logic lab=R1N}
C {devices/lab_pin.sym} 560 290 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1120 260 0 0 {name=CDP[61:0] model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 230 0 0 {name=l5 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 1120 290 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {Cd, 62 units a side} 1160 300 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1680 260 0 0 {name=CDN[61:0] model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1680 230 0 0 {name=l7 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 1680 290 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 520 0 0 {name=C2P[61:0] model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 490 0 0 {name=l9 sig_type=std_logic lab=R2P}
C {devices/lab_pin.sym} 0 550 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {Cres2, 62 units a side} 40 560 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 560 520 0 0 {name=C2N[61:0] model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 490 0 0 {name=l11 sig_type=std_logic lab=R2N}
C {devices/lab_pin.sym} 560 550 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {PH5 ONTO THE TOP PLATES} 0 780 0 0 0.15 0.15 {}
T {M5 1/0.13 with a bootstrapped gate: about 1 kohm at slow_cold, 0.5 ns with the 0.47 pF in series, so ph5 settles in its 10 ns. ph5 opens with the signal on the top plates, and its body-effect charge injection is odd in the signal: 4 um gave -85 dBc of HD3 at typ, 1 um gives -95} 0 820 0 0 0.15 0.15 {}
T {M5d: copy of M5 held off from the other side's capacitor; its leakage and junction cancel M5's differentially} 0 850 0 0 0.15 0.15 {}
C {bootstrap_switch.sym} 0 1040 0 0 {name=xb5r1p}
C {devices/lab_pin.sym} -80 1050 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -80 1070 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -80 1090 0 1 {name=l103 sig_type=std_logic lab=R1P}
C {devices/lab_pin.sym} -80 1110 0 1 {name=l104 sig_type=std_logic lab=PH5}
C {devices/lab_pin.sym} 80 1050 0 0 {name=l105 sig_type=std_logic lab=G5R1P}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1040 0 0 {name=M5r1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1010 0 0 {name=l106 sig_type=std_logic lab=R1P}
C {devices/lab_pin.sym} 380 1040 0 0 {name=l107 sig_type=std_logic lab=G5R1P}
C {devices/lab_pin.sym} 420 1070 0 0 {name=l108 sig_type=std_logic lab=TOPP}
C {devices/lab_pin.sym} 420 1040 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1240 0 0 {name=M5dr1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1210 0 0 {name=l110 sig_type=std_logic lab=R1N}
C {devices/lab_pin.sym} 380 1240 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 1270 0 0 {name=l112 sig_type=std_logic lab=TOPP}
C {devices/lab_pin.sym} 420 1240 0 0 {name=l113 sig_type=std_logic lab=VSS}
T {Cres1 straight; the dummy sees the other side's Cres1} 100 1160 0 0 0.15 0.15 {}
C {bootstrap_switch.sym} 0 1560 0 0 {name=xb5r1n}
C {devices/lab_pin.sym} -80 1570 0 1 {name=l114 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -80 1590 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -80 1610 0 1 {name=l116 sig_type=std_logic lab=R1N}
C {devices/lab_pin.sym} -80 1630 0 1 {name=l117 sig_type=std_logic lab=PH5}
C {devices/lab_pin.sym} 80 1570 0 0 {name=l118 sig_type=std_logic lab=G5R1N}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1560 0 0 {name=M5r1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1530 0 0 {name=l119 sig_type=std_logic lab=R1N}
C {devices/lab_pin.sym} 380 1560 0 0 {name=l120 sig_type=std_logic lab=G5R1N}
C {devices/lab_pin.sym} 420 1590 0 0 {name=l121 sig_type=std_logic lab=TOPN}
C {devices/lab_pin.sym} 420 1560 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1760 0 0 {name=M5dr1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1730 0 0 {name=l123 sig_type=std_logic lab=R1P}
C {devices/lab_pin.sym} 380 1760 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 1790 0 0 {name=l125 sig_type=std_logic lab=TOPN}
C {devices/lab_pin.sym} 420 1760 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {bootstrap_switch.sym} 0 2080 0 0 {name=xb5dp}
C {devices/lab_pin.sym} -80 2090 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -80 2110 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -80 2130 0 1 {name=l129 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} -80 2150 0 1 {name=l130 sig_type=std_logic lab=PH5}
C {devices/lab_pin.sym} 80 2090 0 0 {name=l131 sig_type=std_logic lab=G5DP}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2080 0 0 {name=M5dp l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2050 0 0 {name=l132 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 380 2080 0 0 {name=l133 sig_type=std_logic lab=G5DP}
C {devices/lab_pin.sym} 420 2110 0 0 {name=l134 sig_type=std_logic lab=TOPN}
C {devices/lab_pin.sym} 420 2080 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2280 0 0 {name=M5ddp l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2250 0 0 {name=l136 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 380 2280 0 0 {name=l137 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 2310 0 0 {name=l138 sig_type=std_logic lab=TOPN}
C {devices/lab_pin.sym} 420 2280 0 0 {name=l139 sig_type=std_logic lab=VSS}
T {Cd crossed, which gives the negative second tap} 100 2200 0 0 0.15 0.15 {}
C {bootstrap_switch.sym} 0 2600 0 0 {name=xb5dn}
C {devices/lab_pin.sym} -80 2610 0 1 {name=l140 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -80 2630 0 1 {name=l141 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -80 2650 0 1 {name=l142 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} -80 2670 0 1 {name=l143 sig_type=std_logic lab=PH5}
C {devices/lab_pin.sym} 80 2610 0 0 {name=l144 sig_type=std_logic lab=G5DN}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2600 0 0 {name=M5dn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2570 0 0 {name=l145 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 380 2600 0 0 {name=l146 sig_type=std_logic lab=G5DN}
C {devices/lab_pin.sym} 420 2630 0 0 {name=l147 sig_type=std_logic lab=TOPP}
C {devices/lab_pin.sym} 420 2600 0 0 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2800 0 0 {name=M5ddn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2770 0 0 {name=l149 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 380 2800 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 2830 0 0 {name=l151 sig_type=std_logic lab=TOPP}
C {devices/lab_pin.sym} 420 2800 0 0 {name=l152 sig_type=std_logic lab=VSS}
T {GATE LINES, ONE BOOSTER A PHASE} 0 3120 0 0 0.15 0.15 {}
C {gate_booster.sym} 0 3380 0 0 {name=xg1}
C {devices/lab_pin.sym} -80 3390 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -80 3410 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -80 3430 0 1 {name=l39 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} -80 3450 0 1 {name=l40 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 80 3390 0 0 {name=l41 sig_type=std_logic lab=G1}
T {G1 at about VCM + VDD during ph1} 100 3480 0 0 0.15 0.15 {}
C {gate_booster.sym} 0 3900 0 0 {name=xg2}
C {devices/lab_pin.sym} -80 3910 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -80 3930 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -80 3950 0 1 {name=l44 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} -80 3970 0 1 {name=l45 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 80 3910 0 0 {name=l46 sig_type=std_logic lab=G2}
T {G2 at about VCM + VDD during ph2} 100 4000 0 0 0.15 0.15 {}
C {gate_booster.sym} 0 4420 0 0 {name=xg3}
C {devices/lab_pin.sym} -80 4430 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -80 4450 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -80 4470 0 1 {name=l49 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} -80 4490 0 1 {name=l50 sig_type=std_logic lab=PH3}
C {devices/lab_pin.sym} 80 4430 0 0 {name=l51 sig_type=std_logic lab=G3}
T {G3 at about VCM + VDD during ph3} 100 4520 0 0 0.15 0.15 {}
C {gate_booster.sym} 0 4940 0 0 {name=xg4}
C {devices/lab_pin.sym} -80 4950 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -80 4970 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -80 4990 0 1 {name=l54 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} -80 5010 0 1 {name=l55 sig_type=std_logic lab=PH4}
C {devices/lab_pin.sym} 80 4950 0 0 {name=l56 sig_type=std_logic lab=G4}
T {G4 at about VCM + VDD during ph4} 100 5040 0 0 0.15 0.15 {}
T {PH1 TO PH4 SWITCHES} 0 5460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5720 0 0 {name=M1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 5690 0 0 {name=l57 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} -20 5720 0 1 {name=l58 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 20 5750 0 0 {name=l59 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 20 5720 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {ph1: Cd to VCM. NMOS 1/0.13 on a boosted gate: at slow_cold Vgs is about 0.9 V against Vthn 0.55 V (Vsb 0.5 V), about 1.5 kohm. Cres1 resets with a 0.9 ns time constant at slow_cold, over 30 of them in ph3. Minimum length keeps small the junctions that load beta and gamma} 40 5760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 5720 0 0 {name=M1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 5690 0 0 {name=l61 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 540 5720 0 1 {name=l62 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 580 5750 0 0 {name=l63 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 580 5720 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 5720 0 0 {name=M2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 5690 0 0 {name=l65 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 1100 5720 0 1 {name=l66 sig_type=std_logic lab=G2}
C {devices/lab_pin.sym} 1140 5750 0 0 {name=l67 sig_type=std_logic lab=R2P}
C {devices/lab_pin.sym} 1140 5720 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {ph2: Cd shares with Cres2} 1160 5760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 5720 0 0 {name=M2n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 5690 0 0 {name=l69 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 1660 5720 0 1 {name=l70 sig_type=std_logic lab=G2}
C {devices/lab_pin.sym} 1700 5750 0 0 {name=l71 sig_type=std_logic lab=R2N}
C {devices/lab_pin.sym} 1700 5720 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5980 0 0 {name=M3r1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 5950 0 0 {name=l73 sig_type=std_logic lab=R1P}
C {devices/lab_pin.sym} -20 5980 0 1 {name=l74 sig_type=std_logic lab=G3}
C {devices/lab_pin.sym} 20 6010 0 0 {name=l75 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 20 5980 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {ph3: Cres1, Cres2 and the FIDA outputs to VCM} 40 6020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 5980 0 0 {name=M3r1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 5950 0 0 {name=l77 sig_type=std_logic lab=R1N}
C {devices/lab_pin.sym} 540 5980 0 1 {name=l78 sig_type=std_logic lab=G3}
C {devices/lab_pin.sym} 580 6010 0 0 {name=l79 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 580 5980 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 5980 0 0 {name=M3r2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 5950 0 0 {name=l81 sig_type=std_logic lab=R2P}
C {devices/lab_pin.sym} 1100 5980 0 1 {name=l82 sig_type=std_logic lab=G3}
C {devices/lab_pin.sym} 1140 6010 0 0 {name=l83 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1140 5980 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 5980 0 0 {name=M3r2n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 5950 0 0 {name=l85 sig_type=std_logic lab=R2N}
C {devices/lab_pin.sym} 1660 5980 0 1 {name=l86 sig_type=std_logic lab=G3}
C {devices/lab_pin.sym} 1700 6010 0 0 {name=l87 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1700 5980 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 6240 0 0 {name=M3fp l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 6210 0 0 {name=l89 sig_type=std_logic lab=FIDAP}
C {devices/lab_pin.sym} -20 6240 0 1 {name=l90 sig_type=std_logic lab=G3}
C {devices/lab_pin.sym} 20 6270 0 0 {name=l91 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 20 6240 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 6240 0 0 {name=M3fn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 6210 0 0 {name=l93 sig_type=std_logic lab=FIDAN}
C {devices/lab_pin.sym} 540 6240 0 1 {name=l94 sig_type=std_logic lab=G3}
C {devices/lab_pin.sym} 580 6270 0 0 {name=l95 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 580 6240 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 6240 0 0 {name=M4r1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 6210 0 0 {name=l97 sig_type=std_logic lab=FIDAP}
C {devices/lab_pin.sym} 1100 6240 0 1 {name=l98 sig_type=std_logic lab=G4}
C {devices/lab_pin.sym} 1140 6270 0 0 {name=l99 sig_type=std_logic lab=R1P}
C {devices/lab_pin.sym} 1140 6240 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {ph4: FIDA outputs onto Cres1 and Cres2} 1160 6280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 6240 0 0 {name=M4r2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 6210 0 0 {name=l101 sig_type=std_logic lab=FIDAP}
C {devices/lab_pin.sym} 1660 6240 0 1 {name=l102 sig_type=std_logic lab=G4}
C {devices/lab_pin.sym} 1700 6270 0 0 {name=l103 sig_type=std_logic lab=R2P}
C {devices/lab_pin.sym} 1700 6240 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 6500 0 0 {name=M4r1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 6470 0 0 {name=l105 sig_type=std_logic lab=FIDAN}
C {devices/lab_pin.sym} -20 6500 0 1 {name=l106 sig_type=std_logic lab=G4}
C {devices/lab_pin.sym} 20 6530 0 0 {name=l107 sig_type=std_logic lab=R1N}
C {devices/lab_pin.sym} 20 6500 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 6500 0 0 {name=M4r2n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 6470 0 0 {name=l109 sig_type=std_logic lab=FIDAN}
C {devices/lab_pin.sym} 540 6500 0 1 {name=l110 sig_type=std_logic lab=G4}
C {devices/lab_pin.sym} 580 6530 0 0 {name=l111 sig_type=std_logic lab=R2N}
C {devices/lab_pin.sym} 580 6500 0 0 {name=l112 sig_type=std_logic lab=VSS}
