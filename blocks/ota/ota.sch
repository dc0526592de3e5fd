v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {ota} -400 -500 0 0 0.6 0.6 {}
C {devices/ipin.sym} -380 -300 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -380 -260 0 0 {name=p2 lab=INN}
C {devices/opin.sym} -360 -220 0 0 {name=p3 lab=OUTP}
C {devices/opin.sym} -360 -180 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} -380 -140 0 0 {name=p5 lab=CMC}
C {devices/opin.sym} -360 -100 0 0 {name=p6 lab=VCMI}
C {devices/iopin.sym} -360 -60 0 0 {name=p7 lab=IBIAS}
C {devices/ipin.sym} -380 -20 0 0 {name=p8 lab=RST}
C {devices/iopin.sym} -360 20 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -360 60 0 0 {name=p10 lab=VSS}
T {Tail and bias from IBIAS, VCMI replica} -150 -420 0 0 0.4 0.4 {}
C {cells/mirror/mirror_p_w80_l2_wc80_lc0p5_r1p6x0p2_f20_b20.sym} 0 -300 0 0 {name=xtail}
C {devices/lab_pin.sym} 100 -340 0 1 {name=l11 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 100 -320 0 1 {name=l12 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 100 -300 0 1 {name=l13 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 100 -280 0 1 {name=l14 sig_type=std_logic lab=REP}
C {devices/lab_pin.sym} 100 -260 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {cells/ccpair/ccpair_p_w16_l2_f4_abab.sym} 0 -80 0 0 {name=xcopy}
C {devices/lab_pin.sym} 100 -110 0 1 {name=l16 sig_type=std_logic lab=NREF}
C {devices/lab_pin.sym} 100 -90 0 1 {name=l17 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} -100 -110 0 0 {name=l18 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -100 -90 0 0 {name=l19 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 100 -70 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 -50 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {cells/mirror/mirror_n_w16_l2_wc16_lc0p5_r0p5x0p5_f8_b6.sym} 0 140 0 0 {name=xnbias}
C {devices/lab_pin.sym} 100 100 0 1 {name=l22 sig_type=std_logic lab=NREF}
C {devices/lab_pin.sym} 100 120 0 1 {name=l23 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 100 140 0 1 {name=l24 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 100 160 0 1 {name=l25 sig_type=std_logic lab=VCMI}
C {devices/lab_pin.sym} 100 180 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {cells/ccpair/ccpair_p_w8_l0p5_f4_abab.sym} 0 360 0 0 {name=xfol}
C {devices/lab_pin.sym} 100 330 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 100 350 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -100 330 0 0 {name=l29 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} -100 350 0 0 {name=l30 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 100 370 0 1 {name=l31 sig_type=std_logic lab=REP}
C {devices/lab_pin.sym} 100 390 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {cells/ccpair/ccpair_p_w4_l2_f4_abab.sym} 0 580 0 0 {name=xrep}
C {devices/lab_pin.sym} 100 550 0 1 {name=l33 sig_type=std_logic lab=VCMI}
C {devices/lab_pin.sym} 100 570 0 1 {name=l34 sig_type=std_logic lab=VCMI}
C {devices/lab_pin.sym} -100 550 0 0 {name=l35 sig_type=std_logic lab=VCMI}
C {devices/lab_pin.sym} -100 570 0 0 {name=l36 sig_type=std_logic lab=VCMI}
C {devices/lab_pin.sym} 100 590 0 1 {name=l37 sig_type=std_logic lab=REP}
C {devices/lab_pin.sym} 100 610 0 1 {name=l38 sig_type=std_logic lab=REP}
T {First stage, n-well on the tail} 450 -420 0 0 0.4 0.4 {}
C {cells/ccpair/ccpair_p_w48_l0p7_f8_abba.sym} 600 -300 0 0 {name=xpair}
C {devices/lab_pin.sym} 700 -330 0 1 {name=l39 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 700 -310 0 1 {name=l40 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 500 -330 0 0 {name=l41 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 500 -310 0 0 {name=l42 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 700 -290 0 1 {name=l43 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 700 -270 0 1 {name=l44 sig_type=std_logic lab=TAIL}
C {cells/ccpair/ccpair_n_w8_l2_f8_abba.sym} 600 -80 0 0 {name=xdio}
C {devices/lab_pin.sym} 700 -110 0 1 {name=l45 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 700 -90 0 1 {name=l46 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 500 -110 0 0 {name=l47 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 500 -90 0 0 {name=l48 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 700 -70 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 -50 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {cells/ccpair/ccpair_n_w7p6_l2_f8_abba.sym} 600 140 0 0 {name=xcross}
C {devices/lab_pin.sym} 700 110 0 1 {name=l51 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 700 130 0 1 {name=l52 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 500 110 0 0 {name=l53 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 500 130 0 0 {name=l54 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 700 150 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 170 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {Second stage and Miller capacitors} 1050 -420 0 0 0.4 0.4 {}
C {cells/ccpair/ccpair_n_w72_l2_f16_abba.sym} 1200 -300 0 0 {name=xcs}
C {devices/lab_pin.sym} 1300 -330 0 1 {name=l57 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1300 -310 0 1 {name=l58 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1100 -330 0 0 {name=l59 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1100 -310 0 0 {name=l60 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1300 -290 0 1 {name=l61 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1300 -270 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {cells/ccpair/ccpair_p_w256_l2_f32_abba.sym} 1200 -80 0 0 {name=xld}
C {devices/lab_pin.sym} 1300 -110 0 1 {name=l63 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1300 -90 0 1 {name=l64 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1100 -110 0 0 {name=l65 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 1100 -90 0 0 {name=l66 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 1300 -70 0 1 {name=l67 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 1300 -50 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {cells/mimarray/mimarray_u6p175_ccp18_ccn18.sym} 1200 140 0 0 {name=xcc}
C {devices/lab_pin.sym} 1300 100 0 1 {name=l69 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1300 120 0 1 {name=l70 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1300 140 0 1 {name=l71 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1300 160 0 1 {name=l72 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1300 180 0 1 {name=l73 sig_type=std_logic lab=VSS}
T {Output branches off while RST is high} 1650 -420 0 0 0.4 0.4 {}
C {cells/ccpair/ccpair_n_w32_l1_f8_abba.sym} 1800 -300 0 0 {name=xfoot}
C {devices/lab_pin.sym} 1900 -330 0 1 {name=l74 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1900 -310 0 1 {name=l75 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1700 -330 0 0 {name=l76 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 1700 -310 0 0 {name=l77 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 1900 -290 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1900 -270 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {cells/ccpair/ccpair_p_w48_l0p35_f8_abba.sym} 1800 -80 0 0 {name=xhead}
C {devices/lab_pin.sym} 1900 -110 0 1 {name=l80 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 1900 -90 0 1 {name=l81 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 1700 -110 0 0 {name=l82 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 1700 -90 0 0 {name=l83 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 1900 -70 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1900 -50 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {cells/logic/logic_inv_wn1_wp2_l0p35_f1.sym} 1800 140 0 0 {name=xinv}
C {devices/lab_pin.sym} 1700 120 0 0 {name=l86 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 1900 120 0 1 {name=l87 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 1900 140 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1900 160 0 1 {name=l89 sig_type=std_logic lab=VSS}
