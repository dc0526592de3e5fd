* lc_break : differential loop of ota_loop broken by a large L and C

* ============================================================================
* First network, as in ota_loop, with a replica load behind each break
* ============================================================================

.param vcm = 0.6
.param cw  = 50f
.param cin = 0.1p

Vvcm vcm 0 dc {vcm}
Vrst rst 0 dc 0
Vlo  lo  0 dc 0
Vhi  hi  0 dc {vdd}
Vdd  vdd 0 dc {vdd}
Ib   ib  0 dc 10u

XOTA inp inn outp outn cmc vcmi ib rst vdd 0 ota
XCM  outp outn cmc ib vcm lo hi hi lo vdd 0 cmfb
XC   inp 0 inn 0 inp xn inn xp 0 mimarray_u6p175_cs1p10_cs1n10_cf1p25_cf1n25
Cwp  xp 0 {cw}
Cwn  xn 0 {cw}

Etp tp vcmi xn xp 0.5
Etn tn vcmi xp xn 0.5
Rtp tp inp 1e12
Rtn tn inn 1e12
Btc tc 0 V = v(ib) + (v(outp) + v(outn)) / 2 - v(vcm)
Ltc tc cmc 1e12

* 1e12 H keeps the DC loop and opens the AC one, and 1 F drives the
* network side from the test sources
.options klu
Lbrp outp xp 1e12
Lbrn outn xn 1e12
Cbrp xp sdp 1
Cbrn xn sdn 1
Vsdp sdp 0 dc 0 ac 0.5
Vsdn sdn 0 dc 0 ac 0.5 180

* Replica of the network on the OTA side, with the stand-in's input
* capacitance in place of the OTA
XR   rp 0 rn 0 rp outn rn outp 0 mimarray_u6p175_cs1p10_cs1n10_cf1p25_cf1n25
Crwp outp 0 {cw}
Crwn outn 0 {cw}
Crp  rp 0 {cin}
Crn  rn 0 {cin}
Erp  srp vcmi outn outp 0.5
Ern  srn vcmi outp outn 0.5
Rrp  srp rp 1e12
Rrn  srn rn 1e12

* ============================================================================
* Loop gain
* ============================================================================

.control
set num_threads = 1
ac dec 30 10 1e9
let t = -(v(outp) - v(outn)) / (v(xp) - v(xn))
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
