v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -20 130 -20 {}
L 4 -130 200 130 200 {}
L 4 -130 -20 -130 200 {}
L 4 130 -20 130 200 {}
T {@symname} -60 205 0 0 0.3 0.3 {}
T {@name} 135 -35 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=VDD dir=inout}
L 4 -150 0 -130 0 {}
T {VDD} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=VSS dir=inout}
L 4 -150 20 -130 20 {}
T {VSS} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=OUTP dir=in}
L 4 -150 40 -130 40 {}
T {OUTP} -125 36 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=OUTN dir=in}
L 4 -150 60 -130 60 {}
T {OUTN} -125 56 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=VCM dir=in}
L 4 -150 80 -130 80 {}
T {VCM} -125 76 0 0 0.2 0.2 {}
B 5 -152.5 97.5 -147.5 102.5 {name=VBN dir=in}
L 4 -150 100 -130 100 {}
T {VBN} -125 96 0 0 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=VCMFB dir=out}
L 4 130 0 150 0 {}
T {VCMFB} 125 -4 0 1 0.2 0.2 {}
B 5 -152.5 117.5 -147.5 122.5 {name=C1 dir=in}
L 4 -150 120 -130 120 {}
T {C1} -125 116 0 0 0.2 0.2 {}
B 5 -152.5 137.5 -147.5 142.5 {name=C2 dir=in}
L 4 -150 140 -130 140 {}
T {C2} -125 136 0 0 0.2 0.2 {}
B 5 -152.5 157.5 -147.5 162.5 {name=PD dir=in}
L 4 -150 160 -130 160 {}
T {PD} -125 156 0 0 0.2 0.2 {}
