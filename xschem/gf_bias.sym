v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -90 100 -90 {}
L 4 -100 90 100 90 {}
L 4 -100 -90 -100 90 {}
L 4 100 -90 100 90 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 100 -60 120 -60 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 100 60 120 60 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=VDD dir=inout}
B 5 -122.5 -22.5 -117.5 -17.5 {name=VSS dir=inout}
B 5 -122.5 17.5 -117.5 22.5 {name=PD dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=VBN dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=VBP dir=out}
B 5 117.5 17.5 122.5 22.5 {name=VCN dir=out}
B 5 117.5 57.5 122.5 62.5 {name=VCP dir=out}
T {VDD} -95 -67 0 0 0.2 0.2 {}
T {VSS} -95 -27 0 0 0.2 0.2 {}
T {PD} -95 13 0 0 0.2 0.2 {}
T {VBN} 95 -67 0 1 0.2 0.2 {}
T {VBP} 95 -27 0 1 0.2 0.2 {}
T {VCN} 95 13 0 1 0.2 0.2 {}
T {VCP} 95 53 0 1 0.2 0.2 {}
T {@symname} -60 -110 0 0 0.25 0.25 {}
T {@name} -60 95 0 0 0.25 0.25 {}
