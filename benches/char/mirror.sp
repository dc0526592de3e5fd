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
* IN, BIAS and every X node are checked against the rails over every point,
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

* The p mirrors source, so their reference and bias currents are drawn out
* of IN and BIAS. The n mirrors sink, and both are pushed in. The last two
* are the OTA's tail mirror, whose OUT2 feeds the VCMI replica, and its n
* bias mirror, whose OUT1 sinks the tail mirror's BIAS stack.
set variants   = ( mirror_p_w40_l2_wc40_lc0p5_r1p6_f10_b8 mirror_n_w16_l2_wc32_lc0p5_r1_f8_b6 mirror_p_w80_l2_wc80_lc0p5_r1p6x0p2_f20_b20 mirror_n_w16_l2_wc16_lc0p5_r0p5x0p5_f8_b6 )
set types      = ( p    n    p    n    )
set devices    = ( pfet nfet pfet nfet )
set references = ( 10u  10u  10u  2u   )
set biases     = ( 2u   4u   1u   2u   )
set outputs    = ( 1    1    2    2    )
let count      = 4
let most       = 2

* Pfet pair of each p mirror's unit current, 0 for an n mirror
set pair_of    = ( 1    0    2    0    )

let nominal   = 0.6
let step      = 1m
let tolerance = 0.01
let ramp_step = 0.1
let ramps     = floor(1 / ramp_step + 0.5) + 1

* A node that sits on a rail in the output sweep comes out a few fV past it,
* so the rail check allows 1 mV
let slack     = 1m

* Monte Carlo at tt_mm, and the pfet pairs at the p mirrors' two-finger
* unit, one at the unit current of each
let samples     = 200
let batch       = 100
let batches     = samples / batch
set pairs       = ( pfet_w8_l2_f2_2u pfet_w8_l2_f2_1u )
set pair_biases = ( 2u               1u               )
let npairs      = 2
let pair_w      = 8
let pair_l      = 2
let pair_nf     = 2

* Datasheet figure of the nfet pairs, sigma x sqrt(WL) at tt in mV um
let nfet_low  = 7.3
let nfet_high = 8.2

* Counters and held figures live in the constants plot, because a vector
* made after an analysis belongs to that analysis and is gone after the next
let c           = 1
let k           = 1
let o           = 1
let q           = 1
let b           = 1
let j           = 1
let n           = 1
let m           = 1
let slot        = 0
let outs        = 1
let sample      = 0
let supply      = 1.2
let reference   = 10u
let pair_means  = vector(npairs) * 0
let pair_sigmas = vector(npairs) * 0
let mc_sum      = vector(count * most) * 0
let mc_square   = vector(count * most) * 0
let gm_ids      = vector(count) * 0
let areas_r     = vector(count) * 0
let areas_out   = vector(count * most) * 0

* ============================================================================
* Pfet pair mismatch
* ============================================================================

* Diode-connected pairs fed by equal ideal currents, as in nfet_offset.sp.
* Every device placed here takes its draws ahead of the copies, so a change
* to the pairs moves the Monte Carlo figures of every mirror.
circbyline * mirror pfet pairs tt_mm
circbyline .lib \"$kit\" tt_mm
circbyline .option wnflag=1
circbyline vdd vdd 0 1.2
let q = 1
while q <= npairs
  let n = 1
  while n <= samples
    let m = (q - 1) * samples + n
    circbyline ia$&m ga$&m 0 dc $pair_biases[$&q]
    circbyline ib$&m gb$&m 0 dc $pair_biases[$&q]
    circbyline xa$&m ga$&m ga$&m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=$&pair_w l=$&pair_l nf=$&pair_nf
    circbyline xb$&m gb$&m gb$&m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=$&pair_w l=$&pair_l nf=$&pair_nf
    let n = n + 1
  end
  let q = q + 1
end
circbyline .end

option temp = 27
option reltol = 1e-5
op
let offset = vector(samples)
let q = 1
while q <= npairs
  set pair = $pairs[$&q]
  let n = 1
  while n <= samples
    let m = (q - 1) * samples + n
    foreach node ga gb
      let inside = 0
      let inside = (v({$node}{$&m}) ge -slack) * (v({$node}{$&m}) le supply + slack)
      if inside = 0
        echo "mirror.sp: $pair sample $&n at tt_mm: $node is not between the rails"
        quit 1
      end
    end
    let offset[n - 1] = v(ga$&m) - v(gb$&m)
    let n = n + 1
  end
  let pair_means[q - 1]  = mean(offset)
  let pair_sigmas[q - 1] = sqrt(mean(offset * offset) - mean(offset)^2)
  let q = q + 1
end
let found = 0
let found = vecmin(pair_sigmas) gt 0
if found = 0
  echo "mirror.sp: no spread of the pfet pairs"
  quit 1
end

* ============================================================================
* Copy ratio mismatch at tt
* ============================================================================

* Every device of every copy draws its own mismatch, cascodes and bias
* stacks included. Every netlist is included in every batch, so that a
* missing one stops the first.
let k = 1
while k <= count
  set variant = $variants[$&k]
  strcmp side $types[$&k] p
  let outs = $outputs[$&k]
  let reference = $references[$&k]
  set xnodes = ( xr )
  let o = 1
  while o <= outs
    set xnodes = ( $xnodes xout{$&o} )
    let o = o + 1
  end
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
      set ports = ( in$&n bias$&n )
      let o = 1
      while o <= outs
        set port  = out{$&o}_$&n
        set ports = ( $ports $port )
        circbyline v$port $port 0 dc $&nominal
        let o = o + 1
      end
      if $side = 0
        circbyline x$&n $ports vdd $variant
        circbyline gref$&n in$&n 0 ramp 0 $references[$&k]
        circbyline gbias$&n bias$&n 0 ramp 0 $biases[$&k]
      else
        circbyline x$&n $ports 0 $variant
        circbyline gref$&n vdd in$&n ramp 0 $references[$&k]
        circbyline gbias$&n vdd bias$&n ramp 0 $biases[$&k]
      end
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
      foreach node $xnodes
        let inside = 0
        let inside = (vecmin(v(x{$&n}.{$node})) ge -slack) * (vecmax(v(x{$&n}.{$node})) le supply + slack)
        if inside = 0
          echo "mirror.sp: $variant sample $&sample at tt_mm: $node is not between the rails"
          quit 1
        end
      end
      let o = 1
      while o <= outs
        let slot = (k - 1) * most + o - 1
        let ratio = abs(i(vout{$&o}_{$&n})[last]) / reference
        let mc_sum[slot]    = mc_sum[slot] + ratio
        let mc_square[slot] = mc_square[slot] + ratio^2
        let o = o + 1
      end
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
      let outs = $outputs[$&k]
      set ports = ( in$&k bias$&k )
      let o = 1
      while o <= outs
        set port  = out{$&o}_$&k
        set ports = ( $ports $port )
        circbyline v$port $port 0 dc $&nominal
        let o = o + 1
      end
      if $side = 0
        circbyline x$&k $ports vdd $variants[$&k]
        circbyline gref$&k in$&k 0 ramp 0 $references[$&k]
        circbyline gbias$&k bias$&k 0 ramp 0 $biases[$&k]
      else
        circbyline x$&k $ports 0 $variants[$&k]
        circbyline gref$&k vdd in$&k ramp 0 $references[$&k]
        circbyline gbias$&k vdd bias$&k ramp 0 $biases[$&k]
      end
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
    let outs = $outputs[$&k]
    set xnodes = ( xr )
    let o = 1
    while o <= outs
      set xnodes = ( $xnodes xout{$&o} )
      let o = o + 1
    end
    foreach node in bias
      let inside = 0
      let inside = (vecmin(v({$node}{$&k})) ge -slack) * (vecmax(v({$node}{$&k})) le supply + slack)
      if inside = 0
        echo "mirror.sp: $variant at $name: $node is not between the rails"
        quit 1
      end
    end
    foreach node $xnodes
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
    let outs = $outputs[$&k]
    let reference = $references[$&k]
    unlet vdsat_r w_r l_r vbias vds_r margin_r
    let vdsat_r = abs(@m.x{$&k}.xmr.{$model}[vdsat])
    let w_r     = @m.x{$&k}.xmr.{$model}[w]
    let l_r     = @m.x{$&k}.xmr.{$model}[l]
    if $side = 0
      let vds_r = supply - v(x{$&k}.xr)[last]
    else
      let vds_r = v(x{$&k}.xr)[last]
    end
    let vbias    = v(bias$&k)[last]
    let margin_r = vds_r - vdsat_r
    let found = 0
    let found = length(vdsat_r) * length(w_r) * length(l_r) * length(vbias) * length(margin_r)
    if found = 0
      echo "mirror.sp: $variant at $name: no device operating point"
      quit 1
    end
    echo "vbias_v.{$name}.{$variant} = $&vbias"
    echo "vds_r_v.{$name}.{$variant} = $&vds_r"
    echo "margin_r_v.{$name}.{$variant} = $&margin_r"

    let o = 1
    while o <= outs
      unlet vdsat_out gm_m id_m gm_c gmbs_c gds_c gds_m w_out l_out
      unlet ratio vds_out margin_out
      let vdsat_out = abs(@m.x{$&k}.xmout{$&o}.{$model}[vdsat])
      let gm_m   = @m.x{$&k}.xmout{$&o}.{$model}[gm]
      let id_m   = abs(@m.x{$&k}.xmout{$&o}.{$model}[id])
      let gm_c   = @m.x{$&k}.xcout{$&o}.{$model}[gm]
      let gmbs_c = @m.x{$&k}.xcout{$&o}.{$model}[gmbs]
      let gds_c  = @m.x{$&k}.xcout{$&o}.{$model}[gds]
      let gds_m  = @m.x{$&k}.xmout{$&o}.{$model}[gds]
      let w_out  = @m.x{$&k}.xmout{$&o}.{$model}[w]
      let l_out  = @m.x{$&k}.xmout{$&o}.{$model}[l]
      if $side = 0
        let vds_out = supply - v(x{$&k}.xout{$&o})[last]
      else
        let vds_out = v(x{$&k}.xout{$&o})[last]
      end
      let ratio      = abs(i(vout{$&o}_{$&k})[last]) / reference
      let margin_out = vds_out - vdsat_out
      let found = 0
      let found = length(vdsat_out) * length(gm_m) * length(id_m) * length(gm_c) * length(gmbs_c) * length(gds_c) * length(gds_m) * length(w_out) * length(l_out) * length(ratio) * length(margin_out)
      if found = 0
        echo "mirror.sp: $variant at $name: no device operating point of out$&o"
        quit 1
      end
      echo "ratio_out{$&o}.{$name}.{$variant} = $&ratio"
      echo "vds_out{$&o}_v.{$name}.{$variant} = $&vds_out"
      echo "margin_out{$&o}_v.{$name}.{$variant} = $&margin_out"

* Hand checks at tt, against the drawn widths and the output branch's own
* small-signal parameters. gm/ID and the areas of the mirror devices are
* kept for the Pelgrom estimate.
      if c = 1
        unlet drawn rout_hand
        let slot = (k - 1) * most + o - 1
        let drawn = w_out / w_r
        let rout_hand = (gm_c + gmbs_c) / (gds_c * gds_m) / 1meg
        if o = 1
          let gm_ids[k - 1]  = gm_m / id_m
          let areas_r[k - 1] = w_r * l_r / 1p
        end
        let areas_out[slot] = w_out * l_out / 1p
        let found = 0
        let found = length(drawn) * length(rout_hand)
        if found = 0
          echo "mirror.sp: $variant at $name: no hand figures of out$&o"
          quit 1
        end
        echo "ratio_drawn_out{$&o}.{$name}.{$variant} = $&drawn"
        echo "rout_hand_mohm_out{$&o}.{$name}.{$variant} = $&rout_hand"
      end
      let o = o + 1
    end
    let k = k + 1
  end

* Output sweep from rail to rail, with the ramp inside each step. The
* compliance is the unbroken range around 0.6 V in which the copy stays
* within 1 % of its value at 0.6 V, and an end that reaches the rail is
* printed as the rail. The output resistance is the slope over one step
* either side of 0.6 V. Every other output stays at 0.6 V.
  let k = 1
  while k <= count
    set variant = $variants[$&k]
    strcmp side $types[$&k] p
    let outs = $outputs[$&k]
    set xnodes = ( xr )
    let o = 1
    while o <= outs
      set xnodes = ( $xnodes xout{$&o} )
      let o = o + 1
    end
    let o = 1
    while o <= outs
      dc vramp 0 1 $&ramp_step vout{$&o}_$&k 0 $&supply $&step
      foreach node in bias
        let inside = 0
        let inside = (vecmin(v({$node}{$&k})) ge -slack) * (vecmax(v({$node}{$&k})) le supply + slack)
        if inside = 0
          echo "mirror.sp: $variant at $name in the sweep of out$&o: $node is not between the rails"
          quit 1
        end
      end
      foreach node $xnodes
        let inside = 0
        let inside = (vecmin(v(x{$&k}.{$node})) ge -slack) * (vecmax(v(x{$&k}.{$node})) le supply + slack)
        if inside = 0
          echo "mirror.sp: $variant at $name in the sweep of out$&o: $node is not between the rails"
          quit 1
        end
      end

      let level   = v(out{$&o}_{$&k})
      let current = i(vout{$&o}_{$&k})
      let full    = abs(v(ramp) - 1) lt ramp_step / 2
      let last    = length(level) - 1
      let at      = floor(nominal / step + 0.5) * ramps + ramps - 1
      let found = 0
      let found = (last gt at + ramps) * (abs(level[at] - nominal) lt step / 2) * full[at]
      if found = 0
        echo "mirror.sp: $variant at $name: no sweep point of out$&o at 0.6 V"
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
      if $side = 0
        let headroom = supply - high
      else
        let headroom = low
      end
      let rout = -(level[at + ramps] - level[at - ramps]) / (current[at + ramps] - current[at - ramps]) / 1meg

      let found = 0
      let found = length(low) * length(high) * length(headroom) * length(rout)
      if found = 0
        echo "mirror.sp: $variant at $name: no compliance or output resistance of out$&o"
        quit 1
      end
      echo "low_v_out{$&o}.{$name}.{$variant} = $&low"
      echo "high_v_out{$&o}.{$name}.{$variant} = $&high"
      echo "headroom_v_out{$&o}.{$name}.{$variant} = $&headroom"
      echo "rout_mohm_out{$&o}.{$name}.{$variant} = $&rout"
      let o = o + 1
    end
    let k = k + 1
  end

  let c = c + 1
end

* ============================================================================
* Monte Carlo figures and the Pelgrom estimate
* ============================================================================

* sigma(dI/I) = gm/ID x sigma(dVT). The threshold difference of reference
* and output device has sigma = A / sqrt(2) x sqrt(1/(WL)r + 1/(WL)out),
* where A is the pair figure sigma x sqrt(WL). Only the mirror devices
* count, because an error at the cascode reaches the output divided by the
* cascode's intrinsic gain.
let mc_mean        = mc_sum / samples
let mc_mean_square = mc_square / samples
let found = 0
let found = vecmin(gm_ids * areas_r) gt 0
let k = 1
while k <= count
  let o = 1
  while o <= $outputs[$&k]
    let slot = (k - 1) * most + o - 1
    let found = found * (areas_out[slot] gt 0) * ((mc_mean_square[slot] - mc_mean[slot]^2) gt 0)
    let o = o + 1
  end
  let k = k + 1
end
if found = 0
  echo "mirror.sp: no Monte Carlo spread, or no gm/ID or device areas at tt"
  quit 1
end
let pair_means_mv  = pair_means / 1m
let pair_sigmas_mv = pair_sigmas / 1m
let pfet_products  = pair_sigmas_mv * sqrt(pair_w * pair_l)
let q = 1
while q <= npairs
  set pair = $pairs[$&q]
  let value = pair_means_mv[q - 1]
  echo "offset_mean_mv.tt.{$pair} = $&value"
  let value = pair_sigmas_mv[q - 1]
  echo "offset_sigma_mv.tt.{$pair} = $&value"
  let value = pfet_products[q - 1]
  echo "sigma_area_mv_um.tt.{$pair} = $&value"
  let q = q + 1
end

let k = 1
while k <= count
  set variant = $variants[$&k]
  strcmp side $types[$&k] p
  let gm_id = gm_ids[k - 1]
  echo "gm_over_id_m.tt.{$variant} = $&gm_id"
  let o = 1
  while o <= $outputs[$&k]
    let slot   = (k - 1) * most + o - 1
    let mu     = mc_mean[slot]
    let sigma  = sqrt(mc_mean_square[slot] - mu^2) / mu * 100
    let spread = sqrt(1 / areas_r[k - 1] + 1 / areas_out[slot]) / sqrt(2) * gm_id * 1m * 100
    echo "mc_ratio_mean_out{$&o}.tt.{$variant} = $&mu"
    echo "mc_ratio_sigma_pct_out{$&o}.tt.{$variant} = $&sigma"
    if $side = 0
      let estimate = spread * pfet_products[$pair_of[$&k] - 1]
      echo "mc_pelgrom_pct_out{$&o}.tt.{$variant} = $&estimate"
    else
      let estimate_low  = spread * nfet_low
      let estimate_high = spread * nfet_high
      echo "mc_pelgrom_low_pct_out{$&o}.tt.{$variant} = $&estimate_low"
      echo "mc_pelgrom_high_pct_out{$&o}.tt.{$variant} = $&estimate_high"
    end
    let o = o + 1
  end
  let k = k + 1
end

quit
.endc

.end
