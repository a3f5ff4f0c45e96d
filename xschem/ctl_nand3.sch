v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {as and ad are left at 0, the kit subcircuits derive junction areas from z1 and z2.} 0 -300 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -400 -170 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -400 -140 0 0 {name=p3 lab=C}
C {devices/opin.sym} -400 -110 0 0 {name=p4 lab=Y}
C {devices/iopin.sym} -400 -80 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 -50 0 0 {name=p6 lab=VSS}

T {PULL-UP} 0 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPA w=2.0u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives the 4.8 um input of the accept gate} 0 60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=Y}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPB w=2.0u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as MPA} 300 60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=B}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=Y}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPC w=2.0u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as MPA} 600 60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=C}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=Y}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=VDD}

T {PULL-DOWN STACK} 0 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNA w=2.4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {three in series} 0 460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 370 0 0 {name=l13 lab=Y}
C {devices/lab_pin.sym} -20 400 0 0 {name=l14 lab=A}
C {devices/lab_pin.sym} 20 430 0 0 {name=l15 lab=X1}
C {devices/lab_pin.sym} 20 400 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MNB w=2.4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {three in series} 300 460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 370 0 0 {name=l17 lab=X1}
C {devices/lab_pin.sym} 280 400 0 0 {name=l18 lab=B}
C {devices/lab_pin.sym} 320 430 0 0 {name=l19 lab=X2}
C {devices/lab_pin.sym} 320 400 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MNC w=2.4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {three in series} 600 460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 370 0 0 {name=l21 lab=X2}
C {devices/lab_pin.sym} 580 400 0 0 {name=l22 lab=C}
C {devices/lab_pin.sym} 620 430 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 620 400 0 0 {name=l24 lab=VSS}
