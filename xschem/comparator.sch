v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {PORTS} 0 -560 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -500 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -460 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 -420 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} 0 -380 0 0 {name=p4 lab=INN}
C {devices/ipin.sym} 0 -340 0 0 {name=p5 lab=CLK}
C {devices/opin.sym} 0 -300 0 0 {name=p6 lab=OUTP}
C {devices/opin.sym} 0 -260 0 0 {name=p7 lab=OUTN}
T {STRONGARM LATCH} 200 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=M1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 270 0 1 {name=l8 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 480 300 0 0 {name=l9 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 520 330 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 300 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {tail switch, L=0.13u: gate at VDD, Vthn 0.505 V at slow_cold leaves 0.58 V of overdrive} 570 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 160 0 0 {name=M2
l=0.5u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 130 0 1 {name=l12 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 280 160 0 0 {name=l13 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 320 190 0 1 {name=l14 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 320 160 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {input pair, L=0.5u: Vthn 0.33 V at slow_cold against the 0.5 V common mode; W for gm/Id (noise)} 370 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 160 0 0 {name=M3
l=0.5u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 130 0 1 {name=l16 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 680 160 0 0 {name=l17 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 720 190 0 1 {name=l18 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 720 160 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {matches M2} 770 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M4
l=0.3u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l20 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 280 0 0 0 {name=l21 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 320 30 0 1 {name=l22 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 320 0 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {latch, L=0.3u: Vthn 0.37 V plus |Vthp| 0.49 V at slow_cold is 0.86 V, 0.22 V under 1.08 V} 370 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=M5
l=0.3u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l24 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 680 0 0 0 {name=l25 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 720 30 0 1 {name=l26 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 720 0 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {matches M4} 770 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -160 0 0 {name=M6
l=0.3u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -190 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 -160 0 0 {name=l29 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l30 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 320 -160 0 1 {name=l31 sig_type=std_logic lab=VDD}
T {latch, L=0.3u for the same headroom} 370 -180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -160 0 0 {name=M7
l=0.3u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -190 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 -160 0 0 {name=l33 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l34 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 720 -160 0 1 {name=l35 sig_type=std_logic lab=VDD}
T {matches M6} 770 -180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -320 0 0 {name=M8
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -350 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 -320 0 0 {name=l37 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 120 -290 0 1 {name=l38 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 120 -320 0 1 {name=l39 sig_type=std_logic lab=VDD}
T {reset, L=0.13u: gate swings rail to rail} 170 -340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=M9
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l41 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 120 -170 0 1 {name=l42 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 120 -200 0 1 {name=l43 sig_type=std_logic lab=VDD}
T {reset, as M8} 170 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -320 0 0 {name=M10
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -350 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 -320 0 0 {name=l45 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 920 -290 0 1 {name=l46 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 920 -320 0 1 {name=l47 sig_type=std_logic lab=VDD}
T {reset, as M8} 970 -340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=M11
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -230 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l49 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 920 -170 0 1 {name=l50 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l51 sig_type=std_logic lab=VDD}
T {reset, as M8} 970 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 160 420 0 0 {name=C1
model=cap_cmim
w=2u
l=2u
m=2
spiceprefix=X}
C {devices/lab_pin.sym} 160 390 0 1 {name=l52 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 160 450 0 1 {name=l53 sig_type=std_logic lab=VSS}
T {integration load, 12.6 fF: holds the noise to 0.43 mV rms at fast_hot (estimate)} 200 410 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 860 420 0 0 {name=C2
model=cap_cmim
w=2u
l=2u
m=2
spiceprefix=X}
C {devices/lab_pin.sym} 860 390 0 1 {name=l54 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 860 450 0 1 {name=l55 sig_type=std_logic lab=VSS}
T {matches C1} 900 410 0 0 0.15 0.15 {}
T {KICKBACK NEUTRALIZER} 200 560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 680 0 0 {name=M24
l=0.5u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 650 0 1 {name=l105 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 280 680 0 0 {name=l106 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 320 710 0 1 {name=l107 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 320 680 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {gate-channel charge on INP, released as CLK rises, cancels the tail's pull on the top plates} 370 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 680 0 0 {name=M25
l=0.5u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 650 0 1 {name=l109 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 680 680 0 0 {name=l110 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 720 710 0 1 {name=l111 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 720 680 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {matches M24} 770 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 820 0 0 {name=M26
l=0.5u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 790 0 1 {name=l113 sig_type=std_logic lab=clkd}
C {devices/lab_pin.sym} 280 820 0 0 {name=l114 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 320 850 0 1 {name=l115 sig_type=std_logic lab=clkd}
C {devices/lab_pin.sym} 320 820 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {half on a clock delayed by two inverters, so the release straddles the tail's fall} 370 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 820 0 0 {name=M27
l=0.5u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 790 0 1 {name=l117 sig_type=std_logic lab=clkd}
C {devices/lab_pin.sym} 680 820 0 0 {name=l118 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 720 850 0 1 {name=l119 sig_type=std_logic lab=clkd}
C {devices/lab_pin.sym} 720 820 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {matches M26} 770 800 0 0 0.15 0.15 {}
T {small inverters: their delay alone sets how far the second dummy pair lags CMPCLK} 1100 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 640 0 0 {name=M28
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 610 0 1 {name=l121 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 640 0 0 {name=l122 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1120 670 0 1 {name=l123 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1120 640 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 740 0 0 {name=M29
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 710 0 1 {name=l125 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1080 740 0 0 {name=l126 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1120 770 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 740 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 640 0 0 {name=M30
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 610 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 640 0 0 {name=l130 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1320 670 0 1 {name=l131 sig_type=std_logic lab=clkd}
C {devices/lab_pin.sym} 1320 640 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 740 0 0 {name=M31
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 710 0 1 {name=l133 sig_type=std_logic lab=clkd}
C {devices/lab_pin.sym} 1280 740 0 0 {name=l134 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1320 770 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 740 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {SR LATCH} 1300 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -300 0 0 {name=M12
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -330 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l57 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 1320 -270 0 1 {name=l58 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1320 -300 0 1 {name=l59 sig_type=std_logic lab=VDD}
T {buffers give both latch outputs the same load whatever the SR state} 1370 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -200 0 0 {name=M13
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -230 0 1 {name=l60 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l61 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 1320 -170 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 -200 0 1 {name=l63 sig_type=std_logic lab=VSS}
T {small: its gate loads the latch} 1370 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -40 0 0 {name=M14
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -70 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 -40 0 0 {name=l65 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 1320 -10 0 1 {name=l66 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1320 -40 0 1 {name=l67 sig_type=std_logic lab=VDD}
T {matches M12} 1370 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 60 0 0 {name=M15
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l68 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1280 60 0 0 {name=l69 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 1320 90 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 60 0 1 {name=l71 sig_type=std_logic lab=VSS}
T {matches M13} 1370 40 0 0 0.15 0.15 {}
T {gates L=0.13u: driven rail to rail, Vthn 0.505 V and |Vthp| 0.563 V at slow_cold leave 0.5 V} 1300 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -320 0 0 {name=M16
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -350 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 -320 0 0 {name=l73 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1820 -290 0 1 {name=l74 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1820 -320 0 1 {name=l75 sig_type=std_logic lab=VDD}
T {series pull-up of OUTP, wide for the rising edge} 1870 -340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -220 0 0 {name=M17
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -250 0 1 {name=l76 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1780 -220 0 0 {name=l77 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1820 -190 0 1 {name=l78 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1820 -220 0 1 {name=l79 sig_type=std_logic lab=VDD}
T {as M16} 1870 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -120 0 0 {name=M18
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -150 0 1 {name=l80 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1780 -120 0 0 {name=l81 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1820 -90 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 -120 0 1 {name=l83 sig_type=std_logic lab=VSS}
T {pull-down, single device} 1870 -140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -20 0 0 {name=M19
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -50 0 1 {name=l84 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1780 -20 0 0 {name=l85 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1820 10 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 -20 0 1 {name=l87 sig_type=std_logic lab=VSS}
T {as M18} 1870 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 120 0 0 {name=M20
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 90 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 120 0 0 {name=l89 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1820 150 0 1 {name=l90 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1820 120 0 1 {name=l91 sig_type=std_logic lab=VDD}
T {matches M16} 1870 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 220 0 0 {name=M21
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 190 0 1 {name=l92 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1780 220 0 0 {name=l93 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1820 250 0 1 {name=l94 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1820 220 0 1 {name=l95 sig_type=std_logic lab=VDD}
T {matches M17} 1870 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 320 0 0 {name=M22
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 290 0 1 {name=l96 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1780 320 0 0 {name=l97 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1820 350 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 320 0 1 {name=l99 sig_type=std_logic lab=VSS}
T {matches M18} 1870 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 420 0 0 {name=M23
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 390 0 1 {name=l100 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1780 420 0 0 {name=l101 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1820 450 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 420 0 1 {name=l103 sig_type=std_logic lab=VSS}
T {matches M19} 1870 400 0 0 0.15 0.15 {}
