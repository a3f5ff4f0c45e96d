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
C {devices/opin.sym} -400 -110 0 0 {name=p4 lab=RMLOUT}
C {devices/opin.sym} -400 -80 0 0 {name=p7 lab=CHK}
C {devices/iopin.sym} -400 -50 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 -20 0 0 {name=p8 lab=VCHK}
C {devices/iopin.sym} -400 10 0 0 {name=p6 lab=VSS}

T {PRECHARGE PATH} 0 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {precharges the reference ML at slow in about 0.68 ns, and every 0.2 um less adds about 0.1 ns} 0 60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=P1G}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPI2 w=4.0u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {four times a data row's I2 at the same skew, for the reference's share of the detect spread} 0 860 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 770 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} -20 800 0 0 {name=l18 lab=SN}
C {devices/lab_pin.sym} 20 830 0 0 {name=l19 lab=SNB}
C {devices/lab_pin.sym} 20 800 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=MNI2A w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 770 0 0 {name=l21 lab=SNB}
C {devices/lab_pin.sym} 280 800 0 0 {name=l22 lab=SN}
C {devices/lab_pin.sym} 320 830 0 0 {name=l23 lab=X2}
C {devices/lab_pin.sym} 320 800 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MNI2B w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MNRS w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clears SN at once, so a matching row's SN does not wait for N1 and the ML reset, and is wide enough for the cut-off sampler on SN} 600 1260 0 0 0.2 0.2 {}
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

T {OUTPUT BUFFER} 0 1800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MPB1 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NMOS as wide as the PMOS, so the rising I2 output is seen early in detect} 0 2060 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1970 0 0 {name=l45 lab=VDD}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l46 lab=SNB}
C {devices/lab_pin.sym} 20 2030 0 0 {name=l47 lab=SNBUF}
C {devices/lab_pin.sym} 20 2000 0 0 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2000 0 0 {name=MNB1 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1970 0 0 {name=l49 lab=SNBUF}
C {devices/lab_pin.sym} 280 2000 0 0 {name=l50 lab=SNB}
C {devices/lab_pin.sym} 320 2030 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 320 2000 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=MPB2 w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives about 2 fF of RMLOUT wire and 2 um of control gate} 0 2260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 2170 0 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l54 lab=SNBUF}
C {devices/lab_pin.sym} 20 2230 0 0 {name=l55 lab=RMLOUT}
C {devices/lab_pin.sym} 20 2200 0 0 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2200 0 0 {name=MNB2 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 2170 0 0 {name=l57 lab=RMLOUT}
C {devices/lab_pin.sym} 280 2200 0 0 {name=l58 lab=SNBUF}
C {devices/lab_pin.sym} 320 2230 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 320 2200 0 0 {name=l60 lab=VSS}
T {CHK SAMPLER} 0 2400 0 0 0.3 0.3 {}
T {the data rows' sampler, so CHK follows the reference's SN through the same switching level} 0 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=MPS w=0.15u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {wide NMOS against a long PMOS, so the sampler switches low on SN} 0 2660 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 2570 0 0 {name=l101 lab=VDD}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l102 lab=SN}
C {devices/lab_pin.sym} 20 2630 0 0 {name=l103 lab=LOW}
C {devices/lab_pin.sym} 20 2600 0 0 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2600 0 0 {name=MNS w=1.0u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 2570 0 0 {name=l105 lab=LOW}
C {devices/lab_pin.sym} 280 2600 0 0 {name=l106 lab=SN}
C {devices/lab_pin.sym} 320 2630 0 0 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 320 2600 0 0 {name=l108 lab=VSS}

T {CHK DRIVER} 0 2800 0 0 0.3 0.3 {}
T {tapered on its own supply, for nine cut-off gates and the wire over nine rows} 0 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3000 0 0 {name=MPDA w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2970 0 0 {name=l230 lab=VCHK}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l231 lab=LOW}
C {devices/lab_pin.sym} 20 3030 0 0 {name=l232 lab=CHKA}
C {devices/lab_pin.sym} 20 3000 0 0 {name=l233 lab=VCHK}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3000 0 0 {name=MNDA w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 2970 0 0 {name=l234 lab=CHKA}
C {devices/lab_pin.sym} 280 3000 0 0 {name=l235 lab=LOW}
C {devices/lab_pin.sym} 320 3030 0 0 {name=l236 lab=VSS}
C {devices/lab_pin.sym} 320 3000 0 0 {name=l237 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3200 0 0 {name=MPDB w=1.0u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3170 0 0 {name=l232 lab=VCHK}
C {devices/lab_pin.sym} -20 3200 0 0 {name=l233 lab=CHKA}
C {devices/lab_pin.sym} 20 3230 0 0 {name=l234 lab=CHKB}
C {devices/lab_pin.sym} 20 3200 0 0 {name=l235 lab=VCHK}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3200 0 0 {name=MNDB w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 3170 0 0 {name=l236 lab=CHKB}
C {devices/lab_pin.sym} 280 3200 0 0 {name=l237 lab=CHKA}
C {devices/lab_pin.sym} 320 3230 0 0 {name=l238 lab=VSS}
C {devices/lab_pin.sym} 320 3200 0 0 {name=l239 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3400 0 0 {name=MPDC w=2.4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3370 0 0 {name=l234 lab=VCHK}
C {devices/lab_pin.sym} -20 3400 0 0 {name=l235 lab=CHKB}
C {devices/lab_pin.sym} 20 3430 0 0 {name=l236 lab=CHK}
C {devices/lab_pin.sym} 20 3400 0 0 {name=l237 lab=VCHK}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3400 0 0 {name=MNDC w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 3370 0 0 {name=l238 lab=CHK}
C {devices/lab_pin.sym} 280 3400 0 0 {name=l239 lab=CHKB}
C {devices/lab_pin.sym} 320 3430 0 0 {name=l240 lab=VSS}
C {devices/lab_pin.sym} 320 3400 0 0 {name=l241 lab=VSS}

T {P1 GATE SWITCH} 0 3800 0 0 0.3 0.3 {}
T {the data rows' pass gate and pull-up, held on, so P1 sees the same gate network} 0 3840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4000 0 0 {name=MNT w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3970 0 0 {name=l301 lab=PRE_N}
C {devices/lab_pin.sym} -20 4000 0 0 {name=l302 lab=VDD}
C {devices/lab_pin.sym} 20 4030 0 0 {name=l303 lab=P1G}
C {devices/lab_pin.sym} 20 4000 0 0 {name=l304 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 4000 0 0 {name=MPT w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 3970 0 0 {name=l305 lab=PRE_N}
C {devices/lab_pin.sym} 280 4000 0 0 {name=l306 lab=VSS}
C {devices/lab_pin.sym} 320 4030 0 0 {name=l307 lab=P1G}
C {devices/lab_pin.sym} 320 4000 0 0 {name=l308 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 4000 0 0 {name=MPU w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 3970 0 0 {name=l309 lab=VDD}
C {devices/lab_pin.sym} 580 4000 0 0 {name=l310 lab=VDD}
C {devices/lab_pin.sym} 620 4030 0 0 {name=l311 lab=P1G}
C {devices/lab_pin.sym} 620 4000 0 0 {name=l312 lab=VDD}

T {SAMPLER RESET} 0 4400 0 0 0.3 0.3 {}
T {The long sampler PMOS takes about 1 ns to lift LOW after a match, so LOW is pulled up in the reset. Otherwise a CHK or a cut left over from the last search would meet the next precharge.} 0 4440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4600 0 0 {name=MPRI w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 4570 0 0 {name=l401 lab=VDD}
C {devices/lab_pin.sym} -20 4600 0 0 {name=l402 lab=MLRST}
C {devices/lab_pin.sym} 20 4630 0 0 {name=l403 lab=RST_N}
C {devices/lab_pin.sym} 20 4600 0 0 {name=l404 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 4600 0 0 {name=MNRI w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 4570 0 0 {name=l405 lab=RST_N}
C {devices/lab_pin.sym} 280 4600 0 0 {name=l406 lab=MLRST}
C {devices/lab_pin.sym} 320 4630 0 0 {name=l407 lab=VSS}
C {devices/lab_pin.sym} 320 4600 0 0 {name=l408 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 4600 0 0 {name=MPLR w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 4570 0 0 {name=l409 lab=VDD}
C {devices/lab_pin.sym} 580 4600 0 0 {name=l410 lab=RST_N}
C {devices/lab_pin.sym} 620 4630 0 0 {name=l411 lab=LOW}
C {devices/lab_pin.sym} 620 4600 0 0 {name=l412 lab=VDD}
