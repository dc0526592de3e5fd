v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {cmfb} -400 -500 0 0 0.6 0.6 {}
C {devices/ipin.sym} -380 -300 0 0 {name=p1 lab=OUTP}
C {devices/ipin.sym} -380 -260 0 0 {name=p2 lab=OUTN}
C {devices/opin.sym} -360 -220 0 0 {name=p3 lab=CMC}
C {devices/ipin.sym} -380 -180 0 0 {name=p4 lab=CMREF}
C {devices/ipin.sym} -380 -140 0 0 {name=p5 lab=VCM}
C {devices/ipin.sym} -380 -100 0 0 {name=p6 lab=PH1}
C {devices/ipin.sym} -380 -60 0 0 {name=p7 lab=PH1B}
C {devices/ipin.sym} -380 -20 0 0 {name=p8 lab=PH2}
C {devices/ipin.sym} -380 20 0 0 {name=p9 lab=PH2B}
C {devices/iopin.sym} -360 60 0 0 {name=p10 lab=VDD}
C {devices/iopin.sym} -360 100 0 0 {name=p11 lab=VSS}
T {Sense and refresh capacitors} -150 -470 0 0 0.4 0.4 {}
C {cells/mimarray/mimarray_u6p175_cmp2_cmn2_crp1_crn1.sym} 0 -300 0 0 {name=xcap}
C {devices/lab_pin.sym} 100 -380 0 1 {name=l12 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 100 -360 0 1 {name=l13 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 100 -340 0 1 {name=l14 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 100 -320 0 1 {name=l15 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 100 -300 0 1 {name=l16 sig_type=std_logic lab=RPT}
C {devices/lab_pin.sym} 100 -280 0 1 {name=l17 sig_type=std_logic lab=RPB}
C {devices/lab_pin.sym} 100 -260 0 1 {name=l18 sig_type=std_logic lab=RNT}
C {devices/lab_pin.sym} 100 -240 0 1 {name=l19 sig_type=std_logic lab=RNB}
C {devices/lab_pin.sym} 100 -220 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {Phase 1, refresh across sense} 450 -420 0 0 0.4 0.4 {}
C {cells/tgate/tgate_wn12_wp12_l0p35_f3.sym} 600 -300 0 0 {name=xs1}
C {devices/lab_pin.sym} 700 -330 0 1 {name=l21 sig_type=std_logic lab=RPT}
C {devices/lab_pin.sym} 700 -310 0 1 {name=l22 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 500 -330 0 0 {name=l23 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 500 -310 0 0 {name=l24 sig_type=std_logic lab=PH1B}
C {devices/lab_pin.sym} 700 -290 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 -270 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {cells/tgate/tgate_wn12_wp12_l0p35_f3.sym} 600 -100 0 0 {name=xs2}
C {devices/lab_pin.sym} 700 -130 0 1 {name=l27 sig_type=std_logic lab=RPB}
C {devices/lab_pin.sym} 700 -110 0 1 {name=l28 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 500 -130 0 0 {name=l29 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 500 -110 0 0 {name=l30 sig_type=std_logic lab=PH1B}
C {devices/lab_pin.sym} 700 -90 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 -70 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {cells/tgate/tgate_wn12_wp12_l0p35_f3.sym} 600 100 0 0 {name=xs3}
C {devices/lab_pin.sym} 700 70 0 1 {name=l33 sig_type=std_logic lab=RNT}
C {devices/lab_pin.sym} 700 90 0 1 {name=l34 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 500 70 0 0 {name=l35 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 500 90 0 0 {name=l36 sig_type=std_logic lab=PH1B}
C {devices/lab_pin.sym} 700 110 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 130 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {cells/tgate/tgate_wn12_wp12_l0p35_f3.sym} 600 300 0 0 {name=xs4}
C {devices/lab_pin.sym} 700 270 0 1 {name=l39 sig_type=std_logic lab=RNB}
C {devices/lab_pin.sym} 700 290 0 1 {name=l40 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 500 270 0 0 {name=l41 sig_type=std_logic lab=PH1}
C {devices/lab_pin.sym} 500 290 0 0 {name=l42 sig_type=std_logic lab=PH1B}
C {devices/lab_pin.sym} 700 310 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 330 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {Phase 2, refresh to CMREF and VCM} 1050 -420 0 0 0.4 0.4 {}
C {cells/tgate/tgate_wn12_wp12_l0p35_f3.sym} 1200 -300 0 0 {name=xs5}
C {devices/lab_pin.sym} 1300 -330 0 1 {name=l45 sig_type=std_logic lab=RPT}
C {devices/lab_pin.sym} 1300 -310 0 1 {name=l46 sig_type=std_logic lab=CMREF}
C {devices/lab_pin.sym} 1100 -330 0 0 {name=l47 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 1100 -310 0 0 {name=l48 sig_type=std_logic lab=PH2B}
C {devices/lab_pin.sym} 1300 -290 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1300 -270 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {cells/tgate/tgate_wn12_wp12_l0p35_f3.sym} 1200 -100 0 0 {name=xs6}
C {devices/lab_pin.sym} 1300 -130 0 1 {name=l51 sig_type=std_logic lab=RPB}
C {devices/lab_pin.sym} 1300 -110 0 1 {name=l52 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1100 -130 0 0 {name=l53 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 1100 -110 0 0 {name=l54 sig_type=std_logic lab=PH2B}
C {devices/lab_pin.sym} 1300 -90 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1300 -70 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {cells/tgate/tgate_wn12_wp12_l0p35_f3.sym} 1200 100 0 0 {name=xs7}
C {devices/lab_pin.sym} 1300 70 0 1 {name=l57 sig_type=std_logic lab=RNT}
C {devices/lab_pin.sym} 1300 90 0 1 {name=l58 sig_type=std_logic lab=CMREF}
C {devices/lab_pin.sym} 1100 70 0 0 {name=l59 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 1100 90 0 0 {name=l60 sig_type=std_logic lab=PH2B}
C {devices/lab_pin.sym} 1300 110 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1300 130 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {cells/tgate/tgate_wn12_wp12_l0p35_f3.sym} 1200 300 0 0 {name=xs8}
C {devices/lab_pin.sym} 1300 270 0 1 {name=l63 sig_type=std_logic lab=RNB}
C {devices/lab_pin.sym} 1300 290 0 1 {name=l64 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1100 270 0 0 {name=l65 sig_type=std_logic lab=PH2}
C {devices/lab_pin.sym} 1100 290 0 0 {name=l66 sig_type=std_logic lab=PH2B}
C {devices/lab_pin.sym} 1300 310 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1300 330 0 1 {name=l68 sig_type=std_logic lab=VSS}
