* ota_lc_break : first integrator's loop broken at the OTA gates by L and C

* ============================================================================
* First integrator in phase 2, as network 1 of ota_loop
* ============================================================================

.param vcm = 0.6
.param cw  = 50f

Vvcm vcm 0 dc {vcm}
Vrst rst 0 dc 0
Vlo  lo  0 dc 0
Vhi  hi  0 dc {vdd}
Vdd  vdd 0 dc {vdd}
Ib   ib  0 dc 10u

XOTA inp inn outp outn cmc vcmi ib rst vdd 0 ota
XCM  outp outn cmc ib vcm lo hi hi lo vdd 0 cmfb
XC   sp 0 sn 0 sp outn sn outp 0 mimarray_u6p175_cs1p10_cs1n10_cf1p25_cf1n25
Cwp  outp 0 {cw}
Cwn  outn 0 {cw}

* Summing nodes and control pin tied as in ota_loop
Etp tp vcmi outn outp 0.5
Etn tn vcmi outp outn 0.5
Rtp tp sp 1e12
Rtn tn sn 1e12
Btc tc 0 v = v(ib) + (v(outp) + v(outn)) / 2 - v(vcm)
Ltc tc cmc 1e12

* ============================================================================
* Break at the gates
* ============================================================================

* 1e12 H carries the DC from the summing nodes to the gates and opens the
* loop above 1e-6 Hz, and 1 F drives the gates from the test sources. A
* second OTA, biased alike, loads the summing nodes with the gate
* capacitance that the break takes away.
Lbp sp inp 1e12
Lbn sn inn 1e12
Cbp inp dp 1
Cbn inn dn 1
Vdp dp 0 dc 0 ac 0.5
Vdn dn 0 dc 0 ac 0.5 180

Vddr vddr 0 dc {vdd}
Ibr  ibr  0 dc 10u
XREP sp sn rp rn rc vcmir ibr rst vddr 0 ota
XCMR rp rn rc ibr vcm lo hi hi lo vddr 0 cmfb
Crp  rp 0 1p
Crn  rn 0 1p

* ============================================================================
* Loop gain
* ============================================================================

.control
set num_threads = 1
ac dec 20 10 1e9
let t = -(v(sp) - v(sn)) / (v(inp) - v(inn))
let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
let f = real(frequency)
let t_db = db(t)
let t_ph = cph(t) * 180 / pi
let lc_dc_gain_db = db(gain[0])
echo lc_dc_gain_db = $&lc_dc_gain_db

* First falling crossing of 0 dB
let n = length(t_db)
let k = 1
let cross = 0
while k lt n
  if t_db[k - 1] ge 0 and t_db[k] lt 0
    let cross = k
    break
  end
  let k = k + 1
end
if cross gt 0
  let a = t_db[cross - 1] / (t_db[cross - 1] - t_db[cross])
  let lf = log10(f[cross - 1]) + a * (log10(f[cross]) - log10(f[cross - 1]))
  let lc_ugf_mhz = 10^lf / 1e6
  let lc_pm_deg = 180 + t_ph[cross - 1] + a * (t_ph[cross] - t_ph[cross - 1])
  echo lc_ugf_mhz = $&lc_ugf_mhz
  echo lc_pm_deg = $&lc_pm_deg
end
.endc

.end
