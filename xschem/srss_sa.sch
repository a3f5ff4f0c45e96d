v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Junction areas: as and ad stay 0, so the kit subcircuits fill them in from z1 and z2.} 0 -300 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=ML}
C {devices/ipin.sym} -400 -170 0 0 {name=p2 lab=PRE_N}
C {devices/ipin.sym} -400 -140 0 0 {name=p3 lab=MLRST}
C {devices/opin.sym} -400 -110 0 0 {name=p4 lab=MLOUT}
C {devices/iopin.sym} -400 -80 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 -50 0 0 {name=p6 lab=VSS}

T {PRECHARGE PATH} 0 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {precharges the reference ML at slow in about 0.68 ns, and every 0.2 um less adds about 0.1 ns} 0 60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=PRE_N}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=SN}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MN1 w=2.6u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {L of 0.3 um gives the most current per gate area at slow, and 2.6 um carries twice the slow miss current} 300 60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=SN}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=CS}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=ML}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}

T {I1, SKEWED LOW} 0 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPI1 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long, sets VM(I1) low with MNI1 and keeps the gate on ML small} 0 460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 370 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -20 400 0 0 {name=l10 lab=ML}
C {devices/lab_pin.sym} 20 430 0 0 {name=l11 lab=CS}
C {devices/lab_pin.sym} 20 400 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MNI1 w=1.2u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long channel, low threshold} 300 460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 370 0 0 {name=l13 lab=CS}
C {devices/lab_pin.sym} 280 400 0 0 {name=l14 lab=ML}
C {devices/lab_pin.sym} 320 430 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 320 400 0 0 {name=l16 lab=VSS}

T {I2, SKEWED HIGH} 0 600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPI2 w=1.0u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {raises VM(I2) above I1 with little gate on SN} 0 860 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 770 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} -20 800 0 0 {name=l18 lab=SN}
C {devices/lab_pin.sym} 20 830 0 0 {name=l19 lab=MLOUT}
C {devices/lab_pin.sym} 20 800 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=MNI2A w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum stacked pull-down, highest threshold} 300 860 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 770 0 0 {name=l21 lab=MLOUT}
C {devices/lab_pin.sym} 280 800 0 0 {name=l22 lab=SN}
C {devices/lab_pin.sym} 320 830 0 0 {name=l23 lab=X2}
C {devices/lab_pin.sym} 320 800 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MNI2B w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 0 {name=l25 lab=X2}
C {devices/lab_pin.sym} 580 800 0 0 {name=l26 lab=SN}
C {devices/lab_pin.sym} 620 830 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 620 800 0 0 {name=l28 lab=VSS}

T {KEEPER AND RESET} 0 1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPK w=0.15u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {far above ML0 leakage, well below one miss} 0 1260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l30 lab=CS}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l31 lab=ML}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=MNR w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clears a keeper-held ML0 within the reset step at slow} 300 1260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 1170 0 0 {name=l33 lab=ML}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l34 lab=MLRST}
C {devices/lab_pin.sym} 320 1230 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MNRS w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clears SN at once, so a matching row's SN does not wait for N1 and the ML reset} 600 1260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l37 lab=SN}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l38 lab=MLRST}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l40 lab=VSS}

T {LOOP COMPENSATION} 0 1400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MNC w=1.0u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MOS capacitor on CS, halved with I1} 0 1660 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l41 lab=VSS}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l42 lab=CS}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l44 lab=VSS}
