v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {as and ad are left at 0, the kit subcircuits derive junction areas from z1 and z2.} 0 -300 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=A}
C {devices/opin.sym} -400 -170 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} -400 -140 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -400 -110 0 0 {name=p4 lab=VSS}
T {FIRST STAGE} 0 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 w=2.4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {a third to a half of the output stage} 0 60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=M}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MN1 w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=M}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=A}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
T {OUTPUT STAGE} 0 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MP2 w=6.0u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {nine P1 gates and 5.4 fF of wire, 100 ps edges at slow} 0 460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 370 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -20 400 0 0 {name=l10 lab=M}
C {devices/lab_pin.sym} 20 430 0 0 {name=l11 lab=Y}
C {devices/lab_pin.sym} 20 400 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MN2 w=2.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 0 {name=l13 lab=Y}
C {devices/lab_pin.sym} 280 400 0 0 {name=l14 lab=M}
C {devices/lab_pin.sym} 320 430 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 320 400 0 0 {name=l16 lab=VSS}
