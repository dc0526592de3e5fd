* ota_headroom : tail margin over its 1 % point and input pair saturation

* ============================================================================
* OTA at its operating point, first integrator closed at DC
* ============================================================================

.param vcm = 0.6

Vvdd vdd 0 dc {vdd}
Ib   ib  0 dc 10u
Vvcm vcm 0 dc {vcm}
Vrst rst 0 dc 0
Vlo  lo  0 dc 0
Vhi  hi  vdd dc 0

XOTA inp inn outp outn cmc vcmi ib rst vdd 0 ota
XCM  outp outn cmy ib vcm lo hi hi lo vdd 0 cmfb
XC   inp 0 inn 0 inp outn inn outp 0 mimarray_u6p175_cs1p10_cs1n10_cf1p25_cf1n25
Etp  tp vcmi outn outp 0.5
Etn  tn vcmi outp outn 0.5
Rtp  tp inp 1e12
Rtn  tn inn 1e12
Btc  tc 0 v = v(ib) + (v(outp) + v(outn)) / 2 - v(vcm)
Ltc  tc cmc 1e12

* ============================================================================
* A copy of the tail mirror on the OTA's own gate voltages
* ============================================================================

* The copy's IN and BIAS follow the OTA's IBIAS and PB through unit-gain
* sources, so its output current against voltage is that of the tail at
* the same bias
Ein  cin  0 ib 0 1
Ebs  cbs  0 xota.pb 0 1
XT   cin cbs tout trep vdd mirror_p_w80_l2_wc80_lc0p5_r1p6x0p2_f20_b20
Vrep trep 0 dc 0
Vout tout 0 dc 0.5

.control
set num_threads = 1
op
let tail_v = v(xota.tail)
let pair_vsd_v = v(xota.tail) - v(xota.d1)
let pair_vdsat_v = @m.xota.xpair.xa.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let pair_margin_v = pair_vsd_v - pair_vdsat_v
echo vcmi_v = $&v(vcmi)
echo tail_v = $&tail_v
echo pair_vsd_v = $&pair_vsd_v
echo pair_vdsat_v = $&pair_vdsat_v
echo pair_margin_v = $&pair_margin_v
let header_drop_mv = (v(vdd) - v(xota.sp)) * 1000
let footer_drop_mv = v(xota.sn) * 1000
echo header_drop_mv = $&header_drop_mv
echo footer_drop_mv = $&footer_drop_mv
set oprun = $curplot

* 1 % point: the highest output voltage at which the copy still gives 99 %
* of its current at 0.5 V
dc vout 0.3 1.3 0.001
let current = i(vout)
let start = floor((0.5 - 0.3) / 0.001 + 0.5)
let target = 0.99 * current[start]
meas dc tail_1pct_v when current=$&target fall=1
let tail_margin_v = tail_1pct_v - {$oprun}.tail_v
echo tail_margin_v = $&tail_margin_v
.endc

.end
