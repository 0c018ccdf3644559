v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 -40 -40 {}
L 4 -60 0 -40 0 {}
L 4 -60 40 -40 40 {}
L 4 40 0 60 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 4 -40 -60 40 60 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=A dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=B dir=in}
B 5 -62.5 37.5 -57.5 42.5 {name=C dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {@symname} 0 -6 0 0 0.25 0.25 {hcenter=true vcenter=true}
T {@name} 45 -60 0 0 0.2 0.2 {}
T {A} -36 -46 0 0 0.2 0.2 {}
T {B} -36 -6 0 0 0.2 0.2 {}
T {C} -36 34 0 0 0.2 0.2 {}
T {Y} 36 -6 0 1 0.2 0.2 {}
T {VDD} 4 -58 0 0 0.2 0.2 {}
T {VSS} 4 46 0 0 0.2 0.2 {}
