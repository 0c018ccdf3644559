v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -260 -760 -220 -760 {}
N -180 -760 -100 -760 {}
N -180 -810 -180 -790 {}
N -180 -730 -180 -710 {}
N -260 -620 -220 -620 {}
N -180 -620 -100 -620 {}
N -180 -670 -180 -650 {}
N -180 -590 -180 -570 {}
N -260 -480 -220 -480 {}
N -180 -480 -100 -480 {}
N -180 -530 -180 -510 {}
N -180 -450 -180 -430 {}
N -260 -340 -220 -340 {}
N -180 -340 -100 -340 {}
N -180 -390 -180 -370 {}
N -180 -310 -180 -290 {}
N -260 40 -220 40 {}
N -180 40 -100 40 {}
N -180 -10 -180 10 {}
N -180 70 -180 90 {}
N -260 180 -220 180 {}
N -180 180 -100 180 {}
N -180 130 -180 150 {}
N -180 210 -180 230 {}
N -260 320 -220 320 {}
N -180 320 -100 320 {}
N -180 270 -180 290 {}
N -180 350 -180 370 {}
N -260 460 -220 460 {}
N -180 460 -100 460 {}
N -180 410 -180 430 {}
N -180 490 -180 510 {}
N 140 -760 180 -760 {}
N 220 -760 300 -760 {}
N 220 -810 220 -790 {}
N 220 -730 220 -710 {}
N 360 -760 400 -760 {}
N 440 -760 520 -760 {}
N 440 -810 440 -790 {}
N 440 -730 440 -710 {}
N 580 -760 620 -760 {}
N 660 -760 740 -760 {}
N 660 -810 660 -790 {}
N 660 -730 660 -710 {}
N 800 -760 840 -760 {}
N 880 -760 960 -760 {}
N 880 -810 880 -790 {}
N 880 -730 880 -710 {}
N 140 -540 180 -540 {}
N 220 -540 300 -540 {}
N 220 -590 220 -570 {}
N 220 -510 220 -490 {}
N 140 40 180 40 {}
N 220 40 300 40 {}
N 220 -10 220 10 {}
N 220 70 220 90 {}
N 140 260 180 260 {}
N 220 260 300 260 {}
N 220 210 220 230 {}
N 220 290 220 310 {}
N 360 260 400 260 {}
N 440 260 520 260 {}
N 440 210 440 230 {}
N 440 290 440 310 {}
N 580 260 620 260 {}
N 660 260 740 260 {}
N 660 210 660 230 {}
N 660 290 660 310 {}
N 800 260 840 260 {}
N 880 260 960 260 {}
N 880 210 880 230 {}
N 880 290 880 310 {}
N 1140 -240 1180 -240 {}
N 1220 -240 1300 -240 {}
N 1220 -290 1220 -270 {}
N 1220 -210 1220 -190 {}
N 1140 -40 1180 -40 {}
N 1220 -40 1300 -40 {}
N 1220 -90 1220 -70 {}
N 1220 -10 1220 10 {}
T {set} -260 -880 0 0 0.4 0.4 {}
T {reset} -260 -80 0 0 0.4 0.4 {}
T {hold0} 140 -880 0 0 0.4 0.4 {}
T {hold1} 140 -80 0 0 0.4 0.4 {}
T {output inverter} 1140 -380 0 0 0.4 0.4 {}
T {ports} -620 -880 0 0 0.4 0.4 {}
C {devices/lab_pin.sym} -260 -760 0 0 {name=l1 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} -100 -760 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -180 -810 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -180 -710 0 0 {name=l4 sig_type=std_logic lab=ps3}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -760 0 0 {name=MPS4
l=0.13u
w=0.96u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -260 -620 0 0 {name=l5 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} -100 -620 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -180 -670 0 0 {name=l7 sig_type=std_logic lab=ps3}
C {devices/lab_pin.sym} -180 -570 0 0 {name=l8 sig_type=std_logic lab=ps2}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -620 0 0 {name=MPS3
l=0.13u
w=0.96u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -260 -480 0 0 {name=l9 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} -100 -480 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -180 -530 0 0 {name=l11 sig_type=std_logic lab=ps2}
C {devices/lab_pin.sym} -180 -430 0 0 {name=l12 sig_type=std_logic lab=ps1}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -480 0 0 {name=MPS2
l=0.13u
w=0.96u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -260 -340 0 0 {name=l13 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} -100 -340 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -180 -390 0 0 {name=l15 sig_type=std_logic lab=ps1}
C {devices/lab_pin.sym} -180 -290 0 0 {name=l16 sig_type=std_logic lab=ZN}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -340 0 0 {name=MPS1
l=0.13u
w=0.96u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -260 40 0 0 {name=l17 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} -100 40 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -180 -10 0 0 {name=l19 sig_type=std_logic lab=ZN}
C {devices/lab_pin.sym} -180 90 0 0 {name=l20 sig_type=std_logic lab=ns1}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 40 0 0 {name=MNR1
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -260 180 0 0 {name=l21 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} -100 180 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -180 130 0 0 {name=l23 sig_type=std_logic lab=ns1}
C {devices/lab_pin.sym} -180 230 0 0 {name=l24 sig_type=std_logic lab=ns2}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 180 0 0 {name=MNR2
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -260 320 0 0 {name=l25 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} -100 320 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -180 270 0 0 {name=l27 sig_type=std_logic lab=ns2}
C {devices/lab_pin.sym} -180 370 0 0 {name=l28 sig_type=std_logic lab=ns3}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 320 0 0 {name=MNR3
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -260 460 0 0 {name=l29 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} -100 460 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -180 410 0 0 {name=l31 sig_type=std_logic lab=ns3}
C {devices/lab_pin.sym} -180 510 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 460 0 0 {name=MNR4
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 -760 0 0 {name=l33 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 300 -760 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -810 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -710 0 0 {name=l36 sig_type=std_logic lab=ph}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -760 0 0 {name=MPH1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 360 -760 0 0 {name=l37 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 520 -760 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 -810 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 -710 0 0 {name=l40 sig_type=std_logic lab=ph}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -760 0 0 {name=MPH2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -760 0 0 {name=l41 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 740 -760 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 660 -810 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 660 -710 0 0 {name=l44 sig_type=std_logic lab=ph}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -760 0 0 {name=MPH3
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 800 -760 0 0 {name=l45 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 960 -760 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 -810 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 -710 0 0 {name=l48 sig_type=std_logic lab=ph}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -760 0 0 {name=MPH4
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 -540 0 0 {name=l49 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 300 -540 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -590 0 0 {name=l51 sig_type=std_logic lab=ph}
C {devices/lab_pin.sym} 220 -490 0 0 {name=l52 sig_type=std_logic lab=ZN}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -540 0 0 {name=MPHY
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 40 0 0 {name=l53 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 300 40 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 -10 0 0 {name=l55 sig_type=std_logic lab=ZN}
C {devices/lab_pin.sym} 220 90 0 0 {name=l56 sig_type=std_logic lab=nh}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 40 0 0 {name=MNHY
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 260 0 0 {name=l57 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 300 260 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 210 0 0 {name=l59 sig_type=std_logic lab=nh}
C {devices/lab_pin.sym} 220 310 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 260 0 0 {name=MNH1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 360 260 0 0 {name=l61 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 520 260 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 210 0 0 {name=l63 sig_type=std_logic lab=nh}
C {devices/lab_pin.sym} 440 310 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 260 0 0 {name=MNH2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 260 0 0 {name=l65 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 740 260 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 660 210 0 0 {name=l67 sig_type=std_logic lab=nh}
C {devices/lab_pin.sym} 660 310 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 260 0 0 {name=MNH3
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 800 260 0 0 {name=l69 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 960 260 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 210 0 0 {name=l71 sig_type=std_logic lab=nh}
C {devices/lab_pin.sym} 880 310 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 260 0 0 {name=MNH4
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 -240 0 0 {name=l73 sig_type=std_logic lab=ZN}
C {devices/lab_pin.sym} 1300 -240 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 -290 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 -190 0 0 {name=l76 sig_type=std_logic lab=Y}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -240 0 0 {name=MPI
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 -40 0 0 {name=l77 sig_type=std_logic lab=ZN}
C {devices/lab_pin.sym} 1300 -40 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 -90 0 0 {name=l79 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1220 10 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -40 0 0 {name=MNI
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/ipin.sym} -560 -820 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -560 -780 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -560 -740 0 0 {name=p3 lab=C}
C {devices/ipin.sym} -560 -700 0 0 {name=p4 lab=D}
C {devices/opin.sym} -600 -660 0 0 {name=p5 lab=Y}
C {devices/iopin.sym} -600 -620 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -600 -580 0 0 {name=p7 lab=VSS}
