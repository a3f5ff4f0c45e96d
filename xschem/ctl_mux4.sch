v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {as and ad are left at 0, the kit subcircuits derive junction areas from z1 and z2.} 0 -300 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=D0}
C {devices/ipin.sym} -400 -170 0 0 {name=p2 lab=D1}
C {devices/ipin.sym} -400 -140 0 0 {name=p3 lab=D2}
C {devices/ipin.sym} -400 -110 0 0 {name=p4 lab=D3}
C {devices/ipin.sym} -400 -80 0 0 {name=p5 lab=S0}
C {devices/ipin.sym} -400 -50 0 0 {name=p6 lab=S1}
C {devices/opin.sym} -400 -20 0 0 {name=p7 lab=Y}
C {devices/iopin.sym} -400 10 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p9 lab=VSS}

T {SELECT COMPLEMENTS} 0 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPS0 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum, the codes are static during a search} 0 60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=S0}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=S0B}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNS0 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum, the codes are static during a search} 300 60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=S0B}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=S0}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPS1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum, the codes are static during a search} 600 60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=S1}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=S1B}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MNS1 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum, the codes are static during a search} 900 60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=S1B}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=S1}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}

T {FIRST LEVEL, S0 PICKS WITHIN EACH PAIR} 0 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MN0 w=0.45u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {passes the falling edge} 0 460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 370 0 0 {name=l17 lab=D0}
C {devices/lab_pin.sym} -20 400 0 0 {name=l18 lab=S0B}
C {devices/lab_pin.sym} 20 430 0 0 {name=l19 lab=M0}
C {devices/lab_pin.sym} 20 400 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=MP0 w=0.9u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {twice the NMOS, the rising edge is the timed one} 300 460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 370 0 0 {name=l21 lab=D0}
C {devices/lab_pin.sym} 280 400 0 0 {name=l22 lab=S0}
C {devices/lab_pin.sym} 320 430 0 0 {name=l23 lab=M0}
C {devices/lab_pin.sym} 320 400 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MN1 w=0.45u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {passes the falling edge} 600 460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 370 0 0 {name=l25 lab=D1}
C {devices/lab_pin.sym} 580 400 0 0 {name=l26 lab=S0}
C {devices/lab_pin.sym} 620 430 0 0 {name=l27 lab=M0}
C {devices/lab_pin.sym} 620 400 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=MP1 w=0.9u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {twice the NMOS, the rising edge is the timed one} 900 460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 370 0 0 {name=l29 lab=D1}
C {devices/lab_pin.sym} 880 400 0 0 {name=l30 lab=S0B}
C {devices/lab_pin.sym} 920 430 0 0 {name=l31 lab=M0}
C {devices/lab_pin.sym} 920 400 0 0 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MN2 w=0.45u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {passes the falling edge} 1200 460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l33 lab=D2}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l34 lab=S0B}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l35 lab=M1}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=MP2 w=0.9u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {twice the NMOS, the rising edge is the timed one} 1500 460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l37 lab=D2}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l38 lab=S0}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l39 lab=M1}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=MN3 w=0.45u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {passes the falling edge} 1800 460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 370 0 0 {name=l41 lab=D3}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l42 lab=S0}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l43 lab=M1}
C {devices/lab_pin.sym} 1820 400 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 400 0 0 {name=MP3 w=0.9u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {twice the NMOS, the rising edge is the timed one} 2100 460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2120 370 0 0 {name=l45 lab=D3}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l46 lab=S0B}
C {devices/lab_pin.sym} 2120 430 0 0 {name=l47 lab=M1}
C {devices/lab_pin.sym} 2120 400 0 0 {name=l48 lab=VDD}

T {SECOND LEVEL, S1 PICKS THE PAIR} 0 600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MN4 w=0.45u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {passes the falling edge} 0 860 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 770 0 0 {name=l49 lab=M0}
C {devices/lab_pin.sym} -20 800 0 0 {name=l50 lab=S1B}
C {devices/lab_pin.sym} 20 830 0 0 {name=l51 lab=Y}
C {devices/lab_pin.sym} 20 800 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 800 0 0 {name=MP4 w=0.9u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {twice the NMOS, the rising edge is the timed one} 300 860 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 770 0 0 {name=l53 lab=M0}
C {devices/lab_pin.sym} 280 800 0 0 {name=l54 lab=S1}
C {devices/lab_pin.sym} 320 830 0 0 {name=l55 lab=Y}
C {devices/lab_pin.sym} 320 800 0 0 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MN5 w=0.45u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {passes the falling edge} 600 860 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 770 0 0 {name=l57 lab=M1}
C {devices/lab_pin.sym} 580 800 0 0 {name=l58 lab=S1}
C {devices/lab_pin.sym} 620 830 0 0 {name=l59 lab=Y}
C {devices/lab_pin.sym} 620 800 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 800 0 0 {name=MP5 w=0.9u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {twice the NMOS, the rising edge is the timed one} 900 860 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 770 0 0 {name=l61 lab=M1}
C {devices/lab_pin.sym} 880 800 0 0 {name=l62 lab=S1B}
C {devices/lab_pin.sym} 920 830 0 0 {name=l63 lab=Y}
C {devices/lab_pin.sym} 920 800 0 0 {name=l64 lab=VDD}
