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
L 4 -60 230 60 230 {}
L 4 -60 -10 -60 230 {}
L 4 60 -10 60 230 {}
B 5 -82.5 7.5 -77.5 12.5 {name=VDD dir=inout}
L 4 -80 10 -60 10 {}
T {VDD} -55 4 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=VSS dir=inout}
L 4 -80 30 -60 30 {}
T {VSS} -55 24 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=INP dir=in}
L 4 -80 50 -60 50 {}
T {INP} -55 44 0 0 0.15 0.15 {}
B 5 -82.5 67.5 -77.5 72.5 {name=INN dir=in}
L 4 -80 70 -60 70 {}
T {INN} -55 64 0 0 0.15 0.15 {}
B 5 -82.5 87.5 -77.5 92.5 {name=AMP dir=in}
L 4 -80 90 -60 90 {}
T {AMP} -55 84 0 0 0.15 0.15 {}
B 5 -82.5 107.5 -77.5 112.5 {name=BANK5 dir=in}
L 4 -80 110 -60 110 {}
T {BANK5} -55 104 0 0 0.15 0.15 {}
B 5 -82.5 127.5 -77.5 132.5 {name=BANK4 dir=in}
L 4 -80 130 -60 130 {}
T {BANK4} -55 124 0 0 0.15 0.15 {}
B 5 -82.5 147.5 -77.5 152.5 {name=BANK3 dir=in}
L 4 -80 150 -60 150 {}
T {BANK3} -55 144 0 0 0.15 0.15 {}
B 5 -82.5 167.5 -77.5 172.5 {name=BANK2 dir=in}
L 4 -80 170 -60 170 {}
T {BANK2} -55 164 0 0 0.15 0.15 {}
B 5 -82.5 187.5 -77.5 192.5 {name=BANK1 dir=in}
L 4 -80 190 -60 190 {}
T {BANK1} -55 184 0 0 0.15 0.15 {}
B 5 -82.5 207.5 -77.5 212.5 {name=BANK0 dir=in}
L 4 -80 210 -60 210 {}
T {BANK0} -55 204 0 0 0.15 0.15 {}
B 5 77.5 7.5 82.5 12.5 {name=OUTP dir=out}
L 4 60 10 80 10 {}
T {OUTP} 55 4 0 1 0.15 0.15 {}
B 5 77.5 27.5 82.5 32.5 {name=OUTN dir=out}
L 4 60 30 80 30 {}
T {OUTN} 55 24 0 1 0.15 0.15 {}
T {@symname} 0 235 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -30 0 0 0.2 0.2 {hcenter=true}
