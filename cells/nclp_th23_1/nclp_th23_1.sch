v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -260 -290 -220 -290 {}
N -180 -290 -100 -290 {}
N -180 -340 -180 -320 {}
N -180 -260 -180 -240 {}
N -40 -290 0 -290 {}
N 40 -290 120 -290 {}
N 40 -340 40 -320 {}
N 40 -260 40 -240 {}
N 180 -290 220 -290 {}
N 260 -290 340 -290 {}
N 260 -340 260 -320 {}
N 260 -260 260 -240 {}
N -260 -130 -220 -130 {}
N -180 -130 -100 -130 {}
N -180 -180 -180 -160 {}
N -180 -100 -180 -80 {}
N -40 -130 0 -130 {}
N 40 -130 120 -130 {}
N 40 -180 40 -160 {}
N 40 -100 40 -80 {}
N 500 -290 540 -290 {}
N 580 -290 660 -290 {}
N 580 -340 580 -320 {}
N 580 -260 580 -240 {}
N 720 -290 760 -290 {}
N 800 -290 880 -290 {}
N 800 -340 800 -320 {}
N 800 -260 800 -240 {}
N 940 -290 980 -290 {}
N 1020 -290 1100 -290 {}
N 1020 -340 1020 -320 {}
N 1020 -260 1020 -240 {}
N 500 -130 540 -130 {}
N 580 -130 660 -130 {}
N 580 -180 580 -160 {}
N 580 -100 580 -80 {}
N -260 150 -220 150 {}
N -180 150 -100 150 {}
N -180 100 -180 120 {}
N -180 180 -180 200 {}
N -40 150 0 150 {}
N 40 150 120 150 {}
N 40 100 40 120 {}
N 40 180 40 200 {}
N 180 150 220 150 {}
N 260 150 340 150 {}
N 260 100 260 120 {}
N 260 180 260 200 {}
N 500 150 540 150 {}
N 580 150 660 150 {}
N 580 100 580 120 {}
N 580 180 580 200 {}
N 720 150 760 150 {}
N 800 150 880 150 {}
N 800 100 800 120 {}
N 800 180 800 200 {}
N 940 150 980 150 {}
N 1020 150 1100 150 {}
N 1020 100 1020 120 {}
N 1020 180 1020 200 {}
N 500 310 540 310 {}
N 580 310 660 310 {}
N 580 260 580 280 {}
N 580 340 580 360 {}
N 720 310 760 310 {}
N 800 310 880 310 {}
N 800 260 800 280 {}
N 800 340 800 360 {}
N 940 310 980 310 {}
N 1020 310 1100 310 {}
N 1020 260 1020 280 {}
N 1020 340 1020 360 {}
N 1260 -50 1300 -50 {}
N 1340 -50 1420 -50 {}
N 1340 -100 1340 -80 {}
N 1340 -20 1340 0 {}
N 1260 110 1300 110 {}
N 1340 110 1420 110 {}
N 1340 60 1340 80 {}
N 1340 140 1340 160 {}
T {ports} -620 -400 0 0 0.4 0.4 {}
T {set} -260 -400 0 0 0.4 0.4 {}
T {hold0} 500 -400 0 0 0.4 0.4 {}
T {reset} -260 40 0 0 0.4 0.4 {}
T {hold1} 500 40 0 0 0.4 0.4 {}
T {output inverter} 1260 -160 0 0 0.4 0.4 {}
C {devices/ipin.sym} -560 -330 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -560 -290 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -560 -250 0 0 {name=p3 lab=C}
C {devices/opin.sym} -600 -210 0 0 {name=p4 lab=Y}
C {devices/iopin.sym} -600 -170 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -600 -130 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -290 0 0 {name=MPS1
l=0.13u
w=0.90u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -260 -290 0 0 {name=l1 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} -100 -290 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -180 -340 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -180 -240 0 0 {name=l4 sig_type=std_logic lab=ps1}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -290 0 0 {name=MPS2
l=0.13u
w=0.90u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -40 -290 0 0 {name=l5 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 120 -290 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 40 -340 0 0 {name=l7 sig_type=std_logic lab=ps1}
C {devices/lab_pin.sym} 40 -240 0 0 {name=l8 sig_type=std_logic lab=ZN}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -290 0 0 {name=MPS3
l=0.13u
w=0.90u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -290 0 0 {name=l9 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 340 -290 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 260 -340 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 260 -240 0 0 {name=l12 sig_type=std_logic lab=ps2}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -130 0 0 {name=MPS4
l=0.13u
w=0.90u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -260 -130 0 0 {name=l13 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} -100 -130 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -180 -180 0 0 {name=l15 sig_type=std_logic lab=ps2}
C {devices/lab_pin.sym} -180 -80 0 0 {name=l16 sig_type=std_logic lab=ZN}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -130 0 0 {name=MPS5
l=0.13u
w=0.90u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -40 -130 0 0 {name=l17 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 40 -180 0 0 {name=l19 sig_type=std_logic lab=ps2}
C {devices/lab_pin.sym} 40 -80 0 0 {name=l20 sig_type=std_logic lab=ZN}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -290 0 0 {name=MPH1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 500 -290 0 0 {name=l21 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 660 -290 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 -340 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 -240 0 0 {name=l24 sig_type=std_logic lab=ph}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -290 0 0 {name=MPH2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -290 0 0 {name=l25 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 880 -290 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 -340 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 -240 0 0 {name=l28 sig_type=std_logic lab=ph}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -290 0 0 {name=MPH3
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 940 -290 0 0 {name=l29 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 1100 -290 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 -340 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 -240 0 0 {name=l32 sig_type=std_logic lab=ph}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -130 0 0 {name=MPHY
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 500 -130 0 0 {name=l33 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 660 -130 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 -180 0 0 {name=l35 sig_type=std_logic lab=ph}
C {devices/lab_pin.sym} 580 -80 0 0 {name=l36 sig_type=std_logic lab=ZN}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 150 0 0 {name=MNR1
l=0.13u
w=0.54u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -260 150 0 0 {name=l37 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} -100 150 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -180 100 0 0 {name=l39 sig_type=std_logic lab=ZN}
C {devices/lab_pin.sym} -180 200 0 0 {name=l40 sig_type=std_logic lab=ns1}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 150 0 0 {name=MNR2
l=0.13u
w=0.54u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -40 150 0 0 {name=l41 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 120 150 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 40 100 0 0 {name=l43 sig_type=std_logic lab=ns1}
C {devices/lab_pin.sym} 40 200 0 0 {name=l44 sig_type=std_logic lab=ns2}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 150 0 0 {name=MNR3
l=0.13u
w=0.54u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 180 150 0 0 {name=l45 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 340 150 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 260 100 0 0 {name=l47 sig_type=std_logic lab=ns2}
C {devices/lab_pin.sym} 260 200 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 150 0 0 {name=MNHY
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 500 150 0 0 {name=l49 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 660 150 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 100 0 0 {name=l51 sig_type=std_logic lab=ZN}
C {devices/lab_pin.sym} 580 200 0 0 {name=l52 sig_type=std_logic lab=nh}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 150 0 0 {name=MNH1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 150 0 0 {name=l53 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 880 150 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 100 0 0 {name=l55 sig_type=std_logic lab=nh}
C {devices/lab_pin.sym} 800 200 0 0 {name=l56 sig_type=std_logic lab=nh1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 150 0 0 {name=MNH2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 940 150 0 0 {name=l57 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1100 150 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l59 sig_type=std_logic lab=nh1}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 310 0 0 {name=MNH3
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 500 310 0 0 {name=l61 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 660 310 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 260 0 0 {name=l63 sig_type=std_logic lab=nh2}
C {devices/lab_pin.sym} 580 360 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 310 0 0 {name=MNH4
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 310 0 0 {name=l65 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 880 310 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 260 0 0 {name=l67 sig_type=std_logic lab=nh}
C {devices/lab_pin.sym} 800 360 0 0 {name=l68 sig_type=std_logic lab=nh2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 310 0 0 {name=MNH5
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 940 310 0 0 {name=l69 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1100 310 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 260 0 0 {name=l71 sig_type=std_logic lab=nh}
C {devices/lab_pin.sym} 1020 360 0 0 {name=l72 sig_type=std_logic lab=nh2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -50 0 0 {name=MPI
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 -50 0 0 {name=l73 sig_type=std_logic lab=ZN}
C {devices/lab_pin.sym} 1420 -50 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1340 -100 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l76 sig_type=std_logic lab=Y}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 110 0 0 {name=MNI
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 110 0 0 {name=l77 sig_type=std_logic lab=ZN}
C {devices/lab_pin.sym} 1420 110 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1340 60 0 0 {name=l79 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1340 160 0 0 {name=l80 sig_type=std_logic lab=VSS}
