v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -260 -280 -220 -280 {}
N -180 -280 -100 -280 {}
N -260 -180 -220 -180 {}
N -180 -180 -100 -180 {}
N -180 -330 -180 -310 {}
N -180 -250 -180 -230 {}
N -180 -230 -180 -210 {}
N -180 -230 -100 -230 {}
N -180 -150 -180 -130 {}
N -260 80 -220 80 {}
N -180 80 -100 80 {}
N -260 180 -220 180 {}
N -180 180 -100 180 {}
N -180 30 -180 50 {}
N -180 110 -180 130 {}
N -180 130 -180 150 {}
N -180 130 -100 130 {}
N -180 210 -180 230 {}
N 100 -280 140 -280 {}
N 180 -280 260 -280 {}
N 340 -280 380 -280 {}
N 420 -280 500 -280 {}
N 100 -180 140 -180 {}
N 180 -180 260 -180 {}
N 180 -330 180 -310 {}
N 420 -330 420 -310 {}
N 180 -330 420 -330 {}
N 180 -250 180 -230 {}
N 420 -250 420 -230 {}
N 180 -230 420 -230 {}
N 180 -230 180 -210 {}
N 420 -230 500 -230 {}
N 180 -150 180 -130 {}
N 100 80 140 80 {}
N 180 80 260 80 {}
N 100 180 140 180 {}
N 180 180 260 180 {}
N 340 180 380 180 {}
N 420 180 500 180 {}
N 180 30 180 50 {}
N 180 110 180 130 {}
N 180 130 180 150 {}
N 180 130 420 130 {}
N 420 130 420 150 {}
N 420 130 500 130 {}
N 180 210 180 230 {}
N 420 210 420 230 {}
N 180 230 420 230 {}
N 860 -60 940 -60 {}
N 860 40 940 40 {}
N 860 -110 860 -90 {}
N 860 70 860 90 {}
N 860 -30 860 -10 {}
N 860 -10 860 10 {}
N 860 -10 1000 -10 {}
N 800 -60 820 -60 {}
N 800 40 820 40 {}
N 800 -60 800 -10 {}
N 800 -10 800 40 {}
N 760 -10 800 -10 {}
T {ports} -580 -400 0 0 0.4 0.4 {}
T {set} -260 -400 0 0 0.4 0.4 {}
T {reset} -260 -10 0 0 0.4 0.4 {}
T {hold0} 100 -400 0 0 0.4 0.4 {}
T {hold1} 100 -10 0 0 0.4 0.4 {}
T {output inverter} 740 -210 0 0 0.4 0.4 {}
C {devices/ipin.sym} -520 -330 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -520 -290 0 0 {name=p2 lab=B}
C {devices/opin.sym} -560 -250 0 0 {name=p3 lab=Y}
C {devices/iopin.sym} -560 -210 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -560 -170 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -280 0 0 {name=MP2
l=0.13u
w=0.96u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -180 0 0 {name=MP1
l=0.13u
w=0.96u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -260 -280 0 0 {name=l1 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} -100 -280 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -260 -180 0 0 {name=l3 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} -100 -180 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -180 -330 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -100 -230 0 1 {name=l6 sig_type=std_logic lab=ps}
C {devices/lab_pin.sym} -180 -130 0 0 {name=l7 sig_type=std_logic lab=ZN}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 80 0 0 {name=MN1
l=0.13u
w=0.48u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 180 0 0 {name=MN2
l=0.13u
w=0.48u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -260 80 0 0 {name=l8 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} -100 80 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -260 180 0 0 {name=l10 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} -100 180 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -180 30 0 0 {name=l12 sig_type=std_logic lab=ZN}
C {devices/lab_pin.sym} -100 130 0 1 {name=l13 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} -180 230 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -280 0 0 {name=MP4
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -280 0 0 {name=MP5
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -180 0 0 {name=MP3
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 100 -280 0 0 {name=l15 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 260 -280 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 340 -280 0 0 {name=l17 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 500 -280 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 -180 0 0 {name=l19 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 260 -180 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 -330 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 -230 0 1 {name=l22 sig_type=std_logic lab=ph}
C {devices/lab_pin.sym} 180 -130 0 0 {name=l23 sig_type=std_logic lab=ZN}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 80 0 0 {name=MN3
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 180 0 0 {name=MN4
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 180 0 0 {name=MN5
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 100 80 0 0 {name=l24 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 260 80 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 100 180 0 0 {name=l26 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 260 180 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 340 180 0 0 {name=l28 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 500 180 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 30 0 0 {name=l30 sig_type=std_logic lab=ZN}
C {devices/lab_pin.sym} 500 130 0 1 {name=l31 sig_type=std_logic lab=nh}
C {devices/lab_pin.sym} 180 230 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -60 0 0 {name=MP6
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 40 0 0 {name=MN6
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 940 -60 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 940 40 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 -110 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 90 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1000 -10 0 1 {name=l37 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 760 -10 0 0 {name=l38 sig_type=std_logic lab=ZN}
