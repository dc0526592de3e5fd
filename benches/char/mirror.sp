mirror
* ----------------------------------------------------------------------------
* mirror.sp : cascode mirror copy ratio, compliance and mismatch
* ----------------------------------------------------------------------------

* Run from build/char after make simnetlists, because the variants are
* included from ../netlist/sim relative to the working folder. A missing
* netlist stops ngspice with exit code 1 at the .end of the first circuit
* that includes it, before any figure is printed.

* ngspice reads the includes of a circuit before its libraries, so a circuit
* with both names only a missing netlist even when the kit is missing too.
* The pfet pairs are therefore simulated first, in a circuit of their own
* without the netlists. Their figures and those of the Monte Carlo are held
* back and printed last.

* Each load of the kit takes about 6 s longer than the one before it, and a
* load of the _mm corner grows faster than its device count. The Monte
* Carlo therefore runs in batches of 100 copies, two for each variant. One
* circuit of all 400 copies took 15 minutes to load.

* With ideal sources forcing the reference and bias currents, a plain
* operating point at -40 C puts IN of the p mirror between -214 V and -247 V
* in every corner, and a nodeset on IN does not prevent it at the crossing.
* Both currents are therefore scaled by the voltage of ramp, and every
* analysis of a mirror is a DC sweep that raises ramp from 0 to 1 in steps of
* 0.1, so each solution starts from the one below it and the first from no
* current at all. The output sweep repeats the ramp at every output step.
* IN, BIAS and both X nodes are checked against the rails over every point,
* and a node outside stops the deck before its figures.

* Reltol is tightened to 1e-5, because at the default each ramp ends with IN
* up to 0.3 mV away from its neighbours in the output sweep (p mirror at ff
* and -40 C), which at a gm/ID near 10 moves the copy by about 0.3 % from one
* output step to the next.

* The netlist is built with circbyline so that the model corner can change
* inside one run. The kit path is set with setcs and passed in quotes
* because ngspice folds other control lines to lower case, which would turn
* PDK_ROOT into pdk_root and sky130A into sky130a. wnflag makes ngspice pick
* the model bin by the finger width W/nf, as the kit's models are binned.

.control
set num_threads=1

* Seed with setseed, because set rndseed does not reach the agauss draws of
* the model library in ngspice-45, and those then change from run to run.
setseed 20261223

* Kit from PDK_ROOT, /opt/pdk when unset or empty
* An unset PDK_ROOT also prints "no such variable" before the default is
* taken. A kit that is not there stops ngspice with exit code 1 at the first
* .end, before any figure is printed.
setcs root = "$PDK_ROOT"
strcmp given "$root" ""
if $given = 0
  setcs root = "/opt/pdk"
end
setcs kit = "$root/sky130A/libs.tech/combined/sky130.lib.spice"

* ============================================================================
* Conditions and variants
* ============================================================================

set names    = ( tt   ss_hot crossing ff_cold )
set corners  = ( tt   ss     ss       ff      )
set reload   = ( 1    1      0        1       )
set temps    = ( 27   85     -40      -40     )
set supplies = ( 1.2  1.2    1.14     1.2     )
let conditions = 4

* The p mirror sources the OTA 1 tail, so its reference and bias currents
* are drawn out of IN and BIAS. The n mirror sinks, and both are pushed in.
set variants = ( mirror_p_w40_l2_wc40_lc0p5_r1p6_f10_b8 mirror_n_w16_l2_wc32_lc0p5_r1_f8_b6 )
set types    = ( p    n    )
set devices  = ( pfet nfet )
set biases   = ( 2u   4u   )
let count    = 2

let reference = 10u
let nominal   = 0.6
let step      = 1m
let tolerance = 0.01
let ramp_step = 0.1
let ramps     = floor(1 / ramp_step + 0.5) + 1

* A node that sits on a rail in the output sweep comes out a few fV past it,
* so the rail check allows 1 mV
let slack     = 1m

* Monte Carlo at tt_mm, and the pfet pair at the p mirror's two-finger unit
* and current density
let samples   = 200
let batch     = 100
let batches   = samples / batch
set pair      = pfet_w8_l2_f2
let pair_w    = 8
let pair_l    = 2
let pair_nf   = 2
let pair_bias = 2u

* Datasheet figure of the nfet pairs, sigma x sqrt(WL) at tt in mV um
let nfet_low  = 7.3
let nfet_high = 8.2

* Counters and held figures live in the constants plot, because a vector
* made after an analysis belongs to that analysis and is gone after the next
let c          = 1
let k          = 1
let b          = 1
let j          = 1
let n          = 1
let sample     = 0
let supply     = 1.2
let pair_mean  = 0
let pair_sigma = 0
let mc_sum     = vector(count) * 0
let mc_square  = vector(count) * 0
let gm_ids     = vector(count) * 0
let areas_r    = vector(count) * 0
let areas_out1 = vector(count) * 0

* ============================================================================
* Pfet pair mismatch
* ============================================================================

* Diode-connected pairs fed by equal ideal currents, as in nfet_offset.sp
circbyline * mirror pfet pairs tt_mm
circbyline .lib \"$kit\" tt_mm
circbyline .option wnflag=1
circbyline vdd vdd 0 1.2
let n = 1
while n <= samples
  circbyline ia$&n ga$&n 0 dc $&pair_bias
  circbyline ib$&n gb$&n 0 dc $&pair_bias
  circbyline xa$&n ga$&n ga$&n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=$&pair_w l=$&pair_l nf=$&pair_nf
  circbyline xb$&n gb$&n gb$&n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=$&pair_w l=$&pair_l nf=$&pair_nf
  let n = n + 1
end
circbyline .end

option temp = 27
option reltol = 1e-5
op
let offset = vector(samples)
let n = 1
while n <= samples
  foreach node ga gb
    let inside = 0
    let inside = (v({$node}{$&n}) ge -slack) * (v({$node}{$&n}) le supply + slack)
    if inside = 0
      echo "mirror.sp: pfet pair $&n at tt_mm: $node is not between the rails"
      quit 1
    end
  end
  let offset[n - 1] = v(ga$&n) - v(gb$&n)
  let n = n + 1
end
let pair_mean  = mean(offset)
let pair_sigma = sqrt(mean(offset * offset) - mean(offset)^2)
let found = 0
let found = pair_sigma gt 0
if found = 0
  echo "mirror.sp: no spread of the pfet pairs"
  quit 1
end

* ============================================================================
* Copy ratio mismatch at tt
* ============================================================================

* Every device of every copy draws its own mismatch, cascodes and bias
* stacks included. Both netlists are included in every batch, so that a
* missing one stops the first.
let k = 1
while k <= count
  set variant = $variants[$&k]
  strcmp side $types[$&k] p
  let b = 1
  while b <= batches
    remcirc
    circbyline * mirror tt_mm $variant batch $&b
    circbyline .lib \"$kit\" tt_mm
    circbyline .option wnflag=1
    let j = 1
    while j <= count
      circbyline .include ../netlist/sim/$variants[$&j].spice
      let j = j + 1
    end
    circbyline vdd vdd 0 1.2
    circbyline vramp ramp 0 dc 1
    let n = 1
    while n <= batch
      if $side = 0
        circbyline x$&n in$&n bias$&n out$&n vdd $variant
        circbyline gref$&n in$&n 0 ramp 0 $&reference
        circbyline gbias$&n bias$&n 0 ramp 0 $biases[$&k]
      else
        circbyline x$&n in$&n bias$&n out$&n 0 $variant
        circbyline gref$&n vdd in$&n ramp 0 $&reference
        circbyline gbias$&n vdd bias$&n ramp 0 $biases[$&k]
      end
      circbyline vout$&n out$&n 0 dc $&nominal
      let n = n + 1
    end
    circbyline .end

    option temp = 27
    option reltol = 1e-5
    dc vramp 0 1 $&ramp_step
    let last = length(v(ramp)) - 1
    let n = 1
    while n <= batch
      let sample = (b - 1) * batch + n
      foreach node in bias
        let inside = 0
        let inside = (vecmin(v({$node}{$&n})) ge -slack) * (vecmax(v({$node}{$&n})) le supply + slack)
        if inside = 0
          echo "mirror.sp: $variant sample $&sample at tt_mm: $node is not between the rails"
          quit 1
        end
      end
      foreach node xr xout1
        let inside = 0
        let inside = (vecmin(v(x{$&n}.{$node})) ge -slack) * (vecmax(v(x{$&n}.{$node})) le supply + slack)
        if inside = 0
          echo "mirror.sp: $variant sample $&sample at tt_mm: $node is not between the rails"
          quit 1
        end
      end
      let ratio = abs(i(vout$&n)[last]) / reference
      let mc_sum[k - 1]    = mc_sum[k - 1] + ratio
      let mc_square[k - 1] = mc_square[k - 1] + ratio^2
      let n = n + 1
    end
    let b = b + 1
  end
  let k = k + 1
end

* ============================================================================
* Copy ratio, compliance and output resistance
* ============================================================================

let c = 1
while c <= conditions
  set name = $names[$&c]
  let supply = $supplies[$&c]

* Netlist
  if $reload[$&c] = 1
    remcirc
    circbyline * mirror $corners[$&c]
    circbyline .lib \"$kit\" $corners[$&c]
    circbyline .option wnflag=1
    let j = 1
    while j <= count
      circbyline .include ../netlist/sim/$variants[$&j].spice
      let j = j + 1
    end
    circbyline vdd vdd 0 1.2
    circbyline vramp ramp 0 dc 1
    let k = 1
    while k <= count
      strcmp side $types[$&k] p
      if $side = 0
        circbyline x$&k in$&k bias$&k out$&k vdd $variants[$&k]
        circbyline gref$&k in$&k 0 ramp 0 $&reference
        circbyline gbias$&k bias$&k 0 ramp 0 $biases[$&k]
      else
        circbyline x$&k in$&k bias$&k out$&k 0 $variants[$&k]
        circbyline gref$&k vdd in$&k ramp 0 $&reference
        circbyline gbias$&k vdd bias$&k ramp 0 $biases[$&k]
      end
      circbyline vout$&k out$&k 0 dc $&nominal
      let k = k + 1
    end
    circbyline .end
  end

  option temp = $temps[$&c]
  option reltol = 1e-5
  alter vdd dc = $supplies[$&c]

* Operating point at 0.6 V, the last point of the ramp. The device
* parameters read after a DC sweep are those of its last point.
  dc vramp 0 1 $&ramp_step
  let last = length(v(ramp)) - 1
  let k = 1
  while k <= count
    set variant = $variants[$&k]
    foreach node in bias
      let inside = 0
      let inside = (vecmin(v({$node}{$&k})) ge -slack) * (vecmax(v({$node}{$&k})) le supply + slack)
      if inside = 0
        echo "mirror.sp: $variant at $name: $node is not between the rails"
        quit 1
      end
    end
    foreach node xr xout1
      let inside = 0
      let inside = (vecmin(v(x{$&k}.{$node})) ge -slack) * (vecmax(v(x{$&k}.{$node})) le supply + slack)
      if inside = 0
        echo "mirror.sp: $variant at $name: $node is not between the rails"
        quit 1
      end
    end
    let k = k + 1
  end

* VDS of the mirror devices from the rail to X, and its margin over vdsat
  let k = 1
  while k <= count
    set variant = $variants[$&k]
    set model = msky130_fd_pr__$devices[$&k]_01v8_lvt
    strcmp side $types[$&k] p
    unlet vdsat_r vdsat_out1 gm_m id_m gm_c gmbs_c gds_c gds_m w_r w_out1 l_r l_out1
    unlet ratio vbias vds_r vds_out1 margin_r margin_out1
    let vdsat_r    = abs(@m.x{$&k}.xmr.{$model}[vdsat])
    let vdsat_out1 = abs(@m.x{$&k}.xmout1.{$model}[vdsat])
    let gm_m   = @m.x{$&k}.xmout1.{$model}[gm]
    let id_m   = abs(@m.x{$&k}.xmout1.{$model}[id])
    let gm_c   = @m.x{$&k}.xcout1.{$model}[gm]
    let gmbs_c = @m.x{$&k}.xcout1.{$model}[gmbs]
    let gds_c  = @m.x{$&k}.xcout1.{$model}[gds]
    let gds_m  = @m.x{$&k}.xmout1.{$model}[gds]
    let w_r    = @m.x{$&k}.xmr.{$model}[w]
    let w_out1 = @m.x{$&k}.xmout1.{$model}[w]
    let l_r    = @m.x{$&k}.xmr.{$model}[l]
    let l_out1 = @m.x{$&k}.xmout1.{$model}[l]
    if $side = 0
      let vds_r    = supply - v(x{$&k}.xr)[last]
      let vds_out1 = supply - v(x{$&k}.xout1)[last]
    else
      let vds_r    = v(x{$&k}.xr)[last]
      let vds_out1 = v(x{$&k}.xout1)[last]
    end
    let ratio       = abs(i(vout$&k)[last]) / reference
    let vbias       = v(bias$&k)[last]
    let margin_r    = vds_r - vdsat_r
    let margin_out1 = vds_out1 - vdsat_out1
    let found = 0
    let found = length(gm_m) * length(id_m) * length(gm_c) * length(gmbs_c) * length(gds_c) * length(gds_m) * length(w_r) * length(w_out1) * length(l_r) * length(l_out1) * length(ratio) * length(vbias) * length(margin_r) * length(margin_out1)
    if found = 0
      echo "mirror.sp: $variant at $name: no device operating point"
      quit 1
    end
    echo "ratio_out1.{$name}.{$variant} = $&ratio"
    echo "vbias_v.{$name}.{$variant} = $&vbias"
    echo "vds_r_v.{$name}.{$variant} = $&vds_r"
    echo "vds_out1_v.{$name}.{$variant} = $&vds_out1"
    echo "margin_r_v.{$name}.{$variant} = $&margin_r"
    echo "margin_out1_v.{$name}.{$variant} = $&margin_out1"

* Hand checks at tt, against the drawn widths and the output branch's own
* small-signal parameters. gm/ID and the areas of the mirror devices are
* kept for the Pelgrom estimate.
    if c = 1
      unlet drawn rout_hand
      let drawn = w_out1 / w_r
      let rout_hand = (gm_c + gmbs_c) / (gds_c * gds_m) / 1meg
      let gm_ids[k - 1]     = gm_m / id_m
      let areas_r[k - 1]    = w_r * l_r / 1p
      let areas_out1[k - 1] = w_out1 * l_out1 / 1p
      let found = 0
      let found = length(drawn) * length(rout_hand)
      if found = 0
        echo "mirror.sp: $variant at $name: no hand figures"
        quit 1
      end
      echo "ratio_drawn_out1.{$name}.{$variant} = $&drawn"
      echo "rout_hand_mohm_out1.{$name}.{$variant} = $&rout_hand"
    end
    let k = k + 1
  end

* Output sweep from rail to rail, with the ramp inside each step. The
* compliance is the unbroken range around 0.6 V in which the copy stays
* within 1 % of its value at 0.6 V, and an end that reaches the rail is
* printed as the rail. The output resistance is the slope over one step
* either side of 0.6 V.
  let k = 1
  while k <= count
    set variant = $variants[$&k]
    dc vramp 0 1 $&ramp_step vout$&k 0 $&supply $&step
    foreach node in bias
      let inside = 0
      let inside = (vecmin(v({$node}{$&k})) ge -slack) * (vecmax(v({$node}{$&k})) le supply + slack)
      if inside = 0
        echo "mirror.sp: $variant at $name in the output sweep: $node is not between the rails"
        quit 1
      end
    end
    foreach node xr xout1
      let inside = 0
      let inside = (vecmin(v(x{$&k}.{$node})) ge -slack) * (vecmax(v(x{$&k}.{$node})) le supply + slack)
      if inside = 0
        echo "mirror.sp: $variant at $name in the output sweep: $node is not between the rails"
        quit 1
      end
    end

    let level   = v(out$&k)
    let current = i(vout$&k)
    let full    = abs(v(ramp) - 1) lt ramp_step / 2
    let last    = length(level) - 1
    let at      = floor(nominal / step + 0.5) * ramps + ramps - 1
    let found = 0
    let found = (last gt at + ramps) * (abs(level[at] - nominal) lt step / 2) * full[at]
    if found = 0
      echo "mirror.sp: $variant at $name: no sweep point at 0.6 V"
      quit 1
    end

    let drift    = abs(current / current[at] - 1)
    let out_low  = (drift gt tolerance) * (level lt nominal) * full
    let out_high = (drift gt tolerance) * (level gt nominal) * full
    if vecmax(out_low) > 0
      let low = vecmax(out_low * level) + step
    else
      let low = level[0]
    end
    if vecmax(out_high) > 0
      let high = vecmin(out_high * level + (1 - out_high) * 2 * supply) - step
    else
      let high = level[last]
    end
    strcmp side $types[$&k] p
    if $side = 0
      let headroom = supply - high
    else
      let headroom = low
    end
    let rout = -(level[at + ramps] - level[at - ramps]) / (current[at + ramps] - current[at - ramps]) / 1meg

    let found = 0
    let found = length(low) * length(high) * length(headroom) * length(rout)
    if found = 0
      echo "mirror.sp: $variant at $name: no compliance or output resistance"
      quit 1
    end
    echo "low_v_out1.{$name}.{$variant} = $&low"
    echo "high_v_out1.{$name}.{$variant} = $&high"
    echo "headroom_v_out1.{$name}.{$variant} = $&headroom"
    echo "rout_mohm_out1.{$name}.{$variant} = $&rout"
    let k = k + 1
  end

  let c = c + 1
end

* ============================================================================
* Monte Carlo figures and the Pelgrom estimate
* ============================================================================

* sigma(dI/I) = gm/ID x sigma(dVT). The threshold difference of reference
* and output device has sigma = A / sqrt(2) x sqrt(1/(WL)r + 1/(WL)out1),
* where A is the pair figure sigma x sqrt(WL). Only the mirror devices
* count, because an error at the cascode reaches the output divided by the
* cascode's intrinsic gain.
let mc_mean  = mc_sum / samples
let mc_sigma = sqrt(mc_square / samples - mc_mean^2) / mc_mean
let found = 0
let found = vecmin(gm_ids * areas_r * areas_out1 * mc_sigma) gt 0
if found = 0
  echo "mirror.sp: no Monte Carlo spread, or no gm/ID or device areas at tt"
  quit 1
end
let pair_mean_mv  = pair_mean / 1m
let pair_sigma_mv = pair_sigma / 1m
let pfet_product  = pair_sigma_mv * sqrt(pair_w * pair_l)
echo "offset_mean_mv.tt.{$pair} = $&pair_mean_mv"
echo "offset_sigma_mv.tt.{$pair} = $&pair_sigma_mv"
echo "sigma_area_mv_um.tt.{$pair} = $&pfet_product"

let k = 1
while k <= count
  set variant = $variants[$&k]
  let gm_id  = gm_ids[k - 1]
  let mu     = mc_mean[k - 1]
  let sigma  = mc_sigma[k - 1] * 100
  let spread = sqrt(1 / areas_r[k - 1] + 1 / areas_out1[k - 1]) / sqrt(2) * gm_id * 1m * 100
  echo "mc_ratio_mean_out1.tt.{$variant} = $&mu"
  echo "mc_ratio_sigma_pct_out1.tt.{$variant} = $&sigma"
  echo "gm_over_id_m.tt.{$variant} = $&gm_id"
  strcmp side $types[$&k] p
  if $side = 0
    let estimate = spread * pfet_product
    echo "mc_pelgrom_pct_out1.tt.{$variant} = $&estimate"
  else
    let estimate_low  = spread * nfet_low
    let estimate_high = spread * nfet_high
    echo "mc_pelgrom_low_pct_out1.tt.{$variant} = $&estimate_low"
    echo "mc_pelgrom_high_pct_out1.tt.{$variant} = $&estimate_high"
  end
  let k = k + 1
end

quit
.endc

.end
