v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Junction areas: as and ad stay 0, so the kit subcircuits fill them in from z1 and z2.} 0 -300 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=WD}
C {devices/ipin.sym} -400 -170 0 0 {name=p2 lab=WM}
C {devices/ipin.sym} -400 -140 0 0 {name=p3 lab=WE}
C {devices/opin.sym} -400 -110 0 0 {name=p4 lab=BL0}
C {devices/opin.sym} -400 -80 0 0 {name=p5 lab=BL0B}
C {devices/opin.sym} -400 -50 0 0 {name=p6 lab=BL1}
C {devices/opin.sym} -400 -20 0 0 {name=p7 lab=BL1B}
C {devices/iopin.sym} -400 10 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p9 lab=VSS}

T {WRITE ENABLE BUFFERS} 0 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPW1 w=1.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives four 2.0u enable gates} 0 260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 170 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 lab=WE}
C {devices/lab_pin.sym} 20 230 0 0 {name=l3 lab=WEB}
C {devices/lab_pin.sym} 20 200 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MNW1 w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the PMOS width} 300 260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 170 0 0 {name=l5 lab=WEB}
C {devices/lab_pin.sym} 280 200 0 0 {name=l6 lab=WE}
C {devices/lab_pin.sym} 320 230 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 320 200 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MPW2 w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives four 1.5u enable gates} 600 260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 170 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 580 200 0 0 {name=l10 lab=WEB}
C {devices/lab_pin.sym} 620 230 0 0 {name=l11 lab=WEI}
C {devices/lab_pin.sym} 620 200 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MNW2 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the PMOS width} 900 260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 170 0 0 {name=l13 lab=WEI}
C {devices/lab_pin.sym} 880 200 0 0 {name=l14 lab=WEB}
C {devices/lab_pin.sym} 920 230 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 920 200 0 0 {name=l16 lab=VSS}

T {DATA, Q0 = WD} 0 400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPD w=1.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives the BL0 driver, the Q0 inverter and the XNOR} 0 660 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 570 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} -20 600 0 0 {name=l18 lab=WD}
C {devices/lab_pin.sym} 20 630 0 0 {name=l19 lab=Q0B}
C {devices/lab_pin.sym} 20 600 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MND w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the PMOS width} 300 660 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 570 0 0 {name=l21 lab=Q0B}
C {devices/lab_pin.sym} 280 600 0 0 {name=l22 lab=WD}
C {devices/lab_pin.sym} 320 630 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 320 600 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MPQ0 w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives the BL0B driver and the XNOR} 600 660 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 570 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 580 600 0 0 {name=l26 lab=Q0B}
C {devices/lab_pin.sym} 620 630 0 0 {name=l27 lab=Q0}
C {devices/lab_pin.sym} 620 600 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MNQ0 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the PMOS width} 900 660 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 570 0 0 {name=l29 lab=Q0}
C {devices/lab_pin.sym} 880 600 0 0 {name=l30 lab=Q0B}
C {devices/lab_pin.sym} 920 630 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 920 600 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MPM w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {only two XNOR gates to drive} 1200 660 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l34 lab=WM}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l35 lab=WMB}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MNM w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the PMOS width} 1500 660 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l37 lab=WMB}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l38 lab=WM}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l40 lab=VSS}

T {MASK, Q1B = WD XNOR WM AS AOI22, Q1 = NOT Q1B} 0 800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPX1 w=1.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pair, twice the lone inverter width} 0 1060 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 970 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l42 lab=WD}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l43 lab=PX}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1000 0 0 {name=MPX2 w=1.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {parallel with MPX1} 300 1060 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 970 0 0 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l46 lab=WMB}
C {devices/lab_pin.sym} 320 1030 0 0 {name=l47 lab=PX}
C {devices/lab_pin.sym} 320 1000 0 0 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1000 0 0 {name=MPX3 w=1.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pair with MPX1 or MPX2} 600 1060 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 970 0 0 {name=l49 lab=PX}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l50 lab=Q0B}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l51 lab=Q1B}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1000 0 0 {name=MPX4 w=1.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {parallel with MPX3} 900 1060 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 970 0 0 {name=l53 lab=PX}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l54 lab=WM}
C {devices/lab_pin.sym} 920 1030 0 0 {name=l55 lab=Q1B}
C {devices/lab_pin.sym} 920 1000 0 0 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=MNX1 w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {series pair, twice the lone inverter width} 1200 1060 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l57 lab=Q1B}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l58 lab=WD}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l59 lab=NX1}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1000 0 0 {name=MNX2 w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {WD and not WM branch} 1500 1060 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 970 0 0 {name=l61 lab=NX1}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l62 lab=WMB}
C {devices/lab_pin.sym} 1520 1030 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1520 1000 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1000 0 0 {name=MNX3 w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {not WD and WM branch} 1800 1060 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 970 0 0 {name=l65 lab=Q1B}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l66 lab=Q0B}
C {devices/lab_pin.sym} 1820 1030 0 0 {name=l67 lab=NX2}
C {devices/lab_pin.sym} 1820 1000 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1000 0 0 {name=MNX4 w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {series with MNX3} 2100 1060 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2120 970 0 0 {name=l69 lab=NX2}
C {devices/lab_pin.sym} 2080 1000 0 0 {name=l70 lab=WM}
C {devices/lab_pin.sym} 2120 1030 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 2120 1000 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1000 0 0 {name=MPQ1 w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives the BL1B driver} 2400 1060 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 970 0 0 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 2380 1000 0 0 {name=l74 lab=Q1B}
C {devices/lab_pin.sym} 2420 1030 0 0 {name=l75 lab=Q1}
C {devices/lab_pin.sym} 2420 1000 0 0 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1000 0 0 {name=MNQ1 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the PMOS width} 2700 1060 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2720 970 0 0 {name=l77 lab=Q1}
C {devices/lab_pin.sym} 2680 1000 0 0 {name=l78 lab=Q1B}
C {devices/lab_pin.sym} 2720 1030 0 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 2720 1000 0 0 {name=l80 lab=VSS}

T {BL0 DRIVER, TRISTATE WHILE WE IS LOW} 0 1200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MP0D w=2.0u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked pair, only restores the high bitline} 0 1460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l81 lab=VDD}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l82 lab=Q0B}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l83 lab=P0}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1400 0 0 {name=MP0E w=2.0u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1370 0 0 {name=l85 lab=P0}
C {devices/lab_pin.sym} 280 1400 0 0 {name=l86 lab=WEB}
C {devices/lab_pin.sym} 320 1430 0 0 {name=l87 lab=BL0}
C {devices/lab_pin.sym} 320 1400 0 0 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1400 0 0 {name=MN0E w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked pair, pulls BL low through 8 rows, carries the write} 600 1460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 1370 0 0 {name=l89 lab=BL0}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l90 lab=WEI}
C {devices/lab_pin.sym} 620 1430 0 0 {name=l91 lab=N0}
C {devices/lab_pin.sym} 620 1400 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1400 0 0 {name=MN0D w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1370 0 0 {name=l93 lab=N0}
C {devices/lab_pin.sym} 880 1400 0 0 {name=l94 lab=Q0B}
C {devices/lab_pin.sym} 920 1430 0 0 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 920 1400 0 0 {name=l96 lab=VSS}

T {BL0B DRIVER, TRISTATE WHILE WE IS LOW} 0 1600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MP0BD w=2.0u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as BL0 driver} 0 1860 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l97 lab=VDD}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l98 lab=Q0}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l99 lab=P0B}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1800 0 0 {name=MP0BE w=2.0u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1770 0 0 {name=l101 lab=P0B}
C {devices/lab_pin.sym} 280 1800 0 0 {name=l102 lab=WEB}
C {devices/lab_pin.sym} 320 1830 0 0 {name=l103 lab=BL0B}
C {devices/lab_pin.sym} 320 1800 0 0 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1800 0 0 {name=MN0BE w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as BL0 driver} 600 1860 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 1770 0 0 {name=l105 lab=BL0B}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l106 lab=WEI}
C {devices/lab_pin.sym} 620 1830 0 0 {name=l107 lab=N0B}
C {devices/lab_pin.sym} 620 1800 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1800 0 0 {name=MN0BD w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1770 0 0 {name=l109 lab=N0B}
C {devices/lab_pin.sym} 880 1800 0 0 {name=l110 lab=Q0}
C {devices/lab_pin.sym} 920 1830 0 0 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 920 1800 0 0 {name=l112 lab=VSS}

T {BL1 DRIVER, TRISTATE WHILE WE IS LOW} 0 2000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=MP1D w=2.0u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as BL0 driver} 0 2260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 2170 0 0 {name=l113 lab=VDD}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l114 lab=Q1B}
C {devices/lab_pin.sym} 20 2230 0 0 {name=l115 lab=P1}
C {devices/lab_pin.sym} 20 2200 0 0 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2200 0 0 {name=MP1E w=2.0u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 2170 0 0 {name=l117 lab=P1}
C {devices/lab_pin.sym} 280 2200 0 0 {name=l118 lab=WEB}
C {devices/lab_pin.sym} 320 2230 0 0 {name=l119 lab=BL1}
C {devices/lab_pin.sym} 320 2200 0 0 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2200 0 0 {name=MN1E w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as BL0 driver} 600 2260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 2170 0 0 {name=l121 lab=BL1}
C {devices/lab_pin.sym} 580 2200 0 0 {name=l122 lab=WEI}
C {devices/lab_pin.sym} 620 2230 0 0 {name=l123 lab=N1}
C {devices/lab_pin.sym} 620 2200 0 0 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2200 0 0 {name=MN1D w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 2170 0 0 {name=l125 lab=N1}
C {devices/lab_pin.sym} 880 2200 0 0 {name=l126 lab=Q1B}
C {devices/lab_pin.sym} 920 2230 0 0 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 920 2200 0 0 {name=l128 lab=VSS}

T {BL1B DRIVER, TRISTATE WHILE WE IS LOW} 0 2400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=MP1BD w=2.0u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as BL0 driver} 0 2660 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 2570 0 0 {name=l129 lab=VDD}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l130 lab=Q1}
C {devices/lab_pin.sym} 20 2630 0 0 {name=l131 lab=P1B}
C {devices/lab_pin.sym} 20 2600 0 0 {name=l132 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2600 0 0 {name=MP1BE w=2.0u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 2570 0 0 {name=l133 lab=P1B}
C {devices/lab_pin.sym} 280 2600 0 0 {name=l134 lab=WEB}
C {devices/lab_pin.sym} 320 2630 0 0 {name=l135 lab=BL1B}
C {devices/lab_pin.sym} 320 2600 0 0 {name=l136 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2600 0 0 {name=MN1BE w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as BL0 driver} 600 2660 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 2570 0 0 {name=l137 lab=BL1B}
C {devices/lab_pin.sym} 580 2600 0 0 {name=l138 lab=WEI}
C {devices/lab_pin.sym} 620 2630 0 0 {name=l139 lab=N1B}
C {devices/lab_pin.sym} 620 2600 0 0 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2600 0 0 {name=MN1BD w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 2570 0 0 {name=l141 lab=N1B}
C {devices/lab_pin.sym} 880 2600 0 0 {name=l142 lab=Q1}
C {devices/lab_pin.sym} 920 2630 0 0 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 920 2600 0 0 {name=l144 lab=VSS}
