v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {ota_offset} -400 -500 0 0 0.6 0.6 {}
T {Supply, bias, reset and VCM} -400 -420 0 0 0.4 0.4 {}
C {devices/vsource.sym} -300 -300 0 0 {name=Vdd value="dc \{vdd\}"}
C {devices/lab_pin.sym} -300 -330 3 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -300 -270 1 0 {name=l2 sig_type=std_logic lab=0}
C {devices/isource.sym} -100 -300 0 0 {name=Ib value="dc 10u"}
C {devices/lab_pin.sym} -100 -330 3 0 {name=l3 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -100 -270 1 0 {name=l4 sig_type=std_logic lab=0}
C {devices/vsource.sym} 100 -300 0 0 {name=Vrst value="dc 0"}
C {devices/lab_pin.sym} 100 -330 3 0 {name=l5 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 100 -270 1 0 {name=l6 sig_type=std_logic lab=0}
C {devices/vsource.sym} 300 -300 0 0 {name=Vvcm value="dc \{vcm\}"}
C {devices/lab_pin.sym} 300 -330 3 0 {name=l7 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 300 -270 1 0 {name=l8 sig_type=std_logic lab=0}
T {OTA with the DC state of its CMFB} -400 -120 0 0 0.4 0.4 {}
C {blocks/ota/ota.sym} 100 100 0 0 {name=XOTA}
C {devices/lab_pin.sym} 0 50 0 0 {name=l9 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 0 70 0 0 {name=l10 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 200 50 0 1 {name=l11 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 200 70 0 1 {name=l12 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 0 90 0 0 {name=l13 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 200 90 0 1 {name=l14 sig_type=std_logic lab=vcmi}
C {devices/lab_pin.sym} 200 110 0 1 {name=l15 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 0 110 0 0 {name=l16 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 200 130 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 150 0 1 {name=l18 sig_type=std_logic lab=0}
C {devices/bsource.sym} 500 100 0 0 {name=Bcmc VAR=V FUNC="v(ib) + (v(outp) + v(outn)) / 2 - v(vcm)" m=1}
C {devices/lab_pin.sym} 500 70 3 0 {name=l19 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 500 130 1 0 {name=l20 sig_type=std_logic lab=0}
T {Unity differential feedback, Vx in series with INP} -400 300 0 0 0.4 0.4 {}
C {devices/vcvs.sym} -300 500 0 0 {name=Efp value=0.5}
C {devices/lab_pin.sym} -300 470 3 0 {name=l21 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} -300 530 1 0 {name=l22 sig_type=std_logic lab=vcmi}
C {devices/lab_pin.sym} -340 480 0 0 {name=l23 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -340 520 0 0 {name=l24 sig_type=std_logic lab=outp}
C {devices/vsource.sym} -100 500 0 0 {name=Vx value="dc 0"}
C {devices/lab_pin.sym} -100 470 3 0 {name=l25 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -100 530 1 0 {name=l26 sig_type=std_logic lab=fp}
C {devices/vcvs.sym} 150 500 0 0 {name=Efn value=0.5}
C {devices/lab_pin.sym} 150 470 3 0 {name=l27 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 150 530 1 0 {name=l28 sig_type=std_logic lab=vcmi}
C {devices/lab_pin.sym} 110 480 0 0 {name=l29 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 110 520 0 0 {name=l30 sig_type=std_logic lab=outn}
C {devices/code_shown.sym} 1000 -400 0 0 {name=params only_toplevel=false value="* Bcmc holds CMC at IBIAS + output common mode - VCM, the level that
* the CMFB's refresh leaves on its capacitors
.param vcm = 0.6
"}
C {devices/code_shown.sym} 2000 -400 0 0 {name=control only_toplevel=false value=".control
set num_threads = 1

* ============================================================================
* Offset and device gm
* ============================================================================

* The loop gain of about 730 leaves the output difference 0.14 % short of
* the input-referred offset, which is ignored
op
let offset_mv   = (v(outp) - v(outn)) * 1000
let gm_pair_us  = @m.xota.xpair.xa.msky130_fd_pr__pfet_01v8_lvt[gm] * 1e6
let gm_dio_us   = @m.xota.xdio.xa.msky130_fd_pr__nfet_01v8_lvt[gm] * 1e6
let gm_cross_us = @m.xota.xcross.xa.msky130_fd_pr__nfet_01v8_lvt[gm] * 1e6
echo offset_mv = $&offset_mv
echo gm_pair_us = $&gm_pair_us
echo gm_dio_us = $&gm_dio_us
echo gm_cross_us = $&gm_cross_us
set base = $curplot

* ============================================================================
* Step on INP
* ============================================================================

* Vx adds to INP, so the output difference must move by +5 mV
alter vx dc = 5m
op
let offset_shift_mv = (v(outp) - v(outn)) * 1000 - \{$base\}.offset_mv
echo offset_shift_mv = $&offset_shift_mv
.endc
"}
