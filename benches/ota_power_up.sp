* ota_power_up : bias tree of the OTA from a supply ramp, no initial state

* ============================================================================
* First integrator in phase 2, VDD and IBIAS ramped from zero
* ============================================================================

* The summing nodes are held at VCMI through 100 kOhm so that the input
* pair conducts, and no node gets a .nodeset or an initial condition
.param vcm = 0.6

Vvdd vdd 0 pwl(0 0 10u {vdd} 1 {vdd})
Ib   ib  0 pwl(0 0 10u 10u 1 10u)
Vvcm vcm 0 dc {vcm}
Vrst rst 0 dc 0
Vlo  lo  0 dc 0
Vhi  hi  vdd dc 0

XOTA inp inn outp outn cmc vcmi ib rst vdd 0 ota
XCM  outp outn cmc ib vcm lo hi hi lo vdd 0 cmfb
XC   inp 0 inn 0 inp outn inn outp 0 mimarray_u6p175_cs1p10_cs1n10_cf1p25_cf1n25
Rtp  vcmi inp 100k
Rtn  vcmi inn 100k

* ============================================================================
* Currents and bias nodes 30 us after the ramp
* ============================================================================

.control
set num_threads = 1
save all @m.xota.xtail.xcout1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xota.xtail.xcout2.msky130_fd_pr__pfet_01v8_lvt[id]
tran 20n 40u uic
meas tran tail_a find @m.xota.xtail.xcout1.msky130_fd_pr__pfet_01v8_lvt[id] at=40u
meas tran replica_a find @m.xota.xtail.xcout2.msky130_fd_pr__pfet_01v8_lvt[id] at=40u
meas tran vcmi_v find v(vcmi) at=40u
meas tran ibias_v find v(ib) at=40u
let tail_ua = tail_a * 1e6
let replica_ua = replica_a * 1e6
echo tail_ua = $&tail_ua
echo replica_ua = $&replica_ua
echo vcmi_v = $&vcmi_v
echo ibias_v = $&ibias_v
.endc

.end
