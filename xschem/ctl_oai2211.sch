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
C {devices/ipin.sym} -400 -110 0 0 {name=p4 lab=D}
C {devices/ipin.sym} -400 -80 0 0 {name=p5 lab=E}
C {devices/ipin.sym} -400 -50 0 0 {name=p6 lab=F}
C {devices/opin.sym} -400 -20 0 0 {name=p7 lab=Y}
C {devices/iopin.sym} -400 10 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p9 lab=VSS}
T {PULL-UP} 0 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPA w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {the line pairs only release the gate, which the launch does anyway} 0 60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=XA}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=Y}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPB w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=B}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=XA}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPC w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=XC}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=C}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=Y}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPD w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=D}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=XC}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPE w=2.0u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {the launch clears the accept latch through E and F} 1200 60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=E}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 lab=Y}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MPF w=2.0u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=F}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l23 lab=Y}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=VDD}
T {PULL-DOWN STACK, THE LINE PAIRS NEAREST THE OUTPUT} 0 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNA w=2.4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {four deep} 0 460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 370 0 0 {name=l25 lab=Y}
C {devices/lab_pin.sym} -20 400 0 0 {name=l26 lab=A}
C {devices/lab_pin.sym} 20 430 0 0 {name=l27 lab=X1}
C {devices/lab_pin.sym} 20 400 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MNB w=2.4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 0 {name=l29 lab=Y}
C {devices/lab_pin.sym} 280 400 0 0 {name=l30 lab=B}
C {devices/lab_pin.sym} 320 430 0 0 {name=l31 lab=X1}
C {devices/lab_pin.sym} 320 400 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MNC w=2.4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=l33 lab=X1}
C {devices/lab_pin.sym} 580 400 0 0 {name=l34 lab=C}
C {devices/lab_pin.sym} 620 430 0 0 {name=l35 lab=X2}
C {devices/lab_pin.sym} 620 400 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=MND w=2.4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 0 {name=l37 lab=X1}
C {devices/lab_pin.sym} 880 400 0 0 {name=l38 lab=D}
C {devices/lab_pin.sym} 920 430 0 0 {name=l39 lab=X2}
C {devices/lab_pin.sym} 920 400 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MNE w=2.4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l41 lab=X2}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l42 lab=E}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l43 lab=X3}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=MNF w=2.4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l45 lab=X3}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l46 lab=F}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l48 lab=VSS}
