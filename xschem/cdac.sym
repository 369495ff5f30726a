v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -10 60 -10 {}
L 4 -60 570 60 570 {}
L 4 -60 -10 -60 570 {}
L 4 60 -10 60 570 {}
B 5 -82.5 7.5 -77.5 12.5 {name=VDD dir=inout}
L 4 -80 10 -60 10 {}
T {VDD} -55 4 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=VSS dir=inout}
L 4 -80 30 -60 30 {}
T {VSS} -55 24 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=VREF dir=inout}
L 4 -80 50 -60 50 {}
T {VREF} -55 44 0 0 0.15 0.15 {}
B 5 -82.5 67.5 -77.5 72.5 {name=IN dir=in}
L 4 -80 70 -60 70 {}
T {IN} -55 64 0 0 0.15 0.15 {}
B 5 -82.5 87.5 -77.5 92.5 {name=GATE dir=in}
L 4 -80 90 -60 90 {}
T {GATE} -55 84 0 0 0.15 0.15 {}
B 5 -82.5 107.5 -77.5 112.5 {name=DRIVE dir=in}
L 4 -80 110 -60 110 {}
T {DRIVE} -55 104 0 0 0.15 0.15 {}
B 5 -82.5 127.5 -77.5 132.5 {name=DN10 dir=in}
L 4 -80 130 -60 130 {}
T {DN10} -55 124 0 0 0.15 0.15 {}
B 5 -82.5 147.5 -77.5 152.5 {name=DN9 dir=in}
L 4 -80 150 -60 150 {}
T {DN9} -55 144 0 0 0.15 0.15 {}
B 5 -82.5 167.5 -77.5 172.5 {name=DN8 dir=in}
L 4 -80 170 -60 170 {}
T {DN8} -55 164 0 0 0.15 0.15 {}
B 5 -82.5 187.5 -77.5 192.5 {name=DN7 dir=in}
L 4 -80 190 -60 190 {}
T {DN7} -55 184 0 0 0.15 0.15 {}
B 5 -82.5 207.5 -77.5 212.5 {name=DN6 dir=in}
L 4 -80 210 -60 210 {}
T {DN6} -55 204 0 0 0.15 0.15 {}
B 5 -82.5 227.5 -77.5 232.5 {name=DN5 dir=in}
L 4 -80 230 -60 230 {}
T {DN5} -55 224 0 0 0.15 0.15 {}
B 5 -82.5 247.5 -77.5 252.5 {name=DN4 dir=in}
L 4 -80 250 -60 250 {}
T {DN4} -55 244 0 0 0.15 0.15 {}
B 5 -82.5 267.5 -77.5 272.5 {name=DN3 dir=in}
L 4 -80 270 -60 270 {}
T {DN3} -55 264 0 0 0.15 0.15 {}
B 5 -82.5 287.5 -77.5 292.5 {name=DN2 dir=in}
L 4 -80 290 -60 290 {}
T {DN2} -55 284 0 0 0.15 0.15 {}
B 5 -82.5 307.5 -77.5 312.5 {name=DN1 dir=in}
L 4 -80 310 -60 310 {}
T {DN1} -55 304 0 0 0.15 0.15 {}
B 5 -82.5 327.5 -77.5 332.5 {name=DN0 dir=in}
L 4 -80 330 -60 330 {}
T {DN0} -55 324 0 0 0.15 0.15 {}
B 5 -82.5 347.5 -77.5 352.5 {name=UP10 dir=in}
L 4 -80 350 -60 350 {}
T {UP10} -55 344 0 0 0.15 0.15 {}
B 5 -82.5 367.5 -77.5 372.5 {name=UP9 dir=in}
L 4 -80 370 -60 370 {}
T {UP9} -55 364 0 0 0.15 0.15 {}
B 5 -82.5 387.5 -77.5 392.5 {name=UP8 dir=in}
L 4 -80 390 -60 390 {}
T {UP8} -55 384 0 0 0.15 0.15 {}
B 5 -82.5 407.5 -77.5 412.5 {name=UP7 dir=in}
L 4 -80 410 -60 410 {}
T {UP7} -55 404 0 0 0.15 0.15 {}
B 5 -82.5 427.5 -77.5 432.5 {name=UP6 dir=in}
L 4 -80 430 -60 430 {}
T {UP6} -55 424 0 0 0.15 0.15 {}
B 5 -82.5 447.5 -77.5 452.5 {name=UP5 dir=in}
L 4 -80 450 -60 450 {}
T {UP5} -55 444 0 0 0.15 0.15 {}
B 5 -82.5 467.5 -77.5 472.5 {name=UP4 dir=in}
L 4 -80 470 -60 470 {}
T {UP4} -55 464 0 0 0.15 0.15 {}
B 5 -82.5 487.5 -77.5 492.5 {name=UP3 dir=in}
L 4 -80 490 -60 490 {}
T {UP3} -55 484 0 0 0.15 0.15 {}
B 5 -82.5 507.5 -77.5 512.5 {name=UP2 dir=in}
L 4 -80 510 -60 510 {}
T {UP2} -55 504 0 0 0.15 0.15 {}
B 5 -82.5 527.5 -77.5 532.5 {name=UP1 dir=in}
L 4 -80 530 -60 530 {}
T {UP1} -55 524 0 0 0.15 0.15 {}
B 5 77.5 7.5 82.5 12.5 {name=TOP dir=inout}
L 4 60 10 80 10 {}
T {TOP} 55 4 0 1 0.15 0.15 {}
T {@symname} 0 575 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -30 0 0 0.2 0.2 {hcenter=true}
