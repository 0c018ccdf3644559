v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -260 -400 -220 -400 {}
N -180 -400 -100 -400 {}
N -180 -450 -180 -430 {}
N -180 -370 -180 -350 {}
N -260 -260 -220 -260 {}
N -180 -260 -100 -260 {}
N -180 -310 -180 -290 {}
N -180 -230 -180 -210 {}
N -260 -120 -220 -120 {}
N -180 -120 -100 -120 {}
N -180 -170 -180 -150 {}
N -180 -90 -180 -70 {}
N -260 20 -220 20 {}
N -180 20 -100 20 {}
N -180 -30 -180 -10 {}
N -180 50 -180 70 {}
N 60 -400 100 -400 {}
N 140 -400 220 -400 {}
N 140 -450 140 -430 {}
N 140 -370 140 -350 {}
N 60 -260 100 -260 {}
N 140 -260 220 -260 {}
N 140 -310 140 -290 {}
N 140 -230 140 -210 {}
N 60 -120 100 -120 {}
N 140 -120 220 -120 {}
N 140 -170 140 -150 {}
N 140 -90 140 -70 {}
N 380 -400 420 -400 {}
N 460 -400 540 -400 {}
N 460 -450 460 -430 {}
N 460 -370 460 -350 {}
N 380 -260 420 -260 {}
N 460 -260 540 -260 {}
N 460 -310 460 -290 {}
N 460 -230 460 -210 {}
N 380 -120 420 -120 {}
N 460 -120 540 -120 {}
N 460 -170 460 -150 {}
N 460 -90 460 -70 {}
N 380 20 420 20 {}
N 460 20 540 20 {}
N 460 -30 460 -10 {}
N 460 50 460 70 {}
N 700 -400 740 -400 {}
N 780 -400 860 -400 {}
N 780 -450 780 -430 {}
N 780 -370 780 -350 {}
N 1020 -400 1060 -400 {}
N 1100 -400 1180 -400 {}
N 1100 -450 1100 -430 {}
N 1100 -370 1100 -350 {}
N -260 300 -220 300 {}
N -180 300 -100 300 {}
N -180 250 -180 270 {}
N -180 330 -180 350 {}
N -260 440 -220 440 {}
N -180 440 -100 440 {}
N -180 390 -180 410 {}
N -180 470 -180 490 {}
N -260 580 -220 580 {}
N -180 580 -100 580 {}
N -180 530 -180 550 {}
N -180 610 -180 630 {}
N -260 720 -220 720 {}
N -180 720 -100 720 {}
N -180 670 -180 690 {}
N -180 750 -180 770 {}
N 60 300 100 300 {}
N 140 300 220 300 {}
N 140 250 140 270 {}
N 140 330 140 350 {}
N 60 440 100 440 {}
N 140 440 220 440 {}
N 140 390 140 410 {}
N 140 470 140 490 {}
N 60 580 100 580 {}
N 140 580 220 580 {}
N 140 530 140 550 {}
N 140 610 140 630 {}
N 60 720 100 720 {}
N 140 720 220 720 {}
N 140 670 140 690 {}
N 140 750 140 770 {}
N 380 300 420 300 {}
N 460 300 540 300 {}
N 460 250 460 270 {}
N 460 330 460 350 {}
N 380 440 420 440 {}
N 460 440 540 440 {}
N 460 390 460 410 {}
N 460 470 460 490 {}
N 380 580 420 580 {}
N 460 580 540 580 {}
N 460 530 460 550 {}
N 460 610 460 630 {}
N 380 720 420 720 {}
N 460 720 540 720 {}
N 460 670 460 690 {}
N 460 750 460 770 {}
N 1020 300 1060 300 {}
N 1100 300 1180 300 {}
N 1100 250 1100 270 {}
N 1100 330 1100 350 {}
T {ports} -640 -480 0 0 0.4 0.4 {}
T {set} -260 -480 0 0 0.4 0.4 {}
T {hold0} 380 -480 0 0 0.4 0.4 {}
T {reset} -260 240 0 0 0.4 0.4 {}
T {hold1} 60 240 0 0 0.4 0.4 {}
T {output inverter} 1000 -480 0 0 0.4 0.4 {}
C {devices/ipin.sym} -580 -400 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -580 -360 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -580 -320 0 0 {name=p3 lab=C}
C {devices/ipin.sym} -580 -280 0 0 {name=p4 lab=D}
C {devices/opin.sym} -620 -240 0 0 {name=p5 lab=Y}
C {devices/iopin.sym} -620 -200 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -620 -160 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -400 0 0 {name=MPS1
l=0.13u
w=0.90u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -260 -400 0 0 {name=l1 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} -100 -400 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -180 -450 0 0 {name=l3 sig_type=std_logic lab=ps1}
C {devices/lab_pin.sym} -180 -350 0 0 {name=l4 sig_type=std_logic lab=ZN}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -260 0 0 {name=MPS2
l=0.13u
w=0.90u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -260 -260 0 0 {name=l5 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} -100 -260 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -180 -310 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -180 -210 0 0 {name=l8 sig_type=std_logic lab=ps1}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -120 0 0 {name=MPS3
l=0.13u
w=0.90u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -260 -120 0 0 {name=l9 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} -100 -120 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -180 -170 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -180 -70 0 0 {name=l12 sig_type=std_logic lab=ps1}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 20 0 0 {name=MPS4
l=0.13u
w=0.90u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -260 20 0 0 {name=l13 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} -100 20 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -180 -30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -180 70 0 0 {name=l16 sig_type=std_logic lab=ps1}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -400 0 0 {name=MPS5
l=0.13u
w=0.90u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 60 -400 0 0 {name=l17 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 140 -450 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 140 -350 0 0 {name=l20 sig_type=std_logic lab=ps2}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -260 0 0 {name=MPS6
l=0.13u
w=0.90u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 60 -260 0 0 {name=l21 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 220 -260 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 140 -310 0 0 {name=l23 sig_type=std_logic lab=ps2}
C {devices/lab_pin.sym} 140 -210 0 0 {name=l24 sig_type=std_logic lab=ps3}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -120 0 0 {name=MPS7
l=0.13u
w=0.90u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 60 -120 0 0 {name=l25 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 220 -120 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 140 -170 0 0 {name=l27 sig_type=std_logic lab=ps3}
C {devices/lab_pin.sym} 140 -70 0 0 {name=l28 sig_type=std_logic lab=ZN}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -400 0 0 {name=MPHY
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l29 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 540 -400 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 460 -450 0 0 {name=l31 sig_type=std_logic lab=ph}
C {devices/lab_pin.sym} 460 -350 0 0 {name=l32 sig_type=std_logic lab=ZN}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -260 0 0 {name=MPH1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -260 0 0 {name=l33 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 540 -260 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 460 -310 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 460 -210 0 0 {name=l36 sig_type=std_logic lab=ph}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -120 0 0 {name=MPH2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -120 0 0 {name=l37 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 540 -120 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 460 -170 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 460 -70 0 0 {name=l40 sig_type=std_logic lab=ph}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 20 0 0 {name=MPH3
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 380 20 0 0 {name=l41 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 540 20 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 460 -30 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 460 70 0 0 {name=l44 sig_type=std_logic lab=ph}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -400 0 0 {name=MPH4
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 700 -400 0 0 {name=l45 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 860 -400 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 -450 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 -350 0 0 {name=l48 sig_type=std_logic lab=ph}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -400 0 0 {name=MPI
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -400 0 0 {name=l49 sig_type=std_logic lab=ZN}
C {devices/lab_pin.sym} 1180 -400 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1100 -450 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1100 -350 0 0 {name=l52 sig_type=std_logic lab=Y}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 300 0 0 {name=MNR1
l=0.13u
w=0.48u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -260 300 0 0 {name=l53 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} -100 300 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -180 250 0 0 {name=l55 sig_type=std_logic lab=ZN}
C {devices/lab_pin.sym} -180 350 0 0 {name=l56 sig_type=std_logic lab=ns1}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 440 0 0 {name=MNR2
l=0.13u
w=0.48u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -260 440 0 0 {name=l57 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} -100 440 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -180 390 0 0 {name=l59 sig_type=std_logic lab=ns1}
C {devices/lab_pin.sym} -180 490 0 0 {name=l60 sig_type=std_logic lab=ns2}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 580 0 0 {name=MNR3
l=0.13u
w=0.48u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -260 580 0 0 {name=l61 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} -100 580 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -180 530 0 0 {name=l63 sig_type=std_logic lab=ns2}
C {devices/lab_pin.sym} -180 630 0 0 {name=l64 sig_type=std_logic lab=ns3}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 720 0 0 {name=MNR4
l=0.13u
w=0.48u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -260 720 0 0 {name=l65 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} -100 720 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -180 670 0 0 {name=l67 sig_type=std_logic lab=ns3}
C {devices/lab_pin.sym} -180 770 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 300 0 0 {name=MNHY
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 60 300 0 0 {name=l69 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 220 300 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 140 250 0 0 {name=l71 sig_type=std_logic lab=ZN}
C {devices/lab_pin.sym} 140 350 0 0 {name=l72 sig_type=std_logic lab=nh1}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 440 0 0 {name=MNH1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 60 440 0 0 {name=l73 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 220 440 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 140 390 0 0 {name=l75 sig_type=std_logic lab=nh1}
C {devices/lab_pin.sym} 140 490 0 0 {name=l76 sig_type=std_logic lab=nh2}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 580 0 0 {name=MNH2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 60 580 0 0 {name=l77 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 220 580 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 140 530 0 0 {name=l79 sig_type=std_logic lab=nh1}
C {devices/lab_pin.sym} 140 630 0 0 {name=l80 sig_type=std_logic lab=nh3}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 720 0 0 {name=MNH3
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 60 720 0 0 {name=l81 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 220 720 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 140 670 0 0 {name=l83 sig_type=std_logic lab=nh3}
C {devices/lab_pin.sym} 140 770 0 0 {name=l84 sig_type=std_logic lab=nh4}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 300 0 0 {name=MNH4
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 380 300 0 0 {name=l85 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 540 300 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 250 0 0 {name=l87 sig_type=std_logic lab=nh4}
C {devices/lab_pin.sym} 460 350 0 0 {name=l88 sig_type=std_logic lab=nh2}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 440 0 0 {name=MNH5
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 380 440 0 0 {name=l89 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 540 440 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 390 0 0 {name=l91 sig_type=std_logic lab=nh2}
C {devices/lab_pin.sym} 460 490 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 580 0 0 {name=MNH6
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 380 580 0 0 {name=l93 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 540 580 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 530 0 0 {name=l95 sig_type=std_logic lab=nh2}
C {devices/lab_pin.sym} 460 630 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 720 0 0 {name=MNH7
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 380 720 0 0 {name=l97 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 540 720 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 670 0 0 {name=l99 sig_type=std_logic lab=nh2}
C {devices/lab_pin.sym} 460 770 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 300 0 0 {name=MNI
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l101 sig_type=std_logic lab=ZN}
C {devices/lab_pin.sym} 1180 300 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 250 0 0 {name=l103 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1100 350 0 0 {name=l104 sig_type=std_logic lab=VSS}
