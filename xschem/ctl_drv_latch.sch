v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {as and ad are left at 0, the kit subcircuits derive junction areas from z1 and z2.} 0 -300 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -400 -170 0 0 {name=p2 lab=B}
C {devices/opin.sym} -400 -140 0 0 {name=p3 lab=Y}
C {devices/iopin.sym} -400 -110 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 -80 0 0 {name=p5 lab=VSS}
T {PULL-UP} 0 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPA w=6.0u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {eight match latches and 4.8 fF of wire, 100 ps edges at slow} 0 60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=Y}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPB w=6.0u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=B}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=Y}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=VDD}
T {PULL-DOWN STACK} 0 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNA w=5.0u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {two in series} 0 460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 370 0 0 {name=l9 lab=Y}
C {devices/lab_pin.sym} -20 400 0 0 {name=l10 lab=A}
C {devices/lab_pin.sym} 20 430 0 0 {name=l11 lab=X}
C {devices/lab_pin.sym} 20 400 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MNB w=5.0u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 0 {name=l13 lab=X}
C {devices/lab_pin.sym} 280 400 0 0 {name=l14 lab=B}
C {devices/lab_pin.sym} 320 430 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 320 400 0 0 {name=l16 lab=VSS}
