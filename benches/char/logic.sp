logic
* ----------------------------------------------------------------------------
* logic.sp : logic gate delay, threshold and switching energy
* ----------------------------------------------------------------------------

* Run from build/char after make simnetlists, because the variants are
* included from ../netlist/sim relative to the working folder. All four are
* included in the first circuit, so a missing netlist stops ngspice with exit
* code 1 at the first .end, before any figure is printed.

* The netlist is built with circbyline so that the model corner can change
* inside one run. The kit path is set with setcs and passed in quotes
* because ngspice folds other control lines to lower case, which would turn
* PDK_ROOT into pdk_root and sky130A into sky130a.

* A measurement that finds no crossing leaves no vector behind, and the deck
* then stops with exit code 1 before the figures of that variant.

.control
set num_threads=1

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

set names    = ( tt   ss_hot ff_cold ff_hot_low )
set corners  = ( tt   ss     ff      ff         )
set reload   = ( 1    1      1       0          )
set temps    = ( 27   85     -40     85         )
set supplies = ( 1.2  1.2    1.2     1.14       )
let conditions = 4

* Input B is held where input A alone switches the output
set variants = ( logic_inv_wn1_wp2_l0p35_f1 logic_inv_wn4_wp8_l0p35_f4 logic_nand2_wn2_wp2_l0p35_f1 logic_nor2_wn1_wp4_l0p35_f1 )
set inputs   = ( 1    1    2    2 )
set ties     = ( none none vdd  0 )
set hand     = ( 1    1    0    0 )
let count    = 4

* Input pulse, and one full cycle of the gate under test from start to stop
let delay    = 1n
let edge     = 10p
let period   = 8n
let width    = period / 2 - edge
let start    = delay + period * 3 / 4
let stop     = start + period

let c = 1
while c <= conditions
  set name = $names[$&c]
  let supply = $supplies[$&c]
  let half = supply / 2

* ============================================================================
* Netlist
* ============================================================================

* The gate under test (xdut) has its own supply through vs, so that its
* charge is read apart from the rest. It is driven by a copy of itself that
* carries three more copies beside it, so its input edge is an FO4 edge. Its
* four loads have their outputs open.
* wnflag makes ngspice pick the model bin by the finger width W/nf, which is
* how the kit's models are binned. Without it the 4-finger inverter falls in
* the 3 um to 5 um bin and fails the BSIM4 check (Pclm below zero) at tt.
  if $reload[$&c] = 1
    if c > 1
      remcirc
    end
    circbyline * logic $corners[$&c]
    circbyline .lib \"$kit\" $corners[$&c]
    circbyline .option wnflag=1
    let k = 1
    while k <= count
      circbyline .include ../netlist/sim/$variants[$&k].spice
      let k = k + 1
    end

    circbyline vdd  vdd  0 1.2
    circbyline vsw  sw   0 0
    circbyline vone unit 0 pulse(0 1 $&delay $&edge $&edge $&width $&period)
    circbyline bin  in   0 v = v(vdd) * v(unit)

    let k = 1
    while k <= count
      set variant = $variants[$&k]
      set tie = ""
      if $inputs[$&k] = 2
        set tie = $ties[$&k]
      end

* FO4 chain
      circbyline xdrv$&k in $tie d$&k vdd 0 $variant
      let j = 1
      while j <= 3
        let id = 10 * k + j
        circbyline xside$&id d$&k $tie side$&id vdd 0 $variant
        let j = j + 1
      end
      circbyline vs$&k vdd s$&k 0
      circbyline xdut$&k d$&k $tie y$&k s$&k 0 $variant
      let j = 1
      while j <= 4
        let id = 10 * k + j
        circbyline xload$&id y$&k $tie out$&id vdd 0 $variant
        let j = j + 1
      end

* Threshold, output open
      circbyline xdc$&k sw $tie z$&k vdd 0 $variant

* Leakage and hand estimate, one gate with its input low and one with it
* high, each on its own supply
      circbyline vsl$&k vdd sl$&k 0
      circbyline xlow$&k 0 $tie low$&k sl$&k 0 $variant
      circbyline vsh$&k vdd sh$&k 0
      circbyline xhigh$&k vdd $tie high$&k sh$&k 0 $variant

* On-currents, with the output held at the far rail by a 0 V source
      if $hand[$&k] = 1
        circbyline xionn$&k vdd ionn$&k vdd 0 $variant
        circbyline vionn$&k vdd ionn$&k 0
        circbyline xionp$&k 0   ionp$&k vdd 0 $variant
        circbyline vionp$&k ionp$&k 0   0
      end
      let k = k + 1
    end
    circbyline .end
  end

  option temp = $temps[$&c]
  alter vdd dc = $supplies[$&c]

* ============================================================================
* Leakage, and the hand estimate of the FO4 delay at tt
* ============================================================================

* Leakage is the mean supply current of a gate with its input low and high.
* The hand load is four input capacitances and the gate's own drain
* junctions, each the mean of its values with the input low and high. With a
* step input the output would reach half way in C VDD / (2 Ion). The FO4
* input edge is about as slow as the output edge, so the device runs well
* below Ion for much of that time, and the estimate is taken as twice that,
* C VDD / Ion.
  op
  set opplot = $curplot
  let k = 1
  while k <= count
    set variant = $variants[$&k]
    let leak$&k = (i(vsl$&k) + i(vsh$&k)) / 2
    let found = 0
    let found = length(leak$&k)
    if c = 1
      if $hand[$&k] = 1
        unlet cgg_low cgg_high cbd_low cbd_high
        let ion_n$&k = i(vionn$&k)
        let ion_p$&k = i(vionp$&k)
        let cgg_low = @m.xlow{$&k}.xn.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xlow{$&k}.xp.msky130_fd_pr__pfet_01v8_lvt[cgg]
        let cgg_high = @m.xhigh{$&k}.xn.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xhigh{$&k}.xp.msky130_fd_pr__pfet_01v8_lvt[cgg]
        let cbd_low = @m.xlow{$&k}.xn.msky130_fd_pr__nfet_01v8_lvt[capbd] + @m.xlow{$&k}.xp.msky130_fd_pr__pfet_01v8_lvt[capbd]
        let cbd_high = @m.xhigh{$&k}.xn.msky130_fd_pr__nfet_01v8_lvt[capbd] + @m.xhigh{$&k}.xp.msky130_fd_pr__pfet_01v8_lvt[capbd]
        let c_load$&k = 4 * (cgg_low + cgg_high) / 2 + (cbd_low + cbd_high) / 2
        let hand_rise$&k = c_load$&k * supply / ion_p$&k
        let hand_fall$&k = c_load$&k * supply / ion_n$&k
        let found = 0
        let found = length(leak$&k) * length(hand_rise$&k) * length(hand_fall$&k)
      end
    end
    if found = 0
      echo "logic.sp: $variant at $name: no leakage, on-current or capacitance"
      quit 1
    end
    let k = k + 1
  end

* ============================================================================
* Delay and energy, FO4
* ============================================================================

* Every gate inverts A, so the output rises on the falling input. Both
* delays come from the second period, clear of the operating point.
* The energy counts the charge through the supply pin of the gate under test
* over one full cycle, less its leakage over that time. That holds the
* charge of its own drains and of the four load inputs, Miller charge
* included, and the crowbar current. The charge the driver puts into its
* input and the charge the loads draw from their own supply are not counted.
  tran 1p $&stop
  let k = 1
  while k <= count
    set variant = $variants[$&k]
    unlet rise fall charge
    meas tran rise trig v(d$&k) val=$&half fall=2 targ v(y$&k) val=$&half rise=2
    meas tran fall trig v(d$&k) val=$&half rise=2 targ v(y$&k) val=$&half fall=2
    meas tran charge integ i(vs$&k) from=$&start to=$&stop
    let found = 0
    let found = length(rise) * length(fall) * length(charge)
    if found = 0
      echo "logic.sp: $variant at $name: no FO4 delay or charge"
      quit 1
    end

    let leak = {$opplot}.leak{$&k}
    let energy = (charge - leak * period) * supply / 2
    let rise_ps = rise / 1p
    let fall_ps = fall / 1p
    let energy_fj = energy / 1f
    let switched_ff = energy / supply^2 / 1f
    let leak_na = leak / 1n
    echo "tp_rise_ps.{$name}.{$variant} = $&rise_ps"
    echo "tp_fall_ps.{$name}.{$variant} = $&fall_ps"

    if c = 1
      if $hand[$&k] = 1
        let hand_rise_ps = {$opplot}.hand_rise{$&k} / 1p
        let hand_fall_ps = {$opplot}.hand_fall{$&k} / 1p
        let ion_n_ua = {$opplot}.ion_n{$&k} / 1u
        let ion_p_ua = {$opplot}.ion_p{$&k} / 1u
        let c_load_ff = {$opplot}.c_load{$&k} / 1f
        echo "tp_hand_rise_ps.{$name}.{$variant} = $&hand_rise_ps"
        echo "tp_hand_fall_ps.{$name}.{$variant} = $&hand_fall_ps"
        echo "ion_n_ua.{$name}.{$variant} = $&ion_n_ua"
        echo "ion_p_ua.{$name}.{$variant} = $&ion_p_ua"
        echo "c_load_ff.{$name}.{$variant} = $&c_load_ff"
      end
    end

    echo "energy_fj.{$name}.{$variant} = $&energy_fj"
    echo "c_switched_ff.{$name}.{$variant} = $&switched_ff"
    echo "leak_na.{$name}.{$variant} = $&leak_na"
    let k = k + 1
  end

* ============================================================================
* Switching threshold
* ============================================================================

  dc vsw 0 $&supply 1m
  let k = 1
  while k <= count
    set variant = $variants[$&k]
    unlet threshold
    meas dc threshold when v(z$&k) = v(sw)
    let found = 0
    let found = length(threshold)
    if found = 0
      echo "logic.sp: $variant at $name: no switching threshold"
      quit 1
    end
    echo "vm_v.{$name}.{$variant} = $&threshold"
    let k = k + 1
  end

  let c = c + 1
end

quit
.endc

.end
