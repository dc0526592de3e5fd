v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {ota_loop} -400 -500 0 0 0.6 0.6 {}
T {Supplies, VCM and phase levels} -400 -420 0 0 0.4 0.4 {}
C {devices/vsource.sym} -300 -300 0 0 {name=Vvcm value="dc \{vcm\}"}
C {devices/lab_pin.sym} -300 -330 3 0 {name=l1 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -300 -270 1 0 {name=l2 sig_type=std_logic lab=0}
C {devices/vsource.sym} -100 -300 0 0 {name=Vrst value="dc 0"}
C {devices/lab_pin.sym} -100 -330 3 0 {name=l3 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} -100 -270 1 0 {name=l4 sig_type=std_logic lab=0}
C {devices/vsource.sym} 100 -300 0 0 {name=Vlo value="dc 0"}
C {devices/lab_pin.sym} 100 -330 3 0 {name=l5 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 100 -270 1 0 {name=l6 sig_type=std_logic lab=0}
C {devices/vsource.sym} 300 -300 0 0 {name=Vhi value="dc \{vdd\}"}
C {devices/lab_pin.sym} 300 -330 3 0 {name=l7 sig_type=std_logic lab=hi}
C {devices/lab_pin.sym} 300 -270 1 0 {name=l8 sig_type=std_logic lab=0}
T {1. First integrator in phase 2, the specification's network} -400 180 0 0 0.4 0.4 {}
C {devices/vsource.sym} -400 300 0 0 {name=Vdd1 value="dc \{vdd\}"}
C {devices/lab_pin.sym} -400 270 3 0 {name=l9 sig_type=std_logic lab=vdd1}
C {devices/lab_pin.sym} -400 330 1 0 {name=l10 sig_type=std_logic lab=0}
C {devices/isource.sym} -250 300 0 0 {name=Ib1 value="dc 10u"}
C {devices/lab_pin.sym} -250 270 3 0 {name=l11 sig_type=std_logic lab=ib1}
C {devices/lab_pin.sym} -250 330 1 0 {name=l12 sig_type=std_logic lab=0}
C {blocks/ota/ota.sym} 100 350 0 0 {name=XOTA1}
C {devices/lab_pin.sym} 0 300 0 0 {name=l13 sig_type=std_logic lab=ginp1}
C {devices/lab_pin.sym} 0 320 0 0 {name=l14 sig_type=std_logic lab=inn1}
C {devices/lab_pin.sym} 200 300 0 1 {name=l15 sig_type=std_logic lab=outp1}
C {devices/lab_pin.sym} 200 320 0 1 {name=l16 sig_type=std_logic lab=outn1}
C {devices/lab_pin.sym} 0 340 0 0 {name=l17 sig_type=std_logic lab=cmc1}
C {devices/lab_pin.sym} 200 340 0 1 {name=l18 sig_type=std_logic lab=vcmi1}
C {devices/lab_pin.sym} 200 360 0 1 {name=l19 sig_type=std_logic lab=ib1}
C {devices/lab_pin.sym} 0 360 0 0 {name=l20 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 200 380 0 1 {name=l21 sig_type=std_logic lab=vdd1}
C {devices/lab_pin.sym} 200 400 0 1 {name=l22 sig_type=std_logic lab=0}
C {blocks/cmfb/cmfb.sym} 600 350 0 0 {name=XCM1}
C {devices/lab_pin.sym} 500 280 0 0 {name=l23 sig_type=std_logic lab=outp1}
C {devices/lab_pin.sym} 500 300 0 0 {name=l24 sig_type=std_logic lab=outn1}
C {devices/lab_pin.sym} 700 280 0 1 {name=l25 sig_type=std_logic lab=cmy1}
C {devices/lab_pin.sym} 500 320 0 0 {name=l26 sig_type=std_logic lab=ib1}
C {devices/lab_pin.sym} 500 340 0 0 {name=l27 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 500 360 0 0 {name=l28 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 500 380 0 0 {name=l29 sig_type=std_logic lab=hi}
C {devices/lab_pin.sym} 500 400 0 0 {name=l30 sig_type=std_logic lab=hi}
C {devices/lab_pin.sym} 500 420 0 0 {name=l31 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 700 300 0 1 {name=l32 sig_type=std_logic lab=vdd1}
C {devices/lab_pin.sym} 700 320 0 1 {name=l33 sig_type=std_logic lab=0}
C {cells/mimarray/mimarray_u6p175_cs1p10_cs1n10_cf1p25_cf1n25.sym} 1100 350 0 0 {name=XC1}
C {devices/lab_pin.sym} 1200 270 0 1 {name=l34 sig_type=std_logic lab=inp1}
C {devices/lab_pin.sym} 1200 290 0 1 {name=l35 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 1200 310 0 1 {name=l36 sig_type=std_logic lab=inn1}
C {devices/lab_pin.sym} 1200 330 0 1 {name=l37 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 1200 350 0 1 {name=l38 sig_type=std_logic lab=inp1}
C {devices/lab_pin.sym} 1200 370 0 1 {name=l39 sig_type=std_logic lab=xn1}
C {devices/lab_pin.sym} 1200 390 0 1 {name=l40 sig_type=std_logic lab=inn1}
C {devices/lab_pin.sym} 1200 410 0 1 {name=l41 sig_type=std_logic lab=xp1}
C {devices/lab_pin.sym} 1200 430 0 1 {name=l42 sig_type=std_logic lab=0}
C {devices/capa.sym} 1900 700 0 0 {name=Cwp1 value="\{cw\}"}
C {devices/lab_pin.sym} 1900 670 3 0 {name=l43 sig_type=std_logic lab=xp1}
C {devices/lab_pin.sym} 1900 730 1 0 {name=l44 sig_type=std_logic lab=0}
C {devices/capa.sym} 2050 700 0 0 {name=Cwn1 value="\{cw\}"}
C {devices/lab_pin.sym} 2050 670 3 0 {name=l45 sig_type=std_logic lab=xn1}
C {devices/lab_pin.sym} 2050 730 1 0 {name=l46 sig_type=std_logic lab=0}
C {devices/vsource.sym} -400 700 0 0 {name=Vpp1 value="dc 0 ac 0"}
C {devices/lab_pin.sym} -400 670 3 0 {name=l47 sig_type=std_logic lab=xp1}
C {devices/lab_pin.sym} -400 730 1 0 {name=l48 sig_type=std_logic lab=outp1}
C {devices/vsource.sym} -250 700 0 0 {name=Vpn1 value="dc 0 ac 0"}
C {devices/lab_pin.sym} -250 670 3 0 {name=l49 sig_type=std_logic lab=xn1}
C {devices/lab_pin.sym} -250 730 1 0 {name=l50 sig_type=std_logic lab=outn1}
C {devices/isource.sym} -100 700 0 0 {name=Ipp1 value="dc 0 ac 0"}
C {devices/lab_pin.sym} -100 670 3 0 {name=l51 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -100 730 1 0 {name=l52 sig_type=std_logic lab=xp1}
C {devices/isource.sym} 50 700 0 0 {name=Ipn1 value="dc 0 ac 0"}
C {devices/lab_pin.sym} 50 670 3 0 {name=l53 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 50 730 1 0 {name=l54 sig_type=std_logic lab=xn1}
C {devices/vsource.sym} 200 700 0 0 {name=Vpc1 value="dc 0 ac 0"}
C {devices/lab_pin.sym} 200 670 3 0 {name=l55 sig_type=std_logic lab=cmc1}
C {devices/lab_pin.sym} 200 730 1 0 {name=l56 sig_type=std_logic lab=cmy1}
C {devices/isource.sym} 350 700 0 0 {name=Ipc1 value="dc 0 ac 0"}
C {devices/lab_pin.sym} 350 670 3 0 {name=l57 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 350 730 1 0 {name=l58 sig_type=std_logic lab=cmc1}
C {devices/vsource.sym} 500 700 0 0 {name=Vn1 value="dc 0 ac 0"}
C {devices/lab_pin.sym} 500 670 3 0 {name=l240 sig_type=std_logic lab=ginp1}
C {devices/lab_pin.sym} 500 730 1 0 {name=l241 sig_type=std_logic lab=inp1}
C {devices/vsource.sym} -400 1100 0 0 {name=Vswp1 value="dc 0"}
C {devices/lab_pin.sym} -400 1070 3 0 {name=l59 sig_type=std_logic lab=swp1}
C {devices/lab_pin.sym} -400 1130 1 0 {name=l60 sig_type=std_logic lab=vcmi1}
C {devices/vsource.sym} -250 1100 0 0 {name=Vswn1 value="dc 0"}
C {devices/lab_pin.sym} -250 1070 3 0 {name=l61 sig_type=std_logic lab=swn1}
C {devices/lab_pin.sym} -250 1130 1 0 {name=l62 sig_type=std_logic lab=vcmi1}
C {devices/vcvs.sym} -50 1100 0 0 {name=Etp1 value=0.5}
C {devices/lab_pin.sym} -50 1070 3 0 {name=l63 sig_type=std_logic lab=tp1}
C {devices/lab_pin.sym} -50 1130 1 0 {name=l64 sig_type=std_logic lab=swp1}
C {devices/lab_pin.sym} -90 1080 0 0 {name=l65 sig_type=std_logic lab=xn1}
C {devices/lab_pin.sym} -90 1120 0 0 {name=l66 sig_type=std_logic lab=xp1}
C {devices/vcvs.sym} 150 1100 0 0 {name=Etn1 value=0.5}
C {devices/lab_pin.sym} 150 1070 3 0 {name=l67 sig_type=std_logic lab=tn1}
C {devices/lab_pin.sym} 150 1130 1 0 {name=l68 sig_type=std_logic lab=swn1}
C {devices/lab_pin.sym} 110 1080 0 0 {name=l69 sig_type=std_logic lab=xp1}
C {devices/lab_pin.sym} 110 1120 0 0 {name=l70 sig_type=std_logic lab=xn1}
C {devices/res.sym} 300 1100 0 0 {name=Rtp1 value="1e12 noisy=0"}
C {devices/lab_pin.sym} 300 1070 3 0 {name=l71 sig_type=std_logic lab=tp1}
C {devices/lab_pin.sym} 300 1130 1 0 {name=l72 sig_type=std_logic lab=inp1}
C {devices/res.sym} 450 1100 0 0 {name=Rtn1 value="1e12 noisy=0"}
C {devices/lab_pin.sym} 450 1070 3 0 {name=l73 sig_type=std_logic lab=tn1}
C {devices/lab_pin.sym} 450 1130 1 0 {name=l74 sig_type=std_logic lab=inn1}
C {devices/bsource.sym} 650 1100 0 0 {name=Btc1 VAR=V FUNC="v(ib1) + (v(xp1) + v(xn1)) / 2 - v(vcm)" m=1}
C {devices/lab_pin.sym} 650 1070 3 0 {name=l75 sig_type=std_logic lab=tc1}
C {devices/lab_pin.sym} 650 1130 1 0 {name=l76 sig_type=std_logic lab=0}
C {devices/ind.sym} 850 1100 0 0 {name=Ltc1 value="1e12"}
C {devices/lab_pin.sym} 850 1070 3 0 {name=l77 sig_type=std_logic lab=tc1}
C {devices/lab_pin.sym} 850 1130 1 0 {name=l78 sig_type=std_logic lab=cmc1}
T {2. First integrator in phase 1, Cf1 alone, driving Cu2} -400 1480 0 0 0.4 0.4 {}
C {devices/vsource.sym} -400 1600 0 0 {name=Vdd2 value="dc \{vdd\}"}
C {devices/lab_pin.sym} -400 1570 3 0 {name=l79 sig_type=std_logic lab=vdd2}
C {devices/lab_pin.sym} -400 1630 1 0 {name=l80 sig_type=std_logic lab=0}
C {devices/isource.sym} -250 1600 0 0 {name=Ib2 value="dc 10u"}
C {devices/lab_pin.sym} -250 1570 3 0 {name=l81 sig_type=std_logic lab=ib2}
C {devices/lab_pin.sym} -250 1630 1 0 {name=l82 sig_type=std_logic lab=0}
C {blocks/ota/ota.sym} 100 1650 0 0 {name=XOTA2}
C {devices/lab_pin.sym} 0 1600 0 0 {name=l83 sig_type=std_logic lab=inp2}
C {devices/lab_pin.sym} 0 1620 0 0 {name=l84 sig_type=std_logic lab=inn2}
C {devices/lab_pin.sym} 200 1600 0 1 {name=l85 sig_type=std_logic lab=outp2}
C {devices/lab_pin.sym} 200 1620 0 1 {name=l86 sig_type=std_logic lab=outn2}
C {devices/lab_pin.sym} 0 1640 0 0 {name=l87 sig_type=std_logic lab=cmc2}
C {devices/lab_pin.sym} 200 1640 0 1 {name=l88 sig_type=std_logic lab=vcmi2}
C {devices/lab_pin.sym} 200 1660 0 1 {name=l89 sig_type=std_logic lab=ib2}
C {devices/lab_pin.sym} 0 1660 0 0 {name=l90 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 200 1680 0 1 {name=l91 sig_type=std_logic lab=vdd2}
C {devices/lab_pin.sym} 200 1700 0 1 {name=l92 sig_type=std_logic lab=0}
C {blocks/cmfb/cmfb.sym} 600 1650 0 0 {name=XCM2}
C {devices/lab_pin.sym} 500 1580 0 0 {name=l93 sig_type=std_logic lab=outp2}
C {devices/lab_pin.sym} 500 1600 0 0 {name=l94 sig_type=std_logic lab=outn2}
C {devices/lab_pin.sym} 700 1580 0 1 {name=l95 sig_type=std_logic lab=cmy2}
C {devices/lab_pin.sym} 500 1620 0 0 {name=l96 sig_type=std_logic lab=ib2}
C {devices/lab_pin.sym} 500 1640 0 0 {name=l97 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 500 1660 0 0 {name=l98 sig_type=std_logic lab=hi}
C {devices/lab_pin.sym} 500 1680 0 0 {name=l99 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 500 1700 0 0 {name=l100 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 500 1720 0 0 {name=l101 sig_type=std_logic lab=hi}
C {devices/lab_pin.sym} 700 1600 0 1 {name=l102 sig_type=std_logic lab=vdd2}
C {devices/lab_pin.sym} 700 1620 0 1 {name=l103 sig_type=std_logic lab=0}
C {cells/mimarray/mimarray_u6p175_cs1p10_cs1n10_cf1p25_cf1n25.sym} 1100 1650 0 0 {name=XC2}
C {devices/lab_pin.sym} 1200 1570 0 1 {name=l104 sig_type=std_logic lab=vcmi2}
C {devices/lab_pin.sym} 1200 1590 0 1 {name=l105 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 1200 1610 0 1 {name=l106 sig_type=std_logic lab=vcmi2}
C {devices/lab_pin.sym} 1200 1630 0 1 {name=l107 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 1200 1650 0 1 {name=l108 sig_type=std_logic lab=inp2}
C {devices/lab_pin.sym} 1200 1670 0 1 {name=l109 sig_type=std_logic lab=xn2}
C {devices/lab_pin.sym} 1200 1690 0 1 {name=l110 sig_type=std_logic lab=inn2}
C {devices/lab_pin.sym} 1200 1710 0 1 {name=l111 sig_type=std_logic lab=xp2}
C {devices/lab_pin.sym} 1200 1730 0 1 {name=l112 sig_type=std_logic lab=0}
C {cells/mimarray/mimarray_u6p175_cf2p10_cf2n10_cu2p5_cu2n5_cx2p2_cx2n2_cd2p2_cd2n2.sym} 1600 1650 0 0 {name=XU2}
C {devices/lab_pin.sym} 1700 1490 0 1 {name=l113 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 1700 1510 0 1 {name=l114 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 1700 1530 0 1 {name=l115 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 1700 1550 0 1 {name=l116 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 1700 1570 0 1 {name=l117 sig_type=std_logic lab=vcmi2}
C {devices/lab_pin.sym} 1700 1590 0 1 {name=l118 sig_type=std_logic lab=xp2}
C {devices/lab_pin.sym} 1700 1610 0 1 {name=l119 sig_type=std_logic lab=vcmi2}
C {devices/lab_pin.sym} 1700 1630 0 1 {name=l120 sig_type=std_logic lab=xn2}
C {devices/lab_pin.sym} 1700 1650 0 1 {name=l121 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 1700 1670 0 1 {name=l122 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 1700 1690 0 1 {name=l123 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 1700 1710 0 1 {name=l124 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 1700 1730 0 1 {name=l125 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 1700 1750 0 1 {name=l126 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 1700 1770 0 1 {name=l127 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 1700 1790 0 1 {name=l128 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 1700 1810 0 1 {name=l129 sig_type=std_logic lab=0}
C {devices/capa.sym} 1900 2000 0 0 {name=Cwp2 value="\{cw\}"}
C {devices/lab_pin.sym} 1900 1970 3 0 {name=l130 sig_type=std_logic lab=xp2}
C {devices/lab_pin.sym} 1900 2030 1 0 {name=l131 sig_type=std_logic lab=0}
C {devices/capa.sym} 2050 2000 0 0 {name=Cwn2 value="\{cw\}"}
C {devices/lab_pin.sym} 2050 1970 3 0 {name=l132 sig_type=std_logic lab=xn2}
C {devices/lab_pin.sym} 2050 2030 1 0 {name=l133 sig_type=std_logic lab=0}
C {devices/vsource.sym} -400 2000 0 0 {name=Vpp2 value="dc 0 ac 0"}
C {devices/lab_pin.sym} -400 1970 3 0 {name=l134 sig_type=std_logic lab=xp2}
C {devices/lab_pin.sym} -400 2030 1 0 {name=l135 sig_type=std_logic lab=outp2}
C {devices/vsource.sym} -250 2000 0 0 {name=Vpn2 value="dc 0 ac 0"}
C {devices/lab_pin.sym} -250 1970 3 0 {name=l136 sig_type=std_logic lab=xn2}
C {devices/lab_pin.sym} -250 2030 1 0 {name=l137 sig_type=std_logic lab=outn2}
C {devices/isource.sym} -100 2000 0 0 {name=Ipp2 value="dc 0 ac 0"}
C {devices/lab_pin.sym} -100 1970 3 0 {name=l138 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -100 2030 1 0 {name=l139 sig_type=std_logic lab=xp2}
C {devices/isource.sym} 50 2000 0 0 {name=Ipn2 value="dc 0 ac 0"}
C {devices/lab_pin.sym} 50 1970 3 0 {name=l140 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 50 2030 1 0 {name=l141 sig_type=std_logic lab=xn2}
C {devices/vsource.sym} 200 2000 0 0 {name=Vpc2 value="dc 0 ac 0"}
C {devices/lab_pin.sym} 200 1970 3 0 {name=l142 sig_type=std_logic lab=cmc2}
C {devices/lab_pin.sym} 200 2030 1 0 {name=l143 sig_type=std_logic lab=cmy2}
C {devices/isource.sym} 350 2000 0 0 {name=Ipc2 value="dc 0 ac 0"}
C {devices/lab_pin.sym} 350 1970 3 0 {name=l144 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 350 2030 1 0 {name=l145 sig_type=std_logic lab=cmc2}
C {devices/vcvs.sym} -50 2400 0 0 {name=Etp2 value=0.5}
C {devices/lab_pin.sym} -50 2370 3 0 {name=l146 sig_type=std_logic lab=tp2}
C {devices/lab_pin.sym} -50 2430 1 0 {name=l147 sig_type=std_logic lab=vcmi2}
C {devices/lab_pin.sym} -90 2380 0 0 {name=l148 sig_type=std_logic lab=xn2}
C {devices/lab_pin.sym} -90 2420 0 0 {name=l149 sig_type=std_logic lab=xp2}
C {devices/vcvs.sym} 150 2400 0 0 {name=Etn2 value=0.5}
C {devices/lab_pin.sym} 150 2370 3 0 {name=l150 sig_type=std_logic lab=tn2}
C {devices/lab_pin.sym} 150 2430 1 0 {name=l151 sig_type=std_logic lab=vcmi2}
C {devices/lab_pin.sym} 110 2380 0 0 {name=l152 sig_type=std_logic lab=xp2}
C {devices/lab_pin.sym} 110 2420 0 0 {name=l153 sig_type=std_logic lab=xn2}
C {devices/res.sym} 300 2400 0 0 {name=Rtp2 value="1e12"}
C {devices/lab_pin.sym} 300 2370 3 0 {name=l154 sig_type=std_logic lab=tp2}
C {devices/lab_pin.sym} 300 2430 1 0 {name=l155 sig_type=std_logic lab=inp2}
C {devices/res.sym} 450 2400 0 0 {name=Rtn2 value="1e12"}
C {devices/lab_pin.sym} 450 2370 3 0 {name=l156 sig_type=std_logic lab=tn2}
C {devices/lab_pin.sym} 450 2430 1 0 {name=l157 sig_type=std_logic lab=inn2}
C {devices/bsource.sym} 650 2400 0 0 {name=Btc2 VAR=V FUNC="v(ib2) + (v(xp2) + v(xn2)) / 2 - v(vcm)" m=1}
C {devices/lab_pin.sym} 650 2370 3 0 {name=l158 sig_type=std_logic lab=tc2}
C {devices/lab_pin.sym} 650 2430 1 0 {name=l159 sig_type=std_logic lab=0}
C {devices/ind.sym} 850 2400 0 0 {name=Ltc2 value="1e12"}
C {devices/lab_pin.sym} 850 2370 3 0 {name=l160 sig_type=std_logic lab=tc2}
C {devices/lab_pin.sym} 850 2430 1 0 {name=l161 sig_type=std_logic lab=cmc2}
T {3. Second integrator in phase 2, driving the comparator} -400 2780 0 0 0.4 0.4 {}
C {devices/vsource.sym} -400 2900 0 0 {name=Vdd3 value="dc \{vdd\}"}
C {devices/lab_pin.sym} -400 2870 3 0 {name=l162 sig_type=std_logic lab=vdd3}
C {devices/lab_pin.sym} -400 2930 1 0 {name=l163 sig_type=std_logic lab=0}
C {devices/isource.sym} -250 2900 0 0 {name=Ib3 value="dc 10u"}
C {devices/lab_pin.sym} -250 2870 3 0 {name=l164 sig_type=std_logic lab=ib3}
C {devices/lab_pin.sym} -250 2930 1 0 {name=l165 sig_type=std_logic lab=0}
C {blocks/ota/ota.sym} 100 2950 0 0 {name=XOTA3}
C {devices/lab_pin.sym} 0 2900 0 0 {name=l166 sig_type=std_logic lab=inp3}
C {devices/lab_pin.sym} 0 2920 0 0 {name=l167 sig_type=std_logic lab=inn3}
C {devices/lab_pin.sym} 200 2900 0 1 {name=l168 sig_type=std_logic lab=outp3}
C {devices/lab_pin.sym} 200 2920 0 1 {name=l169 sig_type=std_logic lab=outn3}
C {devices/lab_pin.sym} 0 2940 0 0 {name=l170 sig_type=std_logic lab=cmc3}
C {devices/lab_pin.sym} 200 2940 0 1 {name=l171 sig_type=std_logic lab=vcmi3}
C {devices/lab_pin.sym} 200 2960 0 1 {name=l172 sig_type=std_logic lab=ib3}
C {devices/lab_pin.sym} 0 2960 0 0 {name=l173 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 200 2980 0 1 {name=l174 sig_type=std_logic lab=vdd3}
C {devices/lab_pin.sym} 200 3000 0 1 {name=l175 sig_type=std_logic lab=0}
C {blocks/cmfb/cmfb.sym} 600 2950 0 0 {name=XCM3}
C {devices/lab_pin.sym} 500 2880 0 0 {name=l176 sig_type=std_logic lab=outp3}
C {devices/lab_pin.sym} 500 2900 0 0 {name=l177 sig_type=std_logic lab=outn3}
C {devices/lab_pin.sym} 700 2880 0 1 {name=l178 sig_type=std_logic lab=cmy3}
C {devices/lab_pin.sym} 500 2920 0 0 {name=l179 sig_type=std_logic lab=ib3}
C {devices/lab_pin.sym} 500 2940 0 0 {name=l180 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 500 2960 0 0 {name=l181 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 500 2980 0 0 {name=l182 sig_type=std_logic lab=hi}
C {devices/lab_pin.sym} 500 3000 0 0 {name=l183 sig_type=std_logic lab=hi}
C {devices/lab_pin.sym} 500 3020 0 0 {name=l184 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 700 2900 0 1 {name=l185 sig_type=std_logic lab=vdd3}
C {devices/lab_pin.sym} 700 2920 0 1 {name=l186 sig_type=std_logic lab=0}
C {cells/mimarray/mimarray_u6p175_cf2p10_cf2n10_cu2p5_cu2n5_cx2p2_cx2n2_cd2p2_cd2n2.sym} 1100 2950 0 0 {name=XC3}
C {devices/lab_pin.sym} 1200 2790 0 1 {name=l187 sig_type=std_logic lab=inp3}
C {devices/lab_pin.sym} 1200 2810 0 1 {name=l188 sig_type=std_logic lab=xn3}
C {devices/lab_pin.sym} 1200 2830 0 1 {name=l189 sig_type=std_logic lab=inn3}
C {devices/lab_pin.sym} 1200 2850 0 1 {name=l190 sig_type=std_logic lab=xp3}
C {devices/lab_pin.sym} 1200 2870 0 1 {name=l191 sig_type=std_logic lab=inp3}
C {devices/lab_pin.sym} 1200 2890 0 1 {name=l192 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 1200 2910 0 1 {name=l193 sig_type=std_logic lab=inn3}
C {devices/lab_pin.sym} 1200 2930 0 1 {name=l194 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 1200 2950 0 1 {name=l195 sig_type=std_logic lab=inp3}
C {devices/lab_pin.sym} 1200 2970 0 1 {name=l196 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 1200 2990 0 1 {name=l197 sig_type=std_logic lab=inn3}
C {devices/lab_pin.sym} 1200 3010 0 1 {name=l198 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 1200 3030 0 1 {name=l199 sig_type=std_logic lab=inp3}
C {devices/lab_pin.sym} 1200 3050 0 1 {name=l200 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 1200 3070 0 1 {name=l201 sig_type=std_logic lab=inn3}
C {devices/lab_pin.sym} 1200 3090 0 1 {name=l202 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 1200 3110 0 1 {name=l203 sig_type=std_logic lab=0}
C {devices/capa.sym} 1600 3300 0 0 {name=Ccp3 value="\{ccmp\}"}
C {devices/lab_pin.sym} 1600 3270 3 0 {name=l204 sig_type=std_logic lab=xp3}
C {devices/lab_pin.sym} 1600 3330 1 0 {name=l205 sig_type=std_logic lab=0}
C {devices/capa.sym} 1750 3300 0 0 {name=Ccn3 value="\{ccmp\}"}
C {devices/lab_pin.sym} 1750 3270 3 0 {name=l206 sig_type=std_logic lab=xn3}
C {devices/lab_pin.sym} 1750 3330 1 0 {name=l207 sig_type=std_logic lab=0}
C {devices/capa.sym} 1900 3300 0 0 {name=Cwp3 value="\{cw\}"}
C {devices/lab_pin.sym} 1900 3270 3 0 {name=l208 sig_type=std_logic lab=xp3}
C {devices/lab_pin.sym} 1900 3330 1 0 {name=l209 sig_type=std_logic lab=0}
C {devices/capa.sym} 2050 3300 0 0 {name=Cwn3 value="\{cw\}"}
C {devices/lab_pin.sym} 2050 3270 3 0 {name=l210 sig_type=std_logic lab=xn3}
C {devices/lab_pin.sym} 2050 3330 1 0 {name=l211 sig_type=std_logic lab=0}
C {devices/vsource.sym} -400 3300 0 0 {name=Vpp3 value="dc 0 ac 0"}
C {devices/lab_pin.sym} -400 3270 3 0 {name=l212 sig_type=std_logic lab=xp3}
C {devices/lab_pin.sym} -400 3330 1 0 {name=l213 sig_type=std_logic lab=outp3}
C {devices/vsource.sym} -250 3300 0 0 {name=Vpn3 value="dc 0 ac 0"}
C {devices/lab_pin.sym} -250 3270 3 0 {name=l214 sig_type=std_logic lab=xn3}
C {devices/lab_pin.sym} -250 3330 1 0 {name=l215 sig_type=std_logic lab=outn3}
C {devices/isource.sym} -100 3300 0 0 {name=Ipp3 value="dc 0 ac 0"}
C {devices/lab_pin.sym} -100 3270 3 0 {name=l216 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -100 3330 1 0 {name=l217 sig_type=std_logic lab=xp3}
C {devices/isource.sym} 50 3300 0 0 {name=Ipn3 value="dc 0 ac 0"}
C {devices/lab_pin.sym} 50 3270 3 0 {name=l218 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 50 3330 1 0 {name=l219 sig_type=std_logic lab=xn3}
C {devices/vsource.sym} 200 3300 0 0 {name=Vpc3 value="dc 0 ac 0"}
C {devices/lab_pin.sym} 200 3270 3 0 {name=l220 sig_type=std_logic lab=cmc3}
C {devices/lab_pin.sym} 200 3330 1 0 {name=l221 sig_type=std_logic lab=cmy3}
C {devices/isource.sym} 350 3300 0 0 {name=Ipc3 value="dc 0 ac 0"}
C {devices/lab_pin.sym} 350 3270 3 0 {name=l222 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 350 3330 1 0 {name=l223 sig_type=std_logic lab=cmc3}
C {devices/vcvs.sym} -50 3700 0 0 {name=Etp3 value=0.5}
C {devices/lab_pin.sym} -50 3670 3 0 {name=l224 sig_type=std_logic lab=tp3}
C {devices/lab_pin.sym} -50 3730 1 0 {name=l225 sig_type=std_logic lab=vcmi3}
C {devices/lab_pin.sym} -90 3680 0 0 {name=l226 sig_type=std_logic lab=xn3}
C {devices/lab_pin.sym} -90 3720 0 0 {name=l227 sig_type=std_logic lab=xp3}
C {devices/vcvs.sym} 150 3700 0 0 {name=Etn3 value=0.5}
C {devices/lab_pin.sym} 150 3670 3 0 {name=l228 sig_type=std_logic lab=tn3}
C {devices/lab_pin.sym} 150 3730 1 0 {name=l229 sig_type=std_logic lab=vcmi3}
C {devices/lab_pin.sym} 110 3680 0 0 {name=l230 sig_type=std_logic lab=xp3}
C {devices/lab_pin.sym} 110 3720 0 0 {name=l231 sig_type=std_logic lab=xn3}
C {devices/res.sym} 300 3700 0 0 {name=Rtp3 value="1e12"}
C {devices/lab_pin.sym} 300 3670 3 0 {name=l232 sig_type=std_logic lab=tp3}
C {devices/lab_pin.sym} 300 3730 1 0 {name=l233 sig_type=std_logic lab=inp3}
C {devices/res.sym} 450 3700 0 0 {name=Rtn3 value="1e12"}
C {devices/lab_pin.sym} 450 3670 3 0 {name=l234 sig_type=std_logic lab=tn3}
C {devices/lab_pin.sym} 450 3730 1 0 {name=l235 sig_type=std_logic lab=inn3}
C {devices/bsource.sym} 650 3700 0 0 {name=Btc3 VAR=V FUNC="v(ib3) + (v(xp3) + v(xn3)) / 2 - v(vcm)" m=1}
C {devices/lab_pin.sym} 650 3670 3 0 {name=l236 sig_type=std_logic lab=tc3}
C {devices/lab_pin.sym} 650 3730 1 0 {name=l237 sig_type=std_logic lab=0}
C {devices/ind.sym} 850 3700 0 0 {name=Ltc3 value="1e12"}
C {devices/lab_pin.sym} 850 3670 3 0 {name=l238 sig_type=std_logic lab=tc3}
C {devices/lab_pin.sym} 850 3730 1 0 {name=l239 sig_type=std_logic lab=cmc3}
C {devices/code_shown.sym} 1700 -400 0 0 {name=params only_toplevel=false value="* Comparator input and wiring on each output
.param vcm  = 0.6
.param ccmp = 0.15p
.param cw   = 50f
.csparam fstart    = 10
.csparam fstop     = 1e9
.csparam perdecade = 20
"}
C {devices/code_shown.sym} 3000 -400 0 0 {name=control only_toplevel=false value=".control
set num_threads = 1

* ============================================================================
* Operating point of the first network
* ============================================================================

op
let idd_ua = -i(vdd1) * 1e6
let vcmi_v = v(vcmi1)
let out_cm_v = (v(outp1) + v(outn1)) / 2
echo idd_ua = $&idd_ua
echo vcmi_v = $&vcmi_v
echo out_cm_v = $&out_cm_v

* ============================================================================
* Loops
* ============================================================================

* Tian's two runs give Tv = -vy/vx and Ti = iy/ix at the break, where y is
* the driving side and ix the injected current less iy, and
* T = (Tv Ti - 1) / (Tv + Ti + 2). The differential probes of every network
* run together, then the common-mode probes. A differential figure sums the
* two halves with opposite signs, so two units of current are injected.
* Figure prefixes by network, differential then common mode. The first
* network's differential figures are the specification's and print bare,
* so the first entry is never used.
set prefix = ( spec ph1_ int2_ cm_ cm_ph1_ cm_int2_ )
foreach common 0 1
  foreach k 1 2 3
    if $common = 0
      alter vpp$k acmag = 1
      alter vpn$k acmag = 1
      alter vpn$k acphase = 180
      alter ipn$k acphase = 180
    else
      alter vpc$k acmag = 1
    end
  end
  ac dec $&perdecade $&fstart $&fstop
  set vrun = $curplot
  foreach k 1 2 3
    if $common = 0
      alter vpp$k acmag = 0
      alter vpn$k acmag = 0
      alter ipp$k acmag = 1
      alter ipn$k acmag = 1
    else
      alter vpc$k acmag = 0
      alter ipc$k acmag = 1
    end
  end
  ac dec $&perdecade $&fstart $&fstop
  foreach k 1 2 3
    if $common = 0
      alter ipp$k acmag = 0
      alter ipn$k acmag = 0
      let vx = \{$vrun\}.v(xp$k) - \{$vrun\}.v(xn$k)
      let vy = \{$vrun\}.v(outp$k) - \{$vrun\}.v(outn$k)
      let iy = i(vpp$k) - i(vpn$k)
      let ti = iy / (2 - iy)
      set figure = $prefix[$k]
    else
      alter ipc$k acmag = 0
      let vx = \{$vrun\}.v(cmc$k)
      let vy = \{$vrun\}.v(cmy$k)
      let iy = i(vpc$k)
      let ti = iy / (1 - iy)
      let index = $k + 3
      set figure = $prefix[$&index]
    end
    let tv = -vy / vx
    let t = (tv * ti - 1) / (tv + ti + 2)
    let f = real(frequency)
    let t_db = 20 * log10(mag(t) + 1e-30)
    let t_ph = cph(t) * 180 / pi

    * The common-mode loop is read at 10 kHz, because below a few hundred
    * hertz the leakage of the open CMFB switches, not the capacitors,
    * sets the control pin
    let ref = 0
    if $common = 1
      let ref = floor(log10(1e4 / $&fstart) * $&perdecade + 0.5)
    end
    let negative = real(t[ref]) gt 0

    * First falling crossing of 0 dB, read between the two points around it
    let n = length(t_db)
    let j = 1
    let cross = 0
    while j lt n
      if t_db[j - 1] ge 0 and t_db[j] lt 0
        let cross = j
        break
      end
      let j = j + 1
    end
    if cross gt 0
      let a = t_db[cross - 1] / (t_db[cross - 1] - t_db[cross])
      let lf = log10(f[cross - 1]) + a * (log10(f[cross]) - log10(f[cross - 1]))
      let ugf = 10^lf / 1e6
      let pm = 180 + t_ph[cross - 1] + a * (t_ph[cross] - t_ph[cross - 1])
    end

    * The specification's network prints its figures without a prefix
    if $common = 0
      let beta = mag(\{$vrun\}.v(inp$k)[0] - \{$vrun\}.v(inn$k)[0]) / mag(vx[0])
      let gain = t_db[0] - db(beta)
      if $k = 1
        echo feedback_factor = $&beta
        echo dc_gain_db = $&gain
      else
        echo \{$figure\}feedback_factor = $&beta
        echo \{$figure\}dc_gain_db = $&gain
      end
    else
      let sign = 2 * negative - 1
      let gain = t_db[ref]
      echo \{$figure\}sign = $&sign
      echo \{$figure\}gain_db = $&gain
    end
    if cross gt 0
      if $common = 0 and $k = 1
        echo ugf_mhz = $&ugf
      else
        echo \{$figure\}ugf_mhz = $&ugf
      end
      if negative
        if $common = 0 and $k = 1
          echo pm_deg = $&pm
        else
          echo \{$figure\}pm_deg = $&pm
        end
      end
    end
  end
end

* ============================================================================
* Gain with a held differential output
* ============================================================================

* The first network's summing-node ties hold the outputs at a differential
* offset, with the common mode left at VCM: 0.6 V (0.3 V and 0.9 V a side)
* and 0.7 V (0.25 V and 0.95 V a side)
foreach held 0.6 0.7
  let half = $held / 2
  alter vswp1 dc = $&half
  let half = -$held / 2
  alter vswn1 dc = $&half
  alter vpp1 acmag = 1
  alter vpn1 acmag = 1
  ac lin 1 $&fstart $&fstart
  let vx = v(xp1) - v(xn1)
  let tv = -(v(outp1) - v(outn1)) / vx
  let beta = mag(v(inp1) - v(inn1)) / mag(vx)
  set vrun = $curplot
  alter vpp1 acmag = 0
  alter vpn1 acmag = 0
  alter ipp1 acmag = 1
  alter ipn1 acmag = 1
  ac lin 1 $&fstart $&fstart
  alter ipp1 acmag = 0
  alter ipn1 acmag = 0
  let iy = i(vpp1) - i(vpn1)
  let ti = iy / (2 - iy)
  let t = (\{$vrun\}.tv * ti - 1) / (\{$vrun\}.tv + ti + 2)
  let gain = db(t) - db(\{$vrun\}.beta)
  if $held = 0.6
    echo swing_gain_db = $&gain
  else
    echo edge_gain_db = $&gain
  end
end

* ============================================================================
* Noise of the first network's OTA
* ============================================================================

* The held-gain runs leave the ties 0.7 V apart: centre them again, so that
* the noise run sees the network at rest
alter vswp1 dc = 0
alter vswn1 dc = 0

* Vn1 sits in series with the OTA input inside the loop, so the input-referred
* total is the OTA's own. noise leaves its integrated plot current, which
* takes its number after the AC runs' plots and so is not noise2 here.
noise v(outp1,outn1) vn1 dec 20 10 20k 1

* Contributions at the output, V rms
let pair_a    = onoise_total.m.xota1.xpair.xa.msky130_fd_pr__pfet_01v8_lvt
let pair_b    = onoise_total.m.xota1.xpair.xb.msky130_fd_pr__pfet_01v8_lvt
let flicker_a = onoise_total.m.xota1.xpair.xa.msky130_fd_pr__pfet_01v8_lvt.1overf
let flicker_b = onoise_total.m.xota1.xpair.xb.msky130_fd_pr__pfet_01v8_lvt.1overf
let diode_a   = onoise_total.m.xota1.xdio.xa.msky130_fd_pr__nfet_01v8_lvt
let diode_b   = onoise_total.m.xota1.xdio.xb.msky130_fd_pr__nfet_01v8_lvt
let cross_a   = onoise_total.m.xota1.xcross.xa.msky130_fd_pr__nfet_01v8_lvt
let cross_b   = onoise_total.m.xota1.xcross.xb.msky130_fd_pr__nfet_01v8_lvt

* Groups in power
let pair_power    = pair_a^2 + pair_b^2
let flicker_power = flicker_a^2 + flicker_b^2
let load_power    = diode_a^2 + diode_b^2 + cross_a^2 + cross_b^2
let rest_power    = onoise_total^2 - pair_power - load_power

* Referred to the input by the closed-loop gain, flat over the band
let noise_gain            = onoise_total / inoise_total
let noise_uv              = inoise_total * 1e6
let noise_pair_uv         = sqrt(pair_power) / noise_gain * 1e6
let noise_load_uv         = sqrt(load_power) / noise_gain * 1e6
let noise_rest_uv         = sqrt(rest_power) / noise_gain * 1e6
let noise_pair_flicker_uv = sqrt(flicker_power) / noise_gain * 1e6
echo noise_uv = $&noise_uv
echo noise_pair_uv = $&noise_pair_uv
echo noise_load_uv = $&noise_load_uv
echo noise_rest_uv = $&noise_rest_uv
echo noise_pair_flicker_uv = $&noise_pair_flicker_uv
.endc
"}
