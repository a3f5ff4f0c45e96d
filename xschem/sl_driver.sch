v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Junction areas: as and ad stay 0, so the kit subcircuits fill them in from z1 and z2.} 0 -300 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=KEY}
C {devices/ipin.sym} -400 -170 0 0 {name=p2 lab=KEYEN}
C {devices/opin.sym} -400 -140 0 0 {name=p3 lab=SL}
C {devices/opin.sym} -400 -110 0 0 {name=p4 lab=SLB}
C {devices/iopin.sym} -400 -80 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 -50 0 0 {name=p6 lab=VSS}

T {KEYEN COMPLEMENT} 0 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPE w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {small, it only clocks four gates} 0 60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=KEYEN}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=KEYENB}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNE w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=KEYENB}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=KEYEN}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}

T {KEY LATCH, INPUT CLOCKED INVERTER OPEN WHILE KEYEN IS HIGH} 0 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPI w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked pair, twice the width of a lone inverter} 0 460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 370 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -20 400 0 0 {name=l10 lab=KEY}
C {devices/lab_pin.sym} 20 430 0 0 {name=l11 lab=PI}
C {devices/lab_pin.sym} 20 400 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=MPIC w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 0 {name=l13 lab=PI}
C {devices/lab_pin.sym} 280 400 0 0 {name=l14 lab=KEYENB}
C {devices/lab_pin.sym} 320 430 0 0 {name=l15 lab=KB}
C {devices/lab_pin.sym} 320 400 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MNIC w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=l17 lab=KB}
C {devices/lab_pin.sym} 580 400 0 0 {name=l18 lab=KEYEN}
C {devices/lab_pin.sym} 620 430 0 0 {name=l19 lab=NI}
C {devices/lab_pin.sym} 620 400 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=MNI w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 0 {name=l21 lab=NI}
C {devices/lab_pin.sym} 880 400 0 0 {name=l22 lab=KEY}
C {devices/lab_pin.sym} 920 430 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 920 400 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MPF w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {forward inverter, drives the SL chain and the feedback gates} 1200 460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l26 lab=KB}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l27 lab=K}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=MNF w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l29 lab=K}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l30 lab=KB}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l32 lab=VSS}

T {KEY LATCH, FEEDBACK CLOCKED INVERTER CLOSED WHILE KEYEN IS LOW} 0 600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPB w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum, it only holds KB} 0 860 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 770 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} -20 800 0 0 {name=l34 lab=K}
C {devices/lab_pin.sym} 20 830 0 0 {name=l35 lab=PB}
C {devices/lab_pin.sym} 20 800 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 800 0 0 {name=MPBC w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 770 0 0 {name=l37 lab=PB}
C {devices/lab_pin.sym} 280 800 0 0 {name=l38 lab=KEYEN}
C {devices/lab_pin.sym} 320 830 0 0 {name=l39 lab=KB}
C {devices/lab_pin.sym} 320 800 0 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MNBC w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 0 {name=l41 lab=KB}
C {devices/lab_pin.sym} 580 800 0 0 {name=l42 lab=KEYENB}
C {devices/lab_pin.sym} 620 830 0 0 {name=l43 lab=NB}
C {devices/lab_pin.sym} 620 800 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=MNB w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 770 0 0 {name=l45 lab=NB}
C {devices/lab_pin.sym} 880 800 0 0 {name=l46 lab=K}
C {devices/lab_pin.sym} 920 830 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 920 800 0 0 {name=l48 lab=VSS}

T {SL CHAIN, THREE STAGES FROM KB} 0 1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPS1 w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {taper stage} 0 1260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l50 lab=K}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l51 lab=SLI}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=MNS1 w=0.4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1170 0 0 {name=l53 lab=SLI}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l54 lab=K}
C {devices/lab_pin.sym} 320 1230 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=MPS2 w=2.0u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {driver for eight gates and the wire} 600 1260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l58 lab=SLI}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l59 lab=SL}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1200 0 0 {name=MNS2 w=1.0u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1170 0 0 {name=l61 lab=SL}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l62 lab=SLI}
C {devices/lab_pin.sym} 920 1230 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 920 1200 0 0 {name=l64 lab=VSS}

T {SLB CHAIN, TWO STAGES FROM KB} 0 1400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MPR1 w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {taper stage} 0 1660 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l65 lab=VDD}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l66 lab=KB}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l67 lab=SLBI}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1600 0 0 {name=MNR1 w=0.4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1570 0 0 {name=l69 lab=SLBI}
C {devices/lab_pin.sym} 280 1600 0 0 {name=l70 lab=KB}
C {devices/lab_pin.sym} 320 1630 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 320 1600 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1600 0 0 {name=MPR2 w=2.0u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same driver as SL} 600 1660 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 1570 0 0 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 580 1600 0 0 {name=l74 lab=SLBI}
C {devices/lab_pin.sym} 620 1630 0 0 {name=l75 lab=SLB}
C {devices/lab_pin.sym} 620 1600 0 0 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1600 0 0 {name=MNR2 w=1.0u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1570 0 0 {name=l77 lab=SLB}
C {devices/lab_pin.sym} 880 1600 0 0 {name=l78 lab=SLBI}
C {devices/lab_pin.sym} 920 1630 0 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 920 1600 0 0 {name=l80 lab=VSS}
