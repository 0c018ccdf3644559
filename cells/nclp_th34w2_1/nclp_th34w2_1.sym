v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -30 -40 -30 {}
L 4 -60 -10 -40 -10 {}
L 4 -60 10 -40 10 {}
L 4 -60 30 -40 30 {}
L 4 40 0 60 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 4 -40 -40 40 40 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=A dir=in}
B 5 -62.5 -12.5 -57.5 -7.5 {name=B dir=in}
B 5 -62.5 7.5 -57.5 12.5 {name=C dir=in}
B 5 -62.5 27.5 -57.5 32.5 {name=D dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {@symname} 0 -6 0 0 0.25 0.25 {hcenter=true vcenter=true}
T {@name} 45 -40 0 0 0.2 0.2 {}
T {A} -36 -36 0 0 0.2 0.2 {}
T {B} -36 -16 0 0 0.2 0.2 {}
T {C} -36 4 0 0 0.2 0.2 {}
T {D} -36 24 0 0 0.2 0.2 {}
T {Y} 36 -6 0 1 0.2 0.2 {}
T {VDD} 4 -38 0 0 0.2 0.2 {}
T {VSS} 4 26 0 0 0.2 0.2 {}
