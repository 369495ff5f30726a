v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {PORTS} 0 -760 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -700 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -660 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} 0 -620 0 0 {name=p3 lab=VREF}
C {devices/ipin.sym} 0 -580 0 0 {name=p4 lab=DN10}
C {devices/ipin.sym} 0 -540 0 0 {name=p5 lab=DN9}
C {devices/ipin.sym} 0 -500 0 0 {name=p6 lab=DN8}
C {devices/ipin.sym} 0 -460 0 0 {name=p7 lab=DN7}
C {devices/ipin.sym} 0 -420 0 0 {name=p8 lab=DN6}
C {devices/ipin.sym} 0 -380 0 0 {name=p9 lab=DN5}
C {devices/ipin.sym} 0 -340 0 0 {name=p10 lab=DN4}
C {devices/ipin.sym} 0 -300 0 0 {name=p11 lab=DN3}
C {devices/ipin.sym} 0 -260 0 0 {name=p12 lab=DN2}
C {devices/ipin.sym} 0 -220 0 0 {name=p13 lab=DN1}
C {devices/ipin.sym} 0 -180 0 0 {name=p14 lab=DN0}
C {devices/ipin.sym} 0 -140 0 0 {name=p15 lab=UP10}
C {devices/ipin.sym} 0 -100 0 0 {name=p16 lab=UP9}
C {devices/ipin.sym} 0 -60 0 0 {name=p17 lab=UP8}
C {devices/ipin.sym} 0 -20 0 0 {name=p18 lab=UP7}
C {devices/ipin.sym} 0 20 0 0 {name=p19 lab=UP6}
C {devices/ipin.sym} 0 60 0 0 {name=p20 lab=UP5}
C {devices/ipin.sym} 0 100 0 0 {name=p21 lab=UP4}
C {devices/ipin.sym} 0 140 0 0 {name=p22 lab=UP3}
C {devices/ipin.sym} 0 180 0 0 {name=p23 lab=UP2}
C {devices/ipin.sym} 0 220 0 0 {name=p24 lab=UP1}
C {devices/iopin.sym} 0 260 0 0 {name=p25 lab=TOP}
T {BITS 10 TO 1: HALF A ON VREF AND HALF B ON VSS WHILE SAMPLING} 300 -760 0 0 0.3 0.3 {}
T {bit 10, 128 Cu a half} 300 -660 0 0 0.2 0.2 {}
T {drivers 0.03 um PMOS and 0.015 um NMOS a unit, at least 0.3/0.15 um} 300 -630 0 0 0.15 0.15 {}
T {4.1 ns to 0.1 LSB at slow_cold, both sides moving} 300 -610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -560 0 0 {name=MPA10
l=0.13u
w=3.84u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -590 0 1 {name=l26 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 280 -560 0 0 {name=l27 sig_type=std_logic lab=DN10}
C {devices/lab_pin.sym} 320 -530 0 1 {name=l28 sig_type=std_logic lab=ba10}
C {devices/lab_pin.sym} 320 -560 0 1 {name=l29 sig_type=std_logic lab=VREF}
T {to VREF, L=0.13u: Vthp 0.563 V at slow_cold leaves 0.44 V under VREF; well on VREF} 370 -580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -460 0 0 {name=MNA10
l=0.13u
w=1.92u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -490 0 1 {name=l30 sig_type=std_logic lab=ba10}
C {devices/lab_pin.sym} 280 -460 0 0 {name=l31 sig_type=std_logic lab=DN10}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -460 0 1 {name=l33 sig_type=std_logic lab=VSS}
T {to VSS, L=0.13u: gate at VDD, Vthn 0.505 V at slow_cold leaves 0.58 V} 370 -480 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 500 -560 0 0 {name=CA10
model=cap_cmim
w=2u
l=2u
m=128
spiceprefix=X}
C {devices/lab_pin.sym} 500 -590 0 1 {name=l34 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 500 -530 0 1 {name=l35 sig_type=std_logic lab=ba10}
T {128 Cu of 6.32 fF} 540 -570 0 0 0.15 0.15 {}
C {devices/capa.sym} 700 -560 0 0 {name=CWA10 m=1 value=20.2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 700 -590 0 1 {name=l36 sig_type=std_logic lab=ba10}
C {devices/lab_pin.sym} 700 -530 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -260 0 0 {name=MPI10
l=0.13u
w=0.96u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -290 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 -260 0 0 {name=l39 sig_type=std_logic lab=UP10}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l40 sig_type=std_logic lab=upb10}
C {devices/lab_pin.sym} 320 -260 0 1 {name=l41 sig_type=std_logic lab=VDD}
T {complement of UP in the VDD domain, a quarter of the driver} 370 -280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -160 0 0 {name=MNI10
l=0.13u
w=0.48u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -190 0 1 {name=l42 sig_type=std_logic lab=upb10}
C {devices/lab_pin.sym} 280 -160 0 0 {name=l43 sig_type=std_logic lab=UP10}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -160 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -20 0 0 {name=MPB10
l=0.13u
w=3.84u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -50 0 1 {name=l46 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 280 -20 0 0 {name=l47 sig_type=std_logic lab=upb10}
C {devices/lab_pin.sym} 320 10 0 1 {name=l48 sig_type=std_logic lab=bb10}
C {devices/lab_pin.sym} 320 -20 0 1 {name=l49 sig_type=std_logic lab=VREF}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 80 0 0 {name=MNB10
l=0.13u
w=1.92u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 50 0 1 {name=l50 sig_type=std_logic lab=bb10}
C {devices/lab_pin.sym} 280 80 0 0 {name=l51 sig_type=std_logic lab=upb10}
C {devices/lab_pin.sym} 320 110 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 80 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 500 -20 0 0 {name=CB10
model=cap_cmim
w=2u
l=2u
m=128
spiceprefix=X}
C {devices/lab_pin.sym} 500 -50 0 1 {name=l54 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 500 10 0 1 {name=l55 sig_type=std_logic lab=bb10}
T {128 Cu of 6.32 fF} 540 -30 0 0 0.15 0.15 {}
C {devices/capa.sym} 700 -20 0 0 {name=CWB10 m=1 value=20.2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 700 -50 0 1 {name=l56 sig_type=std_logic lab=bb10}
C {devices/lab_pin.sym} 700 10 0 1 {name=l57 sig_type=std_logic lab=VSS}
T {bit 9, 64 Cu a half} 1000 -660 0 0 0.2 0.2 {}
T {drivers scaled with the weight} 1000 -630 0 0 0.15 0.15 {}
T {4.3 ns to 0.1 LSB at slow_cold, both sides moving} 1000 -610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -560 0 0 {name=MPA9
l=0.13u
w=1.92u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -590 0 1 {name=l58 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 980 -560 0 0 {name=l59 sig_type=std_logic lab=DN9}
C {devices/lab_pin.sym} 1020 -530 0 1 {name=l60 sig_type=std_logic lab=ba9}
C {devices/lab_pin.sym} 1020 -560 0 1 {name=l61 sig_type=std_logic lab=VREF}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -460 0 0 {name=MNA9
l=0.13u
w=0.96u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -490 0 1 {name=l62 sig_type=std_logic lab=ba9}
C {devices/lab_pin.sym} 980 -460 0 0 {name=l63 sig_type=std_logic lab=DN9}
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 -460 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 -560 0 0 {name=CA9
model=cap_cmim
w=2u
l=2u
m=64
spiceprefix=X}
C {devices/lab_pin.sym} 1200 -590 0 1 {name=l66 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 1200 -530 0 1 {name=l67 sig_type=std_logic lab=ba9}
T {64 Cu of 6.32 fF} 1240 -570 0 0 0.15 0.15 {}
C {devices/capa.sym} 1400 -560 0 0 {name=CWA9 m=1 value=10.6f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1400 -590 0 1 {name=l68 sig_type=std_logic lab=ba9}
C {devices/lab_pin.sym} 1400 -530 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -260 0 0 {name=MPI9
l=0.13u
w=0.48u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -290 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 -260 0 0 {name=l71 sig_type=std_logic lab=UP9}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l72 sig_type=std_logic lab=upb9}
C {devices/lab_pin.sym} 1020 -260 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -160 0 0 {name=MNI9
l=0.13u
w=0.24u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -190 0 1 {name=l74 sig_type=std_logic lab=upb9}
C {devices/lab_pin.sym} 980 -160 0 0 {name=l75 sig_type=std_logic lab=UP9}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 -160 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -20 0 0 {name=MPB9
l=0.13u
w=1.92u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -50 0 1 {name=l78 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 980 -20 0 0 {name=l79 sig_type=std_logic lab=upb9}
C {devices/lab_pin.sym} 1020 10 0 1 {name=l80 sig_type=std_logic lab=bb9}
C {devices/lab_pin.sym} 1020 -20 0 1 {name=l81 sig_type=std_logic lab=VREF}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 80 0 0 {name=MNB9
l=0.13u
w=0.96u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 50 0 1 {name=l82 sig_type=std_logic lab=bb9}
C {devices/lab_pin.sym} 980 80 0 0 {name=l83 sig_type=std_logic lab=upb9}
C {devices/lab_pin.sym} 1020 110 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 80 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 -20 0 0 {name=CB9
model=cap_cmim
w=2u
l=2u
m=64
spiceprefix=X}
C {devices/lab_pin.sym} 1200 -50 0 1 {name=l86 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 1200 10 0 1 {name=l87 sig_type=std_logic lab=bb9}
T {64 Cu of 6.32 fF} 1240 -30 0 0 0.15 0.15 {}
C {devices/capa.sym} 1400 -20 0 0 {name=CWB9 m=1 value=10.6f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1400 -50 0 1 {name=l88 sig_type=std_logic lab=bb9}
C {devices/lab_pin.sym} 1400 10 0 1 {name=l89 sig_type=std_logic lab=VSS}
T {bit 8, 32 Cu a half} 1700 -660 0 0 0.2 0.2 {}
T {drivers scaled with the weight} 1700 -630 0 0 0.15 0.15 {}
T {4.0 ns to 0.1 LSB at slow_cold, both sides moving} 1700 -610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -560 0 0 {name=MPA8
l=0.13u
w=0.96u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -590 0 1 {name=l90 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1680 -560 0 0 {name=l91 sig_type=std_logic lab=DN8}
C {devices/lab_pin.sym} 1720 -530 0 1 {name=l92 sig_type=std_logic lab=ba8}
C {devices/lab_pin.sym} 1720 -560 0 1 {name=l93 sig_type=std_logic lab=VREF}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -460 0 0 {name=MNA8
l=0.13u
w=0.48u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -490 0 1 {name=l94 sig_type=std_logic lab=ba8}
C {devices/lab_pin.sym} 1680 -460 0 0 {name=l95 sig_type=std_logic lab=DN8}
C {devices/lab_pin.sym} 1720 -430 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 -460 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1900 -560 0 0 {name=CA8
model=cap_cmim
w=2u
l=2u
m=32
spiceprefix=X}
C {devices/lab_pin.sym} 1900 -590 0 1 {name=l98 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 1900 -530 0 1 {name=l99 sig_type=std_logic lab=ba8}
T {32 Cu of 6.32 fF} 1940 -570 0 0 0.15 0.15 {}
C {devices/capa.sym} 2100 -560 0 0 {name=CWA8 m=1 value=5.8f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2100 -590 0 1 {name=l100 sig_type=std_logic lab=ba8}
C {devices/lab_pin.sym} 2100 -530 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -260 0 0 {name=MPI8
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -290 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1680 -260 0 0 {name=l103 sig_type=std_logic lab=UP8}
C {devices/lab_pin.sym} 1720 -230 0 1 {name=l104 sig_type=std_logic lab=upb8}
C {devices/lab_pin.sym} 1720 -260 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -160 0 0 {name=MNI8
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -190 0 1 {name=l106 sig_type=std_logic lab=upb8}
C {devices/lab_pin.sym} 1680 -160 0 0 {name=l107 sig_type=std_logic lab=UP8}
C {devices/lab_pin.sym} 1720 -130 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 -160 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -20 0 0 {name=MPB8
l=0.13u
w=0.96u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -50 0 1 {name=l110 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1680 -20 0 0 {name=l111 sig_type=std_logic lab=upb8}
C {devices/lab_pin.sym} 1720 10 0 1 {name=l112 sig_type=std_logic lab=bb8}
C {devices/lab_pin.sym} 1720 -20 0 1 {name=l113 sig_type=std_logic lab=VREF}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 80 0 0 {name=MNB8
l=0.13u
w=0.48u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 50 0 1 {name=l114 sig_type=std_logic lab=bb8}
C {devices/lab_pin.sym} 1680 80 0 0 {name=l115 sig_type=std_logic lab=upb8}
C {devices/lab_pin.sym} 1720 110 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 80 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1900 -20 0 0 {name=CB8
model=cap_cmim
w=2u
l=2u
m=32
spiceprefix=X}
C {devices/lab_pin.sym} 1900 -50 0 1 {name=l118 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 1900 10 0 1 {name=l119 sig_type=std_logic lab=bb8}
T {32 Cu of 6.32 fF} 1940 -30 0 0 0.15 0.15 {}
C {devices/capa.sym} 2100 -20 0 0 {name=CWB8 m=1 value=5.8f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2100 -50 0 1 {name=l120 sig_type=std_logic lab=bb8}
C {devices/lab_pin.sym} 2100 10 0 1 {name=l121 sig_type=std_logic lab=VSS}
T {bit 7, 16 Cu a half} 2400 -660 0 0 0.2 0.2 {}
T {drivers scaled with the weight} 2400 -630 0 0 0.15 0.15 {}
T {3.8 ns to 0.1 LSB at slow_cold, both sides moving} 2400 -610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -560 0 0 {name=MPA7
l=0.13u
w=0.48u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -590 0 1 {name=l122 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 2380 -560 0 0 {name=l123 sig_type=std_logic lab=DN7}
C {devices/lab_pin.sym} 2420 -530 0 1 {name=l124 sig_type=std_logic lab=ba7}
C {devices/lab_pin.sym} 2420 -560 0 1 {name=l125 sig_type=std_logic lab=VREF}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -460 0 0 {name=MNA7
l=0.13u
w=0.24u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -490 0 1 {name=l126 sig_type=std_logic lab=ba7}
C {devices/lab_pin.sym} 2380 -460 0 0 {name=l127 sig_type=std_logic lab=DN7}
C {devices/lab_pin.sym} 2420 -430 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 -460 0 1 {name=l129 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2600 -560 0 0 {name=CA7
model=cap_cmim
w=2u
l=2u
m=16
spiceprefix=X}
C {devices/lab_pin.sym} 2600 -590 0 1 {name=l130 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 2600 -530 0 1 {name=l131 sig_type=std_logic lab=ba7}
T {16 Cu of 6.32 fF} 2640 -570 0 0 0.15 0.15 {}
C {devices/capa.sym} 2800 -560 0 0 {name=CWA7 m=1 value=3.4f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2800 -590 0 1 {name=l132 sig_type=std_logic lab=ba7}
C {devices/lab_pin.sym} 2800 -530 0 1 {name=l133 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -260 0 0 {name=MPI7
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -290 0 1 {name=l134 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2380 -260 0 0 {name=l135 sig_type=std_logic lab=UP7}
C {devices/lab_pin.sym} 2420 -230 0 1 {name=l136 sig_type=std_logic lab=upb7}
C {devices/lab_pin.sym} 2420 -260 0 1 {name=l137 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -160 0 0 {name=MNI7
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -190 0 1 {name=l138 sig_type=std_logic lab=upb7}
C {devices/lab_pin.sym} 2380 -160 0 0 {name=l139 sig_type=std_logic lab=UP7}
C {devices/lab_pin.sym} 2420 -130 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 -160 0 1 {name=l141 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -20 0 0 {name=MPB7
l=0.13u
w=0.48u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -50 0 1 {name=l142 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 2380 -20 0 0 {name=l143 sig_type=std_logic lab=upb7}
C {devices/lab_pin.sym} 2420 10 0 1 {name=l144 sig_type=std_logic lab=bb7}
C {devices/lab_pin.sym} 2420 -20 0 1 {name=l145 sig_type=std_logic lab=VREF}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 80 0 0 {name=MNB7
l=0.13u
w=0.24u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 50 0 1 {name=l146 sig_type=std_logic lab=bb7}
C {devices/lab_pin.sym} 2380 80 0 0 {name=l147 sig_type=std_logic lab=upb7}
C {devices/lab_pin.sym} 2420 110 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 80 0 1 {name=l149 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2600 -20 0 0 {name=CB7
model=cap_cmim
w=2u
l=2u
m=16
spiceprefix=X}
C {devices/lab_pin.sym} 2600 -50 0 1 {name=l150 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 2600 10 0 1 {name=l151 sig_type=std_logic lab=bb7}
T {16 Cu of 6.32 fF} 2640 -30 0 0 0.15 0.15 {}
C {devices/capa.sym} 2800 -20 0 0 {name=CWB7 m=1 value=3.4f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2800 -50 0 1 {name=l152 sig_type=std_logic lab=bb7}
C {devices/lab_pin.sym} 2800 10 0 1 {name=l153 sig_type=std_logic lab=VSS}
T {bit 6, 8 Cu a half} 3100 -660 0 0 0.2 0.2 {}
T {drivers scaled with the weight} 3100 -630 0 0 0.15 0.15 {}
T {2.6 ns to 0.1 LSB at slow_cold, both sides moving} 3100 -610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -560 0 0 {name=MPA6
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3120 -590 0 1 {name=l154 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 3080 -560 0 0 {name=l155 sig_type=std_logic lab=DN6}
C {devices/lab_pin.sym} 3120 -530 0 1 {name=l156 sig_type=std_logic lab=ba6}
C {devices/lab_pin.sym} 3120 -560 0 1 {name=l157 sig_type=std_logic lab=VREF}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 -460 0 0 {name=MNA6
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3120 -490 0 1 {name=l158 sig_type=std_logic lab=ba6}
C {devices/lab_pin.sym} 3080 -460 0 0 {name=l159 sig_type=std_logic lab=DN6}
C {devices/lab_pin.sym} 3120 -430 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3120 -460 0 1 {name=l161 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 3300 -560 0 0 {name=CA6
model=cap_cmim
w=2u
l=2u
m=8
spiceprefix=X}
C {devices/lab_pin.sym} 3300 -590 0 1 {name=l162 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 3300 -530 0 1 {name=l163 sig_type=std_logic lab=ba6}
T {8 Cu of 6.32 fF} 3340 -570 0 0 0.15 0.15 {}
C {devices/capa.sym} 3500 -560 0 0 {name=CWA6 m=1 value=2.2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3500 -590 0 1 {name=l164 sig_type=std_logic lab=ba6}
C {devices/lab_pin.sym} 3500 -530 0 1 {name=l165 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -260 0 0 {name=MPI6
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3120 -290 0 1 {name=l166 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3080 -260 0 0 {name=l167 sig_type=std_logic lab=UP6}
C {devices/lab_pin.sym} 3120 -230 0 1 {name=l168 sig_type=std_logic lab=upb6}
C {devices/lab_pin.sym} 3120 -260 0 1 {name=l169 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 -160 0 0 {name=MNI6
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3120 -190 0 1 {name=l170 sig_type=std_logic lab=upb6}
C {devices/lab_pin.sym} 3080 -160 0 0 {name=l171 sig_type=std_logic lab=UP6}
C {devices/lab_pin.sym} 3120 -130 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3120 -160 0 1 {name=l173 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -20 0 0 {name=MPB6
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3120 -50 0 1 {name=l174 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 3080 -20 0 0 {name=l175 sig_type=std_logic lab=upb6}
C {devices/lab_pin.sym} 3120 10 0 1 {name=l176 sig_type=std_logic lab=bb6}
C {devices/lab_pin.sym} 3120 -20 0 1 {name=l177 sig_type=std_logic lab=VREF}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 80 0 0 {name=MNB6
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3120 50 0 1 {name=l178 sig_type=std_logic lab=bb6}
C {devices/lab_pin.sym} 3080 80 0 0 {name=l179 sig_type=std_logic lab=upb6}
C {devices/lab_pin.sym} 3120 110 0 1 {name=l180 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3120 80 0 1 {name=l181 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 3300 -20 0 0 {name=CB6
model=cap_cmim
w=2u
l=2u
m=8
spiceprefix=X}
C {devices/lab_pin.sym} 3300 -50 0 1 {name=l182 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 3300 10 0 1 {name=l183 sig_type=std_logic lab=bb6}
T {8 Cu of 6.32 fF} 3340 -30 0 0 0.15 0.15 {}
C {devices/capa.sym} 3500 -20 0 0 {name=CWB6 m=1 value=2.2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3500 -50 0 1 {name=l184 sig_type=std_logic lab=bb6}
C {devices/lab_pin.sym} 3500 10 0 1 {name=l185 sig_type=std_logic lab=VSS}
T {bit 5, 4 Cu a half} 3800 -660 0 0 0.2 0.2 {}
T {drivers scaled with the weight} 3800 -630 0 0 0.15 0.15 {}
T {2.1 ns to 0.1 LSB at slow_cold, both sides moving} 3800 -610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 -560 0 0 {name=MPA5
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3820 -590 0 1 {name=l186 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 3780 -560 0 0 {name=l187 sig_type=std_logic lab=DN5}
C {devices/lab_pin.sym} 3820 -530 0 1 {name=l188 sig_type=std_logic lab=ba5}
C {devices/lab_pin.sym} 3820 -560 0 1 {name=l189 sig_type=std_logic lab=VREF}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 -460 0 0 {name=MNA5
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3820 -490 0 1 {name=l190 sig_type=std_logic lab=ba5}
C {devices/lab_pin.sym} 3780 -460 0 0 {name=l191 sig_type=std_logic lab=DN5}
C {devices/lab_pin.sym} 3820 -430 0 1 {name=l192 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3820 -460 0 1 {name=l193 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 4000 -560 0 0 {name=CA5
model=cap_cmim
w=2u
l=2u
m=4
spiceprefix=X}
C {devices/lab_pin.sym} 4000 -590 0 1 {name=l194 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 4000 -530 0 1 {name=l195 sig_type=std_logic lab=ba5}
T {4 Cu of 6.32 fF} 4040 -570 0 0 0.15 0.15 {}
C {devices/capa.sym} 4200 -560 0 0 {name=CWA5 m=1 value=1.6f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 4200 -590 0 1 {name=l196 sig_type=std_logic lab=ba5}
C {devices/lab_pin.sym} 4200 -530 0 1 {name=l197 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 -260 0 0 {name=MPI5
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3820 -290 0 1 {name=l198 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3780 -260 0 0 {name=l199 sig_type=std_logic lab=UP5}
C {devices/lab_pin.sym} 3820 -230 0 1 {name=l200 sig_type=std_logic lab=upb5}
C {devices/lab_pin.sym} 3820 -260 0 1 {name=l201 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 -160 0 0 {name=MNI5
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3820 -190 0 1 {name=l202 sig_type=std_logic lab=upb5}
C {devices/lab_pin.sym} 3780 -160 0 0 {name=l203 sig_type=std_logic lab=UP5}
C {devices/lab_pin.sym} 3820 -130 0 1 {name=l204 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3820 -160 0 1 {name=l205 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 -20 0 0 {name=MPB5
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3820 -50 0 1 {name=l206 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 3780 -20 0 0 {name=l207 sig_type=std_logic lab=upb5}
C {devices/lab_pin.sym} 3820 10 0 1 {name=l208 sig_type=std_logic lab=bb5}
C {devices/lab_pin.sym} 3820 -20 0 1 {name=l209 sig_type=std_logic lab=VREF}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 80 0 0 {name=MNB5
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3820 50 0 1 {name=l210 sig_type=std_logic lab=bb5}
C {devices/lab_pin.sym} 3780 80 0 0 {name=l211 sig_type=std_logic lab=upb5}
C {devices/lab_pin.sym} 3820 110 0 1 {name=l212 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3820 80 0 1 {name=l213 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 4000 -20 0 0 {name=CB5
model=cap_cmim
w=2u
l=2u
m=4
spiceprefix=X}
C {devices/lab_pin.sym} 4000 -50 0 1 {name=l214 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 4000 10 0 1 {name=l215 sig_type=std_logic lab=bb5}
T {4 Cu of 6.32 fF} 4040 -30 0 0 0.15 0.15 {}
C {devices/capa.sym} 4200 -20 0 0 {name=CWB5 m=1 value=1.6f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 4200 -50 0 1 {name=l216 sig_type=std_logic lab=bb5}
C {devices/lab_pin.sym} 4200 10 0 1 {name=l217 sig_type=std_logic lab=VSS}
T {bit 4, 4 Cu a half} 4500 -660 0 0 0.2 0.2 {}
T {drivers scaled with the weight} 4500 -630 0 0 0.15 0.15 {}
T {2.1 ns to 0.1 LSB at slow_cold, both sides moving} 4500 -610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 -560 0 0 {name=MPA4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4520 -590 0 1 {name=l218 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 4480 -560 0 0 {name=l219 sig_type=std_logic lab=DN4}
C {devices/lab_pin.sym} 4520 -530 0 1 {name=l220 sig_type=std_logic lab=ba4}
C {devices/lab_pin.sym} 4520 -560 0 1 {name=l221 sig_type=std_logic lab=VREF}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 -460 0 0 {name=MNA4
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4520 -490 0 1 {name=l222 sig_type=std_logic lab=ba4}
C {devices/lab_pin.sym} 4480 -460 0 0 {name=l223 sig_type=std_logic lab=DN4}
C {devices/lab_pin.sym} 4520 -430 0 1 {name=l224 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4520 -460 0 1 {name=l225 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 4700 -560 0 0 {name=CA4
model=cap_cmim
w=2u
l=2u
m=4
spiceprefix=X}
C {devices/lab_pin.sym} 4700 -590 0 1 {name=l226 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 4700 -530 0 1 {name=l227 sig_type=std_logic lab=ba4}
T {4 Cu of 6.32 fF} 4740 -570 0 0 0.15 0.15 {}
C {devices/capa.sym} 4900 -560 0 0 {name=CWA4 m=1 value=1.6f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 4900 -590 0 1 {name=l228 sig_type=std_logic lab=ba4}
C {devices/lab_pin.sym} 4900 -530 0 1 {name=l229 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 -260 0 0 {name=MPI4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4520 -290 0 1 {name=l230 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4480 -260 0 0 {name=l231 sig_type=std_logic lab=UP4}
C {devices/lab_pin.sym} 4520 -230 0 1 {name=l232 sig_type=std_logic lab=upb4}
C {devices/lab_pin.sym} 4520 -260 0 1 {name=l233 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 -160 0 0 {name=MNI4
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4520 -190 0 1 {name=l234 sig_type=std_logic lab=upb4}
C {devices/lab_pin.sym} 4480 -160 0 0 {name=l235 sig_type=std_logic lab=UP4}
C {devices/lab_pin.sym} 4520 -130 0 1 {name=l236 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4520 -160 0 1 {name=l237 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 -20 0 0 {name=MPB4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4520 -50 0 1 {name=l238 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 4480 -20 0 0 {name=l239 sig_type=std_logic lab=upb4}
C {devices/lab_pin.sym} 4520 10 0 1 {name=l240 sig_type=std_logic lab=bb4}
C {devices/lab_pin.sym} 4520 -20 0 1 {name=l241 sig_type=std_logic lab=VREF}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 80 0 0 {name=MNB4
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4520 50 0 1 {name=l242 sig_type=std_logic lab=bb4}
C {devices/lab_pin.sym} 4480 80 0 0 {name=l243 sig_type=std_logic lab=upb4}
C {devices/lab_pin.sym} 4520 110 0 1 {name=l244 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4520 80 0 1 {name=l245 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 4700 -20 0 0 {name=CB4
model=cap_cmim
w=2u
l=2u
m=4
spiceprefix=X}
C {devices/lab_pin.sym} 4700 -50 0 1 {name=l246 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 4700 10 0 1 {name=l247 sig_type=std_logic lab=bb4}
T {4 Cu of 6.32 fF} 4740 -30 0 0 0.15 0.15 {}
C {devices/capa.sym} 4900 -20 0 0 {name=CWB4 m=1 value=1.6f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 4900 -50 0 1 {name=l248 sig_type=std_logic lab=bb4}
C {devices/lab_pin.sym} 4900 10 0 1 {name=l249 sig_type=std_logic lab=VSS}
T {bit 3, 2 Cu a half} 5200 -660 0 0 0.2 0.2 {}
T {drivers scaled with the weight} 5200 -630 0 0 0.15 0.15 {}
T {1.3 ns to 0.1 LSB at slow_cold, both sides moving} 5200 -610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 -560 0 0 {name=MPA3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 5220 -590 0 1 {name=l250 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 5180 -560 0 0 {name=l251 sig_type=std_logic lab=DN3}
C {devices/lab_pin.sym} 5220 -530 0 1 {name=l252 sig_type=std_logic lab=ba3}
C {devices/lab_pin.sym} 5220 -560 0 1 {name=l253 sig_type=std_logic lab=VREF}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 -460 0 0 {name=MNA3
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 5220 -490 0 1 {name=l254 sig_type=std_logic lab=ba3}
C {devices/lab_pin.sym} 5180 -460 0 0 {name=l255 sig_type=std_logic lab=DN3}
C {devices/lab_pin.sym} 5220 -430 0 1 {name=l256 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5220 -460 0 1 {name=l257 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 5400 -560 0 0 {name=CA3
model=cap_cmim
w=2u
l=2u
m=2
spiceprefix=X}
C {devices/lab_pin.sym} 5400 -590 0 1 {name=l258 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 5400 -530 0 1 {name=l259 sig_type=std_logic lab=ba3}
T {2 Cu of 6.32 fF} 5440 -570 0 0 0.15 0.15 {}
C {devices/capa.sym} 5600 -560 0 0 {name=CWA3 m=1 value=1.3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 5600 -590 0 1 {name=l260 sig_type=std_logic lab=ba3}
C {devices/lab_pin.sym} 5600 -530 0 1 {name=l261 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 -260 0 0 {name=MPI3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 5220 -290 0 1 {name=l262 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5180 -260 0 0 {name=l263 sig_type=std_logic lab=UP3}
C {devices/lab_pin.sym} 5220 -230 0 1 {name=l264 sig_type=std_logic lab=upb3}
C {devices/lab_pin.sym} 5220 -260 0 1 {name=l265 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 -160 0 0 {name=MNI3
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 5220 -190 0 1 {name=l266 sig_type=std_logic lab=upb3}
C {devices/lab_pin.sym} 5180 -160 0 0 {name=l267 sig_type=std_logic lab=UP3}
C {devices/lab_pin.sym} 5220 -130 0 1 {name=l268 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5220 -160 0 1 {name=l269 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 -20 0 0 {name=MPB3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 5220 -50 0 1 {name=l270 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 5180 -20 0 0 {name=l271 sig_type=std_logic lab=upb3}
C {devices/lab_pin.sym} 5220 10 0 1 {name=l272 sig_type=std_logic lab=bb3}
C {devices/lab_pin.sym} 5220 -20 0 1 {name=l273 sig_type=std_logic lab=VREF}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 80 0 0 {name=MNB3
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 5220 50 0 1 {name=l274 sig_type=std_logic lab=bb3}
C {devices/lab_pin.sym} 5180 80 0 0 {name=l275 sig_type=std_logic lab=upb3}
C {devices/lab_pin.sym} 5220 110 0 1 {name=l276 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5220 80 0 1 {name=l277 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 5400 -20 0 0 {name=CB3
model=cap_cmim
w=2u
l=2u
m=2
spiceprefix=X}
C {devices/lab_pin.sym} 5400 -50 0 1 {name=l278 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 5400 10 0 1 {name=l279 sig_type=std_logic lab=bb3}
T {2 Cu of 6.32 fF} 5440 -30 0 0 0.15 0.15 {}
C {devices/capa.sym} 5600 -20 0 0 {name=CWB3 m=1 value=1.3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 5600 -50 0 1 {name=l280 sig_type=std_logic lab=bb3}
C {devices/lab_pin.sym} 5600 10 0 1 {name=l281 sig_type=std_logic lab=VSS}
T {bit 2, 1 Cu a half} 5900 -660 0 0 0.2 0.2 {}
T {drivers scaled with the weight} 5900 -630 0 0 0.15 0.15 {}
T {0.9 ns to 0.1 LSB at slow_cold, both sides moving} 5900 -610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5900 -560 0 0 {name=MPA2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 5920 -590 0 1 {name=l282 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 5880 -560 0 0 {name=l283 sig_type=std_logic lab=DN2}
C {devices/lab_pin.sym} 5920 -530 0 1 {name=l284 sig_type=std_logic lab=ba2}
C {devices/lab_pin.sym} 5920 -560 0 1 {name=l285 sig_type=std_logic lab=VREF}
C {sg13g2_pr/sg13_lv_nmos.sym} 5900 -460 0 0 {name=MNA2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 5920 -490 0 1 {name=l286 sig_type=std_logic lab=ba2}
C {devices/lab_pin.sym} 5880 -460 0 0 {name=l287 sig_type=std_logic lab=DN2}
C {devices/lab_pin.sym} 5920 -430 0 1 {name=l288 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5920 -460 0 1 {name=l289 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 6100 -560 0 0 {name=CA2
model=cap_cmim
w=2u
l=2u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 6100 -590 0 1 {name=l290 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 6100 -530 0 1 {name=l291 sig_type=std_logic lab=ba2}
T {1 Cu of 6.32 fF} 6140 -570 0 0 0.15 0.15 {}
C {devices/capa.sym} 6300 -560 0 0 {name=CWA2 m=1 value=1.15f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 6300 -590 0 1 {name=l292 sig_type=std_logic lab=ba2}
C {devices/lab_pin.sym} 6300 -530 0 1 {name=l293 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5900 -260 0 0 {name=MPI2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 5920 -290 0 1 {name=l294 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 5880 -260 0 0 {name=l295 sig_type=std_logic lab=UP2}
C {devices/lab_pin.sym} 5920 -230 0 1 {name=l296 sig_type=std_logic lab=upb2}
C {devices/lab_pin.sym} 5920 -260 0 1 {name=l297 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 5900 -160 0 0 {name=MNI2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 5920 -190 0 1 {name=l298 sig_type=std_logic lab=upb2}
C {devices/lab_pin.sym} 5880 -160 0 0 {name=l299 sig_type=std_logic lab=UP2}
C {devices/lab_pin.sym} 5920 -130 0 1 {name=l300 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5920 -160 0 1 {name=l301 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5900 -20 0 0 {name=MPB2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 5920 -50 0 1 {name=l302 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 5880 -20 0 0 {name=l303 sig_type=std_logic lab=upb2}
C {devices/lab_pin.sym} 5920 10 0 1 {name=l304 sig_type=std_logic lab=bb2}
C {devices/lab_pin.sym} 5920 -20 0 1 {name=l305 sig_type=std_logic lab=VREF}
C {sg13g2_pr/sg13_lv_nmos.sym} 5900 80 0 0 {name=MNB2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 5920 50 0 1 {name=l306 sig_type=std_logic lab=bb2}
C {devices/lab_pin.sym} 5880 80 0 0 {name=l307 sig_type=std_logic lab=upb2}
C {devices/lab_pin.sym} 5920 110 0 1 {name=l308 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5920 80 0 1 {name=l309 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 6100 -20 0 0 {name=CB2
model=cap_cmim
w=2u
l=2u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 6100 -50 0 1 {name=l310 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 6100 10 0 1 {name=l311 sig_type=std_logic lab=bb2}
T {1 Cu of 6.32 fF} 6140 -30 0 0 0.15 0.15 {}
C {devices/capa.sym} 6300 -20 0 0 {name=CWB2 m=1 value=1.15f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 6300 -50 0 1 {name=l312 sig_type=std_logic lab=bb2}
C {devices/lab_pin.sym} 6300 10 0 1 {name=l313 sig_type=std_logic lab=VSS}
T {bit 1, 0.5 Cu a half} 6600 -660 0 0 0.2 0.2 {}
T {drivers scaled with the weight} 6600 -630 0 0 0.15 0.15 {}
T {0.6 ns to 0.1 LSB at slow_cold, both sides moving} 6600 -610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6600 -560 0 0 {name=MPA1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 6620 -590 0 1 {name=l314 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 6580 -560 0 0 {name=l315 sig_type=std_logic lab=DN1}
C {devices/lab_pin.sym} 6620 -530 0 1 {name=l316 sig_type=std_logic lab=ba1}
C {devices/lab_pin.sym} 6620 -560 0 1 {name=l317 sig_type=std_logic lab=VREF}
C {sg13g2_pr/sg13_lv_nmos.sym} 6600 -460 0 0 {name=MNA1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 6620 -490 0 1 {name=l318 sig_type=std_logic lab=ba1}
C {devices/lab_pin.sym} 6580 -460 0 0 {name=l319 sig_type=std_logic lab=DN1}
C {devices/lab_pin.sym} 6620 -430 0 1 {name=l320 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 6620 -460 0 1 {name=l321 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 6800 -560 0 0 {name=CA1
model=cap_cmim
w=1.4u
l=1.4u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 6800 -590 0 1 {name=l322 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 6800 -530 0 1 {name=l323 sig_type=std_logic lab=ba1}
T {half unit, 3.16 fF} 6840 -570 0 0 0.15 0.15 {}
C {devices/capa.sym} 7000 -560 0 0 {name=CWA1 m=1 value=1.075f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 7000 -590 0 1 {name=l324 sig_type=std_logic lab=ba1}
C {devices/lab_pin.sym} 7000 -530 0 1 {name=l325 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 6600 -260 0 0 {name=MPI1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 6620 -290 0 1 {name=l326 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 6580 -260 0 0 {name=l327 sig_type=std_logic lab=UP1}
C {devices/lab_pin.sym} 6620 -230 0 1 {name=l328 sig_type=std_logic lab=upb1}
C {devices/lab_pin.sym} 6620 -260 0 1 {name=l329 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 6600 -160 0 0 {name=MNI1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 6620 -190 0 1 {name=l330 sig_type=std_logic lab=upb1}
C {devices/lab_pin.sym} 6580 -160 0 0 {name=l331 sig_type=std_logic lab=UP1}
C {devices/lab_pin.sym} 6620 -130 0 1 {name=l332 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 6620 -160 0 1 {name=l333 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 6600 -20 0 0 {name=MPB1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 6620 -50 0 1 {name=l334 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 6580 -20 0 0 {name=l335 sig_type=std_logic lab=upb1}
C {devices/lab_pin.sym} 6620 10 0 1 {name=l336 sig_type=std_logic lab=bb1}
C {devices/lab_pin.sym} 6620 -20 0 1 {name=l337 sig_type=std_logic lab=VREF}
C {sg13g2_pr/sg13_lv_nmos.sym} 6600 80 0 0 {name=MNB1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 6620 50 0 1 {name=l338 sig_type=std_logic lab=bb1}
C {devices/lab_pin.sym} 6580 80 0 0 {name=l339 sig_type=std_logic lab=upb1}
C {devices/lab_pin.sym} 6620 110 0 1 {name=l340 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 6620 80 0 1 {name=l341 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 6800 -20 0 0 {name=CB1
model=cap_cmim
w=1.4u
l=1.4u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 6800 -50 0 1 {name=l342 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 6800 10 0 1 {name=l343 sig_type=std_logic lab=bb1}
T {half unit, 3.16 fF} 6840 -30 0 0 0.15 0.15 {}
C {devices/capa.sym} 7000 -20 0 0 {name=CWB1 m=1 value=1.075f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 7000 -50 0 1 {name=l344 sig_type=std_logic lab=bb1}
C {devices/lab_pin.sym} 7000 10 0 1 {name=l345 sig_type=std_logic lab=VSS}
T {last unit: half A on DN0, half B fixed on VSS} 7300 -660 0 0 0.2 0.2 {}
T {0.4 ns to 0.1 LSB at slow_cold} 7300 -610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7300 -560 0 0 {name=MPA0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 7320 -590 0 1 {name=l346 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 7280 -560 0 0 {name=l347 sig_type=std_logic lab=DN0}
C {devices/lab_pin.sym} 7320 -530 0 1 {name=l348 sig_type=std_logic lab=ba0}
C {devices/lab_pin.sym} 7320 -560 0 1 {name=l349 sig_type=std_logic lab=VREF}
C {sg13g2_pr/sg13_lv_nmos.sym} 7300 -460 0 0 {name=MNA0
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 7320 -490 0 1 {name=l350 sig_type=std_logic lab=ba0}
C {devices/lab_pin.sym} 7280 -460 0 0 {name=l351 sig_type=std_logic lab=DN0}
C {devices/lab_pin.sym} 7320 -430 0 1 {name=l352 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 7320 -460 0 1 {name=l353 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 7500 -560 0 0 {name=CA0
model=cap_cmim
w=1.4u
l=1.4u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 7500 -590 0 1 {name=l354 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 7500 -530 0 1 {name=l355 sig_type=std_logic lab=ba0}
T {half unit, 3.16 fF} 7540 -570 0 0 0.15 0.15 {}
C {devices/capa.sym} 7700 -560 0 0 {name=CWA0 m=1 value=1.075f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 7700 -590 0 1 {name=l356 sig_type=std_logic lab=ba0}
C {devices/lab_pin.sym} 7700 -530 0 1 {name=l357 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 7500 -20 0 0 {name=CB0
model=cap_cmim
w=1.4u
l=1.4u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 7500 -50 0 1 {name=l358 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 7500 10 0 1 {name=l359 sig_type=std_logic lab=VSS}
T {half unit, never moves} 7540 -30 0 0 0.15 0.15 {}
T {WIRE LOADS, ESTIMATES} 300 300 0 0 0.3 0.3 {}
C {devices/capa.sym} 300 400 0 0 {name=CWTOP m=1 value=40f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 300 370 0 1 {name=l360 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 300 430 0 1 {name=l361 sig_type=std_logic lab=VSS}
T {TopMetal1 over the array, about 2 mm at 0.02 fF/um, estimate} 340 390 0 0 0.15 0.15 {}
T {CW: Metal5 bottom plate to substrate, 0.15 fF a unit, plus 1 fF of route to the driver, estimate} 300 460 0 0 0.15 0.15 {}
