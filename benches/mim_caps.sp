* mim_caps : group values, ratios and plate parasitics of the MIM arrays

* ============================================================================
* Arrays, every plate on its own grounded source
* ============================================================================

X1 t_cs1p b_cs1p t_cs1n b_cs1n t_cf1p b_cf1p t_cf1n b_cf1n 0
+ mimarray_u6p175_cs1p10_cs1n10_cf1p25_cf1n25
X2 t_cf2p b_cf2p t_cf2n b_cf2n t_cu2p b_cu2p t_cu2n b_cu2n
+ t_cx2p b_cx2p t_cx2n b_cx2n t_cd2p b_cd2p t_cd2n b_cd2n 0
+ mimarray_u6p175_cf2p10_cf2n10_cu2p5_cu2n5_cx2p2_cx2n2_cd2p2_cd2n2
X3 t_ccp b_ccp t_ccn b_ccn 0
+ mimarray_u6p175_ccp18_ccn18
X4 t_cmp b_cmp t_cmn b_cmn t_crp b_crp t_crn b_crn 0
+ mimarray_u6p175_cmp2_cmn2_crp1_crn1

vt_cs1p t_cs1p 0 dc 0 ac 0
vb_cs1p b_cs1p 0 dc 0 ac 0
vt_cs1n t_cs1n 0 dc 0 ac 0
vb_cs1n b_cs1n 0 dc 0 ac 0
vt_cf1p t_cf1p 0 dc 0 ac 0
vb_cf1p b_cf1p 0 dc 0 ac 0
vt_cf1n t_cf1n 0 dc 0 ac 0
vb_cf1n b_cf1n 0 dc 0 ac 0
vt_cf2p t_cf2p 0 dc 0 ac 0
vb_cf2p b_cf2p 0 dc 0 ac 0
vt_cf2n t_cf2n 0 dc 0 ac 0
vb_cf2n b_cf2n 0 dc 0 ac 0
vt_cu2p t_cu2p 0 dc 0 ac 0
vb_cu2p b_cu2p 0 dc 0 ac 0
vt_cu2n t_cu2n 0 dc 0 ac 0
vb_cu2n b_cu2n 0 dc 0 ac 0
vt_cx2p t_cx2p 0 dc 0 ac 0
vb_cx2p b_cx2p 0 dc 0 ac 0
vt_cx2n t_cx2n 0 dc 0 ac 0
vb_cx2n b_cx2n 0 dc 0 ac 0
vt_cd2p t_cd2p 0 dc 0 ac 0
vb_cd2p b_cd2p 0 dc 0 ac 0
vt_cd2n t_cd2n 0 dc 0 ac 0
vb_cd2n b_cd2n 0 dc 0 ac 0
vt_ccp  t_ccp  0 dc 0 ac 0
vb_ccp  b_ccp  0 dc 0 ac 0
vt_ccn  t_ccn  0 dc 0 ac 0
vb_ccn  b_ccn  0 dc 0 ac 0
vt_cmp  t_cmp  0 dc 0 ac 0
vb_cmp  b_cmp  0 dc 0 ac 0
vt_cmn  t_cmn  0 dc 0 ac 0
vb_cmn  b_cmn  0 dc 0 ac 0
vt_crp  t_crp  0 dc 0 ac 0
vb_crp  b_crp  0 dc 0 ac 0
vt_crn  t_crn  0 dc 0 ac 0
vb_crn  b_crn  0 dc 0 ac 0

* ============================================================================
* One plate driven at a time, all others at AC ground
* ============================================================================

* The capacitance of a group is the current that its driven top plate
* sends into its bottom plate's source. What the driven plate sends
* anywhere else is its parasitic to ground (VSS, the shield and every
* other plate). Values are in fF.

.control
set num_threads = 1
let omega = 2 * pi * 1e6
let value = vector(18)
let top = vector(18)
let bottom = vector(18)
let k = 0
foreach group cs1p cs1n cf1p cf1n cf2p cf2n cu2p cu2n cx2p cx2n cd2p cd2n ccp ccn cmp cmn crp crn
  alter vt_$group ac = 1
  ac lin 1 1meg 1meg
  let value[k] = imag(i(vb_$group)) / omega * 1e15
  let top[k] = -imag(i(vt_$group)) / omega * 1e15 - value[k]
  alter vt_$group ac = 0
  alter vb_$group ac = 1
  ac lin 1 1meg 1meg
  let bottom[k] = -imag(i(vb_$group)) / omega * 1e15 - value[k]
  alter vb_$group ac = 0
  let c = value[k]
  let t = top[k]
  let b = bottom[k]
  echo c_$group = $&c
  echo top_$group = $&t
  echo bottom_$group = $&b
  let k = k + 1
end

* Unit value from Cf1, the largest group
let unit = (value[2] + value[3]) / 50
echo unit_ff = $&unit

* Ratios against their drawn unit counts, error in percent
let a1p = value[0] / value[2]
let a1n = value[1] / value[3]
let u2p = value[6] / value[4]
let u2n = value[7] / value[5]
let x2p = value[8] / value[4]
let x2n = value[9] / value[5]
let d2p = value[10] / value[4]
let d2n = value[11] / value[5]
let a1p_err = (a1p / 0.4 - 1) * 100
let a1n_err = (a1n / 0.4 - 1) * 100
let u2p_err = (u2p / 0.5 - 1) * 100
let u2n_err = (u2n / 0.5 - 1) * 100
let x2p_err = (x2p / 0.2 - 1) * 100
let x2n_err = (x2n / 0.2 - 1) * 100
let d2p_err = (d2p / 0.2 - 1) * 100
let d2n_err = (d2n / 0.2 - 1) * 100
echo a1p = $&a1p
echo a1n = $&a1n
echo a1p_err_pct = $&a1p_err
echo a1n_err_pct = $&a1n_err
echo u2p_err_pct = $&u2p_err
echo u2n_err_pct = $&u2n_err
echo x2p_err_pct = $&x2p_err
echo x2n_err_pct = $&x2n_err
echo d2p_err_pct = $&d2p_err
echo d2n_err_pct = $&d2n_err

* Halves against each other
let cs1_pn = (value[0] / value[1] - 1) * 100
let cf1_pn = (value[2] / value[3] - 1) * 100
let cf2_pn = (value[4] / value[5] - 1) * 100
let cc_pn = (value[12] / value[13] - 1) * 100
echo cs1_pn_pct = $&cs1_pn
echo cf1_pn_pct = $&cf1_pn
echo cf2_pn_pct = $&cf2_pn
echo cc_pn_pct = $&cc_pn
.endc

.end
