v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -260 -200 -220 -200 {}
N -180 -200 -100 -200 {}
N -180 -250 -180 -230 {}
N -180 -170 -180 -150 {}
N 40 -200 80 -200 {}
N 120 -200 200 -200 {}
N 120 -250 120 -230 {}
N 120 -170 120 -150 {}
N -260 80 -220 80 {}
N -180 80 -100 80 {}
N -260 180 -220 180 {}
N -180 180 -100 180 {}
N -180 30 -180 50 {}
N -180 110 -180 130 {}
N -180 130 -180 150 {}
N -180 130 -100 130 {}
N -180 210 -180 230 {}
N 560 -60 640 -60 {}
N 560 40 640 40 {}
N 560 -110 560 -90 {}
N 560 70 560 90 {}
N 560 -30 560 -10 {}
N 560 -10 560 10 {}
N 560 -10 700 -10 {}
N 500 -60 520 -60 {}
N 500 40 520 40 {}
N 500 -60 500 -10 {}
N 500 -10 500 40 {}
N 460 -10 500 -10 {}
T {ports} -580 -400 0 0 0.4 0.4 {}
T {set} -260 -320 0 0 0.4 0.4 {}
T {reset} -260 -10 0 0 0.4 0.4 {}
T {output inverter} 440 -210 0 0 0.4 0.4 {}
C {devices/ipin.sym} -520 -330 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -520 -290 0 0 {name=p2 lab=B}
C {devices/opin.sym} -560 -250 0 0 {name=p3 lab=Y}
C {devices/iopin.sym} -560 -210 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -560 -170 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -200 0 0 {name=MPS1
l=0.13u
w=0.72u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=MPS2
l=0.13u
w=0.72u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -260 -200 0 0 {name=l1 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} -100 -200 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -180 -250 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -180 -150 0 0 {name=l4 sig_type=std_logic lab=ZN}
C {devices/lab_pin.sym} 40 -200 0 0 {name=l5 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 200 -200 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 -250 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 -150 0 0 {name=l8 sig_type=std_logic lab=ZN}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 80 0 0 {name=MNR1
l=0.13u
w=0.72u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 180 0 0 {name=MNR2
l=0.13u
w=0.72u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -260 80 0 0 {name=l9 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} -100 80 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -260 180 0 0 {name=l11 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} -100 180 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -180 30 0 0 {name=l13 sig_type=std_logic lab=ZN}
C {devices/lab_pin.sym} -100 130 0 1 {name=l14 sig_type=std_logic lab=ns1}
C {devices/lab_pin.sym} -180 230 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -60 0 0 {name=MPI
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 40 0 0 {name=MNI
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 640 -60 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 640 40 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 560 -110 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 560 90 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 -10 0 1 {name=l20 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 460 -10 0 0 {name=l21 sig_type=std_logic lab=ZN}
