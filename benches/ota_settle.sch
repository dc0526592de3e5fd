v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {ota_settle} -400 -500 0 0 0.6 0.6 {}
T {Supplies, references and bias} -400 -420 0 0 0.4 0.4 {}
C {devices/vsource.sym} -300 -300 0 0 {name=Vdd value="dc \{vdd\}"}
C {devices/lab_pin.sym} -300 -330 3 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -300 -270 1 0 {name=l2 sig_type=std_logic lab=0}
C {devices/isource.sym} -150 -300 0 0 {name=Ib value="dc 10u"}
C {devices/lab_pin.sym} -150 -330 3 0 {name=l3 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -150 -270 1 0 {name=l4 sig_type=std_logic lab=0}
C {devices/vsource.sym} 0 -300 0 0 {name=Vvcm value="dc \{vcm\}"}
C {devices/lab_pin.sym} 0 -330 3 0 {name=l5 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 0 -270 1 0 {name=l6 sig_type=std_logic lab=0}
C {devices/vsource.sym} 150 -300 0 0 {name=Vvcmi2 value="dc \{vcmi2\}"}
C {devices/lab_pin.sym} 150 -330 3 0 {name=l7 sig_type=std_logic lab=vcmi2}
C {devices/lab_pin.sym} 150 -270 1 0 {name=l8 sig_type=std_logic lab=0}
T {Clocks, reset, inputs and DAC levels} -400 -180 0 0 0.4 0.4 {}
C {devices/vsource.sym} -300 -60 0 0 {name=Vph1 value="pulse(0 \{vdd\} \{gap\} \{edge\} \{edge\} \{width\} \{per\})"}
C {devices/lab_pin.sym} -300 -90 3 0 {name=l9 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} -300 -30 1 0 {name=l10 sig_type=std_logic lab=0}
C {devices/vsource.sym} -150 -60 0 0 {name=Vph1b value="pulse(\{vdd\} 0 \{gap\} \{edge\} \{edge\} \{width\} \{per\})"}
C {devices/lab_pin.sym} -150 -90 3 0 {name=l11 sig_type=std_logic lab=ph1b}
C {devices/lab_pin.sym} -150 -30 1 0 {name=l12 sig_type=std_logic lab=0}
C {devices/vsource.sym} 0 -60 0 0 {name=Vph1e value="pulse(0 \{vdd\} \{gap\} \{edge\} \{edge\} \{width - early\} \{per\})"}
C {devices/lab_pin.sym} 0 -90 3 0 {name=l13 sig_type=std_logic lab=ph1e}
C {devices/lab_pin.sym} 0 -30 1 0 {name=l14 sig_type=std_logic lab=0}
C {devices/vsource.sym} 150 -60 0 0 {name=Vph1eb value="pulse(\{vdd\} 0 \{gap\} \{edge\} \{edge\} \{width - early\} \{per\})"}
C {devices/lab_pin.sym} 150 -90 3 0 {name=l15 sig_type=std_logic lab=ph1eb}
C {devices/lab_pin.sym} 150 -30 1 0 {name=l16 sig_type=std_logic lab=0}
C {devices/vsource.sym} 300 -60 0 0 {name=Vph2 value="pulse(0 \{vdd\} \{half + gap\} \{edge\} \{edge\} \{width\} \{per\})"}
C {devices/lab_pin.sym} 300 -90 3 0 {name=l17 sig_type=std_logic lab=ph2}
C {devices/lab_pin.sym} 300 -30 1 0 {name=l18 sig_type=std_logic lab=0}
C {devices/vsource.sym} 450 -60 0 0 {name=Vph2b value="pulse(\{vdd\} 0 \{half + gap\} \{edge\} \{edge\} \{width\} \{per\})"}
C {devices/lab_pin.sym} 450 -90 3 0 {name=l19 sig_type=std_logic lab=ph2b}
C {devices/lab_pin.sym} 450 -30 1 0 {name=l20 sig_type=std_logic lab=0}
C {devices/vsource.sym} 600 -60 0 0 {name=Vrst value="pwl(0 0 \{rston\} 0 \{rston + edge\} \{vdd\} \{rstoff\} \{vdd\} \{rstoff + edge\} 0)"}
C {devices/lab_pin.sym} 600 -90 3 0 {name=l21 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 600 -30 1 0 {name=l22 sig_type=std_logic lab=0}
C {devices/vsource.sym} 750 -60 0 0 {name=Vrstb value="pwl(0 \{vdd\} \{rston\} \{vdd\} \{rston + edge\} 0 \{rstoff\} 0 \{rstoff + edge\} \{vdd\})"}
C {devices/lab_pin.sym} 750 -90 3 0 {name=l23 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 750 -30 1 0 {name=l24 sig_type=std_logic lab=0}
C {devices/vsource.sym} 900 -60 0 0 {name=Vvip value="pwl(0 \{vcm\} \{2 * per\} \{vcm\} \{2 * per + edge\} \{vcm + 0.15\} \{3 * per\} \{vcm + 0.15\} \{3 * per + edge\} \{vcm - 0.15\} \{4 * per\} \{vcm - 0.15\} \{4 * per + edge\} \{vcm\})"}
C {devices/lab_pin.sym} 900 -90 3 0 {name=l25 sig_type=std_logic lab=vinp}
C {devices/lab_pin.sym} 900 -30 1 0 {name=l26 sig_type=std_logic lab=0}
C {devices/vsource.sym} 1050 -60 0 0 {name=Vvin value="pwl(0 \{vcm\} \{2 * per\} \{vcm\} \{2 * per + edge\} \{vcm - 0.15\} \{3 * per\} \{vcm - 0.15\} \{3 * per + edge\} \{vcm + 0.15\} \{4 * per\} \{vcm + 0.15\} \{4 * per + edge\} \{vcm\})"}
C {devices/lab_pin.sym} 1050 -90 3 0 {name=l27 sig_type=std_logic lab=vinn}
C {devices/lab_pin.sym} 1050 -30 1 0 {name=l28 sig_type=std_logic lab=0}
C {devices/vsource.sym} 1200 -60 0 0 {name=Vdp value="pwl(0 \{vcm\} \{2 * per\} \{vcm\} \{2 * per + edge\} \{vrefn\} \{3 * per\} \{vrefn\} \{3 * per + edge\} \{vrefp\} \{4 * per\} \{vrefp\} \{4 * per + edge\} \{vcm\})"}
C {devices/lab_pin.sym} 1200 -90 3 0 {name=l29 sig_type=std_logic lab=dacp}
C {devices/lab_pin.sym} 1200 -30 1 0 {name=l30 sig_type=std_logic lab=0}
C {devices/vsource.sym} 1350 -60 0 0 {name=Vdn value="pwl(0 \{vcm\} \{2 * per\} \{vcm\} \{2 * per + edge\} \{vrefp\} \{3 * per\} \{vrefp\} \{3 * per + edge\} \{vrefn\} \{4 * per\} \{vrefn\} \{4 * per + edge\} \{vcm\})"}
C {devices/lab_pin.sym} 1350 -90 3 0 {name=l31 sig_type=std_logic lab=dacn}
C {devices/lab_pin.sym} 1350 -30 1 0 {name=l32 sig_type=std_logic lab=0}
T {First integrator with its CMFB, input, DAC, top-plate and reset switches} -400 180 0 0 0.4 0.4 {}
C {blocks/ota/ota.sym} 100 350 0 0 {name=XOTA}
C {devices/lab_pin.sym} 0 300 0 0 {name=l33 sig_type=std_logic lab=ginp}
C {devices/lab_pin.sym} 0 320 0 0 {name=l34 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 200 300 2 0 {name=l35 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 200 320 2 0 {name=l36 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 0 340 0 0 {name=l37 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 200 340 2 0 {name=l38 sig_type=std_logic lab=vcmi}
C {devices/lab_pin.sym} 200 360 2 0 {name=l39 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 0 360 0 0 {name=l40 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 200 380 2 0 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 400 2 0 {name=l42 sig_type=std_logic lab=0}
C {devices/vsource.sym} -150 350 0 0 {name=Vos value="dc \{vos\}"}
C {devices/lab_pin.sym} -150 320 3 0 {name=l43 sig_type=std_logic lab=ginp}
C {devices/lab_pin.sym} -150 380 1 0 {name=l44 sig_type=std_logic lab=sp}
C {blocks/cmfb/cmfb.sym} 500 350 0 0 {name=XCM}
C {devices/lab_pin.sym} 400 280 0 0 {name=l45 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 400 300 0 0 {name=l46 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 600 280 2 0 {name=l47 sig_type=std_logic lab=cmy}
C {devices/lab_pin.sym} 400 320 0 0 {name=l48 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 400 340 0 0 {name=l49 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 400 360 0 0 {name=l50 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 400 380 0 0 {name=l51 sig_type=std_logic lab=ph1b}
C {devices/lab_pin.sym} 400 400 0 0 {name=l52 sig_type=std_logic lab=ph2}
C {devices/lab_pin.sym} 400 420 0 0 {name=l53 sig_type=std_logic lab=ph2b}
C {devices/lab_pin.sym} 600 300 2 0 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 320 2 0 {name=l55 sig_type=std_logic lab=0}
C {devices/vsource.sym} 750 350 0 0 {name=Vcmy value="dc 0"}
C {devices/lab_pin.sym} 750 320 3 0 {name=l56 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 750 380 1 0 {name=l57 sig_type=std_logic lab=cmy}
C {cells/mimarray/mimarray_u6p175_cs1p10_cs1n10_cf1p25_cf1n25.sym} 1000 350 0 0 {name=XC}
C {devices/lab_pin.sym} 1100 270 2 0 {name=l58 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 1100 290 2 0 {name=l59 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 1100 310 2 0 {name=l60 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 1100 330 2 0 {name=l61 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1100 350 2 0 {name=l62 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1100 370 2 0 {name=l63 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1100 390 2 0 {name=l64 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1100 410 2 0 {name=l65 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1100 430 2 0 {name=l66 sig_type=std_logic lab=0}
C {devices/capa.sym} 1250 350 0 0 {name=Cwp m=1 value=\{cw\}}
C {devices/lab_pin.sym} 1250 320 3 0 {name=l67 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1250 380 1 0 {name=l68 sig_type=std_logic lab=0}
C {devices/capa.sym} 1400 350 0 0 {name=Cwn m=1 value=\{cw\}}
C {devices/lab_pin.sym} 1400 320 3 0 {name=l69 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1400 380 1 0 {name=l70 sig_type=std_logic lab=0}
C {cells/tgate/tgate_wn112_wp112_l0p35_f14.sym} -200 700 0 0 {name=XSip}
C {devices/lab_pin.sym} -100 670 2 0 {name=l71 sig_type=std_logic lab=vinp}
C {devices/lab_pin.sym} -100 690 2 0 {name=l72 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} -300 670 0 0 {name=l73 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} -300 690 0 0 {name=l74 sig_type=std_logic lab=ph1b}
C {devices/lab_pin.sym} -100 710 2 0 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -100 730 2 0 {name=l76 sig_type=std_logic lab=0}
C {cells/tgate/tgate_wn112_wp112_l0p35_f14.sym} 150 700 0 0 {name=XSin}
C {devices/lab_pin.sym} 250 670 2 0 {name=l77 sig_type=std_logic lab=vinn}
C {devices/lab_pin.sym} 250 690 2 0 {name=l78 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 50 670 0 0 {name=l79 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 50 690 0 0 {name=l80 sig_type=std_logic lab=ph1b}
C {devices/lab_pin.sym} 250 710 2 0 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 250 730 2 0 {name=l82 sig_type=std_logic lab=0}
C {cells/tgate/tgate_wn112_wp112_l0p35_f14.sym} 500 700 0 0 {name=XSdp}
C {devices/lab_pin.sym} 600 670 2 0 {name=l83 sig_type=std_logic lab=dacp}
C {devices/lab_pin.sym} 600 690 2 0 {name=l84 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 400 670 0 0 {name=l85 sig_type=std_logic lab=ph2}
C {devices/lab_pin.sym} 400 690 0 0 {name=l86 sig_type=std_logic lab=ph2b}
C {devices/lab_pin.sym} 600 710 2 0 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 730 2 0 {name=l88 sig_type=std_logic lab=0}
C {cells/tgate/tgate_wn112_wp112_l0p35_f14.sym} 850 700 0 0 {name=XSdn}
C {devices/lab_pin.sym} 950 670 2 0 {name=l89 sig_type=std_logic lab=dacn}
C {devices/lab_pin.sym} 950 690 2 0 {name=l90 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 750 670 0 0 {name=l91 sig_type=std_logic lab=ph2}
C {devices/lab_pin.sym} 750 690 0 0 {name=l92 sig_type=std_logic lab=ph2b}
C {devices/lab_pin.sym} 950 710 2 0 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 950 730 2 0 {name=l94 sig_type=std_logic lab=0}
C {cells/tgate/tgate_wn12_wp12_l0p35_f3.sym} 1200 700 0 0 {name=XStp}
C {devices/lab_pin.sym} 1300 670 2 0 {name=l95 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 1300 690 2 0 {name=l96 sig_type=std_logic lab=vcmi}
C {devices/lab_pin.sym} 1100 670 0 0 {name=l97 sig_type=std_logic lab=ph1e}
C {devices/lab_pin.sym} 1100 690 0 0 {name=l98 sig_type=std_logic lab=ph1eb}
C {devices/lab_pin.sym} 1300 710 2 0 {name=l99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 730 2 0 {name=l100 sig_type=std_logic lab=0}
C {cells/tgate/tgate_wn12_wp12_l0p35_f3.sym} 1550 700 0 0 {name=XStn}
C {devices/lab_pin.sym} 1650 670 2 0 {name=l101 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 1650 690 2 0 {name=l102 sig_type=std_logic lab=vcmi}
C {devices/lab_pin.sym} 1450 670 0 0 {name=l103 sig_type=std_logic lab=ph1e}
C {devices/lab_pin.sym} 1450 690 0 0 {name=l104 sig_type=std_logic lab=ph1eb}
C {devices/lab_pin.sym} 1650 710 2 0 {name=l105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1650 730 2 0 {name=l106 sig_type=std_logic lab=0}
C {cells/tgate/tgate_wn12_wp12_l0p35_f3.sym} -200 950 0 0 {name=XSsp}
C {devices/lab_pin.sym} -100 920 2 0 {name=l107 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} -100 940 2 0 {name=l108 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} -300 920 0 0 {name=l109 sig_type=std_logic lab=ph2}
C {devices/lab_pin.sym} -300 940 0 0 {name=l110 sig_type=std_logic lab=ph2b}
C {devices/lab_pin.sym} -100 960 2 0 {name=l111 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -100 980 2 0 {name=l112 sig_type=std_logic lab=0}
C {cells/tgate/tgate_wn12_wp12_l0p35_f3.sym} 150 950 0 0 {name=XSsn}
C {devices/lab_pin.sym} 250 920 2 0 {name=l113 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 250 940 2 0 {name=l114 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 50 920 0 0 {name=l115 sig_type=std_logic lab=ph2}
C {devices/lab_pin.sym} 50 940 0 0 {name=l116 sig_type=std_logic lab=ph2b}
C {devices/lab_pin.sym} 250 960 2 0 {name=l117 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 250 980 2 0 {name=l118 sig_type=std_logic lab=0}
C {cells/tgate/tgate_wn12_wp12_l0p35_f3.sym} 500 950 0 0 {name=XRsp}
C {devices/lab_pin.sym} 600 920 2 0 {name=l119 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 600 940 2 0 {name=l120 sig_type=std_logic lab=vcmi}
C {devices/lab_pin.sym} 400 920 0 0 {name=l121 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 400 940 0 0 {name=l122 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 600 960 2 0 {name=l123 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 980 2 0 {name=l124 sig_type=std_logic lab=0}
C {cells/tgate/tgate_wn12_wp12_l0p35_f3.sym} 850 950 0 0 {name=XRsn}
C {devices/lab_pin.sym} 950 920 2 0 {name=l125 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 950 940 2 0 {name=l126 sig_type=std_logic lab=vcmi}
C {devices/lab_pin.sym} 750 920 0 0 {name=l127 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 750 940 0 0 {name=l128 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 950 960 2 0 {name=l129 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 950 980 2 0 {name=l130 sig_type=std_logic lab=0}
C {cells/tgate/tgate_wn12_wp12_l0p35_f3.sym} 1200 950 0 0 {name=XRs}
C {devices/lab_pin.sym} 1300 920 2 0 {name=l131 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1300 940 2 0 {name=l132 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1100 920 0 0 {name=l133 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1100 940 0 0 {name=l134 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 1300 960 2 0 {name=l135 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 980 2 0 {name=l136 sig_type=std_logic lab=0}
C {cells/tgate/tgate_wn128_wp128_l0p35_f16.sym} 1550 950 0 0 {name=XRop}
C {devices/lab_pin.sym} 1650 920 2 0 {name=l137 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1650 940 2 0 {name=l138 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1450 920 0 0 {name=l139 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1450 940 0 0 {name=l140 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 1650 960 2 0 {name=l141 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1650 980 2 0 {name=l142 sig_type=std_logic lab=0}
C {cells/tgate/tgate_wn128_wp128_l0p35_f16.sym} -200 1200 0 0 {name=XRon}
C {devices/lab_pin.sym} -100 1170 2 0 {name=l143 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -100 1190 2 0 {name=l144 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -300 1170 0 0 {name=l145 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} -300 1190 0 0 {name=l146 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} -100 1210 2 0 {name=l147 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -100 1230 2 0 {name=l148 sig_type=std_logic lab=0}
C {cells/tgate/tgate_wn112_wp112_l0p35_f14.sym} 150 1200 0 0 {name=XSup}
C {devices/lab_pin.sym} 250 1170 2 0 {name=l149 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 250 1190 2 0 {name=l150 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 50 1170 0 0 {name=l151 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 50 1190 0 0 {name=l152 sig_type=std_logic lab=ph1b}
C {devices/lab_pin.sym} 250 1210 2 0 {name=l153 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 250 1230 2 0 {name=l154 sig_type=std_logic lab=0}
C {cells/tgate/tgate_wn112_wp112_l0p35_f14.sym} 500 1200 0 0 {name=XSun}
C {devices/lab_pin.sym} 600 1170 2 0 {name=l155 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 600 1190 2 0 {name=l156 sig_type=std_logic lab=un}
C {devices/lab_pin.sym} 400 1170 0 0 {name=l157 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 400 1190 0 0 {name=l158 sig_type=std_logic lab=ph1b}
C {devices/lab_pin.sym} 600 1210 2 0 {name=l159 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 1230 2 0 {name=l160 sig_type=std_logic lab=0}
C {cells/tgate/tgate_wn112_wp112_l0p35_f14.sym} 850 1200 0 0 {name=XSvp}
C {devices/lab_pin.sym} 950 1170 2 0 {name=l161 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 950 1190 2 0 {name=l162 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 750 1170 0 0 {name=l163 sig_type=std_logic lab=ph2}
C {devices/lab_pin.sym} 750 1190 0 0 {name=l164 sig_type=std_logic lab=ph2b}
C {devices/lab_pin.sym} 950 1210 2 0 {name=l165 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 950 1230 2 0 {name=l166 sig_type=std_logic lab=0}
C {cells/tgate/tgate_wn112_wp112_l0p35_f14.sym} 1200 1200 0 0 {name=XSvn}
C {devices/lab_pin.sym} 1300 1170 2 0 {name=l167 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1300 1190 2 0 {name=l168 sig_type=std_logic lab=un}
C {devices/lab_pin.sym} 1100 1170 0 0 {name=l169 sig_type=std_logic lab=ph2}
C {devices/lab_pin.sym} 1100 1190 0 0 {name=l170 sig_type=std_logic lab=ph2b}
C {devices/lab_pin.sym} 1300 1210 2 0 {name=l171 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 1230 2 0 {name=l172 sig_type=std_logic lab=0}
T {Cu2 of the second integrator, sampling u1 in phase 1} -400 1480 0 0 0.4 0.4 {}
C {cells/mimarray/mimarray_u6p175_cf2p10_cf2n10_cu2p5_cu2n5_cx2p2_cx2n2_cd2p2_cd2n2.sym} 100 1700 0 0 {name=XU2}
C {devices/lab_pin.sym} 200 1540 3 0 {name=l173 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 200 1560 3 0 {name=l174 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 200 1580 3 0 {name=l175 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 200 1600 2 0 {name=l176 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 200 1620 2 0 {name=l177 sig_type=std_logic lab=vcmi2}
C {devices/lab_pin.sym} 200 1640 2 0 {name=l178 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 200 1660 2 0 {name=l179 sig_type=std_logic lab=vcmi2}
C {devices/lab_pin.sym} 200 1680 2 0 {name=l180 sig_type=std_logic lab=un}
C {devices/lab_pin.sym} 200 1700 2 0 {name=l181 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 200 1720 2 0 {name=l182 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 200 1740 2 0 {name=l183 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 200 1760 2 0 {name=l184 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 200 1780 2 0 {name=l185 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 200 1800 2 0 {name=l186 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 200 1820 1 0 {name=l187 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 200 1840 1 0 {name=l188 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 200 1860 1 0 {name=l189 sig_type=std_logic lab=0}
T {Operating-point ties, open from the first nanosecond} -400 2000 0 0 0.4 0.4 {}
C {devices/vsource.sym} -300 2150 0 0 {name=Vswp value="dc \{held / 2\}"}
C {devices/lab_pin.sym} -300 2120 3 0 {name=l190 sig_type=std_logic lab=swp}
C {devices/lab_pin.sym} -300 2180 1 0 {name=l191 sig_type=std_logic lab=vcmi}
C {devices/vsource.sym} -150 2150 0 0 {name=Vswn value="dc \{-held / 2\}"}
C {devices/lab_pin.sym} -150 2120 3 0 {name=l192 sig_type=std_logic lab=swn}
C {devices/lab_pin.sym} -150 2180 1 0 {name=l193 sig_type=std_logic lab=vcmi}
C {devices/vcvs.sym} 50 2150 0 0 {name=Etp value=0.5}
C {devices/lab_pin.sym} 50 2120 3 0 {name=l194 sig_type=std_logic lab=tsp}
C {devices/lab_pin.sym} 50 2180 1 0 {name=l195 sig_type=std_logic lab=swp}
C {devices/lab_pin.sym} 10 2130 0 0 {name=l196 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 10 2170 0 0 {name=l197 sig_type=std_logic lab=outp}
C {devices/vcvs.sym} 250 2150 0 0 {name=Etn value=0.5}
C {devices/lab_pin.sym} 250 2120 3 0 {name=l198 sig_type=std_logic lab=tsn}
C {devices/lab_pin.sym} 250 2180 1 0 {name=l199 sig_type=std_logic lab=swn}
C {devices/lab_pin.sym} 210 2130 0 0 {name=l200 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 210 2170 0 0 {name=l201 sig_type=std_logic lab=outn}
C {devices/res.sym} 400 2150 0 0 {name=Rtp value="1e12 noisy=0"}
C {devices/lab_pin.sym} 400 2120 3 0 {name=l202 sig_type=std_logic lab=tsp}
C {devices/lab_pin.sym} 400 2180 1 0 {name=l203 sig_type=std_logic lab=sp}
C {devices/res.sym} 550 2150 0 0 {name=Rtn value="1e12 noisy=0"}
C {devices/lab_pin.sym} 550 2120 3 0 {name=l204 sig_type=std_logic lab=tsn}
C {devices/lab_pin.sym} 550 2180 1 0 {name=l205 sig_type=std_logic lab=sn}
C {devices/bsource.sym} 700 2150 0 0 {name=Btc VAR=V FUNC="v(ib) + (v(outp) + v(outn)) / 2 - v(vcm)" m=1}
C {devices/lab_pin.sym} 700 2120 3 0 {name=l206 sig_type=std_logic lab=tc}
C {devices/lab_pin.sym} 700 2180 1 0 {name=l207 sig_type=std_logic lab=0}
C {devices/switch_ngspice.sym} 900 2150 0 0 {name=Stc model=tie}
C {devices/lab_pin.sym} 860 2150 0 0 {name=l208 sig_type=std_logic lab=tie}
C {devices/lab_pin.sym} 900 2120 3 0 {name=l209 sig_type=std_logic lab=tc}
C {devices/lab_pin.sym} 900 2180 1 0 {name=l210 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 860 2170 0 0 {name=l211 sig_type=std_logic lab=0}
C {devices/vsource.sym} 1050 2150 0 0 {name=Vtie value="pwl(0 1 0.5n 1 1n 0)"}
C {devices/lab_pin.sym} 1050 2120 3 0 {name=l212 sig_type=std_logic lab=tie}
C {devices/lab_pin.sym} 1050 2180 1 0 {name=l213 sig_type=std_logic lab=0}
C {devices/code_shown.sym} 1700 -400 0 0 {name=params only_toplevel=false value="* Levels, clock and reset timing, offset and held state
.param vcm    = 0.6
.param vrefp  = 0.9
.param vrefn  = 0.3
.param vcmi2  = 0.29
.param per    = 195.3125n
.param half   = \{per / 2\}
.param gap    = 2.328n
.param early  = 1n
.param edge   = 0.2n
.param width  = \{half - 2 * gap\}
.param rston  = 1e-3
.param rstoff = 1
.param vos    = 0
.param held   = 0
.param cw     = 50f
.model tie sw vt=0.5 vh=0.1 ron=1 roff=1e15

* Settling is read to 0.01 % of a 0.36 V step, which needs a tight tolerance
.options reltol=1e-5
"}
C {devices/code_shown.sym} 3000 -400 0 0 {name=control only_toplevel=false value=".control
set num_threads = 1

* Input offset at the limit of the ota_offset row, over its 3-sigma value at tt
let vos3 = 10e-3

* ============================================================================
* Operating point
* ============================================================================

op
let gm1 = @m.xota.xpair.xa.msky130_fd_pr__pfet_01v8_lvt[gm] * 1e6
let vcmi = v(vcmi)
echo gm1_us = $&gm1
echo vcmi_v = $&vcmi

* ============================================================================
* Settling
* ============================================================================

* Every phase is four times as long, so that each phase 2 reaches its final
* value. The error at the end of a normal 93 ns phase is read against that
* value, in the same run.
alterparam per = 781.25n
alterparam gap = 9.312n
alterparam early = 4n
reset
tran 0.05n 3.125u 0 0.5n
let per = 781.25e-9
let gap = 9.312e-9
let width = 93e-9
let ln10 = ln(10)
let vout = v(outp) - v(outn)
foreach k 2 3
  let t0 = ($k + 0.5) * per + gap
  let tend = t0 + width
  let tfin = t0 + 4 * width
  let tp1 = t0 - 2 * gap
  meas tran vstart find vout at=$&tp1
  meas tran vend find vout at=$&tend
  meas tran vfin find vout at=$&tfin
  let step = vfin - vstart

  * Slew rate from 20 % to 80 % of the step, after the feedthrough of the
  * switched plates has kicked the output the other way
  let low = vstart + 0.2 * step
  let high = vstart + 0.8 * step
  meas tran t20 when vout=$&low td=$&t0 cross=1
  meas tran t80 when vout=$&high td=$&t0 cross=1
  let slew = 0.6 * abs(step) / (t80 - t20) / 1e6

  * Last crossing of each error band inside the phase; outside it the
  * difference is held under the band
  let win = (time gt t0) * (time lt tfin)
  let band = abs(step) * 1e-2
  let e = win * (abs(vout - vfin) - band) - (1 - win) * band
  meas tran t1 when e=0 cross=last
  let band = abs(step) * 1e-3
  let e = win * (abs(vout - vfin) - band) - (1 - win) * band
  meas tran t2 when e=0 cross=last
  let band = abs(step) * 1e-4
  let e = win * (abs(vout - vfin) - band) - (1 - win) * band
  meas tran t3 when e=0 cross=last

  let settle = (t2 - t0) * 1e9
  let fine = (t3 - t0) * 1e9
  let tau = (t2 - t1) / ln10 * 1e9
  let error = (vend - vfin) * 1e6
  let share = (vend - vfin) / step * 100
  if $k = 2
    set way = down
  else
    set way = up
  end

  * Every figure is read against the end of the long phase, so the output
  * must be still there. Otherwise no figure is printed and the undefined
  * vector voids the run.
  let tlate = tfin - 20e-9
  meas tran vlate find vout at=$&tlate
  if abs(vfin - vlate) gt abs(step) * 1e-4
    echo ota_settle: the output still moves at the end of the long phase 2
    let void = output_not_settled
  else
    echo step_\{$way\}_v = $&step
    echo slew_\{$way\}_vus = $&slew
    echo settle_\{$way\}_ns = $&settle
    echo settle_fine_\{$way\}_ns = $&fine
    echo tau_\{$way\}_ns = $&tau
    echo error_\{$way\}_uv = $&error
    echo error_\{$way\}_pct = $&share
  end
end

* ============================================================================
* Reset
* ============================================================================

* RST for one clock from a held differential state of 0.54 V, the largest
* state of the first integrator, with the offset at minus, zero and plus its
* 3-sigma value. The residual is read at the end of the first phase 1 after
* RST falls, before the first integration.
alterparam per = 195.3125n
alterparam gap = 2.328n
alterparam early = 1n
alterparam held = 0.54
alterparam rston = 1n
alterparam rstoff = 195.3125n
foreach sign -1 0 1
  let vos = $sign * vos3
  alterparam vos = $&vos
  reset
  tran 0.05n 293n 0 0.2n
  let rston = 1e-9
  let rstoff = 195.3125e-9
  let tread = rstoff + 2.328e-9 + 93e-9 - 0.5e-9
  let vcf = (v(sp) - v(outn)) - (v(sn) - v(outp))
  let tleft = rstoff - 0.5e-9
  meas tran cf find vcf at=$&tread
  meas tran cfleft find vcf at=$&tleft

  * Least width: the last time in reset at which more than 1 mV is left
  let win = (time gt rston) * (time lt rstoff)
  let e = win * (abs(vcf) - 1e-3) - (1 - win) * 1e-3
  meas tran held1 when e=0 cross=last
  let residual = cf * 1e3
  let left = cfleft * 1e3
  let least = (held1 - rston) * 1e9
  if $sign = -1
    set name = neg_
  end
  if $sign = 0
    set name = zero_
  end
  if $sign = 1
    set name = pos_
  end
  echo reset_residual_\{$name\}mv = $&residual
  echo reset_left_\{$name\}mv = $&left
  echo reset_least_\{$name\}ns = $&least

  * Common modes through the reset and after it
  if $sign = 0
    let inreset = (time gt rston) * (time lt rstoff)
    let after = (time gt rstoff) * (time lt tread)
    let vcmi_top = vecmax(v(vcmi) * inreset)
    let outcm = (v(outp) + v(outn)) / 2 * after + (1 - after)
    let out_cm_low = vecmin(outcm)
    echo reset_vcmi_peak_v = $&vcmi_top
    echo release_out_cm_low_v = $&out_cm_low
  end
end
.endc
"}
