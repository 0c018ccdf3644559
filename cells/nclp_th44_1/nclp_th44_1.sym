v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 -40 -60 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 20 -40 20 {}
L 4 -60 60 -40 60 {}
L 4 40 0 60 0 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 4 -40 -80 40 80 {}
B 5 -62.5 -62.5 -57.5 -57.5 {name=A dir=in}
B 5 -62.5 -22.5 -57.5 -17.5 {name=B dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=C dir=in}
B 5 -62.5 57.5 -57.5 62.5 {name=D dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {@symname} 0 -6 0 0 0.25 0.25 {hcenter=true vcenter=true}
T {@name} 45 -80 0 0 0.2 0.2 {}
T {A} -36 -66 0 0 0.2 0.2 {}
T {B} -36 -26 0 0 0.2 0.2 {}
T {C} -36 14 0 0 0.2 0.2 {}
T {D} -36 54 0 0 0.2 0.2 {}
T {Y} 36 -6 0 1 0.2 0.2 {}
T {VDD} 4 -78 0 0 0.2 0.2 {}
T {VSS} 4 66 0 0 0.2 0.2 {}
