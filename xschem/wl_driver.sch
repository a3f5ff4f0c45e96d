v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Junction areas: as and ad stay 0, so the kit subcircuits fill them in from z1 and z2.} 0 -300 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=WLIN}
C {devices/ipin.sym} -400 -170 0 0 {name=p2 lab=WE}
C {devices/opin.sym} -400 -140 0 0 {name=p3 lab=WL}
C {devices/iopin.sym} -400 -110 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 -80 0 0 {name=p5 lab=VSS}

T {WORD SELECT NAND} 0 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPA w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {parallel pull-up, one device carries the rise} 0 260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 170 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 lab=WLIN}
C {devices/lab_pin.sym} 20 230 0 0 {name=l3 lab=WLB}
C {devices/lab_pin.sym} 20 200 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MPB w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as MPA} 300 260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 170 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 280 200 0 0 {name=l6 lab=WE}
C {devices/lab_pin.sym} 320 230 0 0 {name=l7 lab=WLB}
C {devices/lab_pin.sym} 320 200 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MNA w=1.0u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {series pair, wide enough to pull the driver gate down fast} 600 260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 170 0 0 {name=l9 lab=WLB}
C {devices/lab_pin.sym} 580 200 0 0 {name=l10 lab=WLIN}
C {devices/lab_pin.sym} 620 230 0 0 {name=l11 lab=NS}
C {devices/lab_pin.sym} 620 200 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MNB w=1.0u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as MNA} 900 260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 170 0 0 {name=l13 lab=NS}
C {devices/lab_pin.sym} 880 200 0 0 {name=l14 lab=WE}
C {devices/lab_pin.sym} 920 230 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 920 200 0 0 {name=l16 lab=VSS}

T {WORD-LINE DRIVER} 0 400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPW w=2.4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {32 access gates and 12 fF of wire} 0 660 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 570 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} -20 600 0 0 {name=l18 lab=WLB}
C {devices/lab_pin.sym} 20 630 0 0 {name=l19 lab=WL}
C {devices/lab_pin.sym} 20 600 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MNW w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the PMOS width, WL fall only ends the write} 300 660 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 570 0 0 {name=l21 lab=WL}
C {devices/lab_pin.sym} 280 600 0 0 {name=l22 lab=WLB}
C {devices/lab_pin.sym} 320 630 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 320 600 0 0 {name=l24 lab=VSS}
