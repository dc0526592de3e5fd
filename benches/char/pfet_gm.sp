pfet_gm
* ----------------------------------------------------------------------------
* pfet_gm.sp : OTA input pair device, gm, capacitance and noise
* ----------------------------------------------------------------------------

* The netlist is built with circbyline so that the model corner can change
* inside one run. The kit path is set with setcs and passed in quotes
* because ngspice folds other control lines to lower case, which would turn
* PDK_ROOT into pdk_root and sky130A into sky130a.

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
* Conditions and sizes
* ============================================================================

* Each reload costs more than the one before it, so conditions that share a
* corner follow one another and only temperature and supply change between.
set names    = ( tt   ss_hot crossing ff_cold )
set corners  = ( tt   ss     ss       ff      )
set reload   = ( 1    1      0        1       )
set temps    = ( 27   85     -40      -40     )
set supplies = ( 1.2  1.2    1.14     1.2     )
let conditions = 4

set widths   = ( 16 24 32 48 64 )
set lengths  = ( 0.35 0.5 0.7 1.0 )
set ltags    = ( l0p35 l0p5 l0p7 l1 )
let nwidths  = 5
let nlengths = 4
let fingers  = 8

* The OTA ties the n-well of its pair to the pair's common source, so its
* size is also simulated with the body on the source (tag ending in _tied)
set tied_widths  = ( 48 )
set tied_lengths = ( 0.7 )
set tied_ltags   = ( l0p7 )
let ntied        = 1

* Bias per device
let bias     = 8u
let gate     = 0.3
let drain    = 0.4

* Every width at every length with the body at VDD, then the tied sizes
set tags           = ( )
set device_widths  = ( )
set device_lengths = ( )
set device_bodies  = ( )
let li = 1
while li <= nlengths
  let wi = 1
  while wi <= nwidths
    set tags           = ( $tags w$widths[$&wi]_$ltags[$&li] )
    set device_widths  = ( $device_widths $widths[$&wi] )
    set device_lengths = ( $device_lengths $lengths[$&li] )
    set device_bodies  = ( $device_bodies vdd )
    let wi = wi + 1
  end
  let li = li + 1
end
let ti = 1
while ti <= ntied
  set tag            = w$tied_widths[$&ti]_$tied_ltags[$&ti]_tied
  set tags           = ( $tags $tag )
  set device_widths  = ( $device_widths $tied_widths[$&ti] )
  set device_lengths = ( $device_lengths $tied_lengths[$&ti] )
  set device_bodies  = ( $device_bodies s_$tag )
  let ti = ti + 1
end
let ndevices = nwidths * nlengths + ntied

let c = 1
while c <= conditions
  set name = $names[$&c]

* ============================================================================
* Netlist
* ============================================================================

* Every device has its own source node fed by an ideal current source, and
* the shared gate and drain sources are noiseless, so each source node
* carries the noise of its own device only.
  if $reload[$&c] = 1
    if c > 1
      remcirc
    end
    circbyline * pfet_gm $corners[$&c]
    circbyline .lib \"$kit\" $corners[$&c]
* wnflag makes ngspice pick the model bin by the finger width W/nf, as the
* kit's models are binned, and not by the total width.
    circbyline .option wnflag=1
    circbyline vdd vdd 0 1.2
    circbyline vg  g   0 dc $&gate ac 1
    circbyline vd  d   0 $&drain
    let di = 1
    while di <= ndevices
      set tag = $tags[$&di]
      circbyline ib_$tag vdd s_$tag dc $&bias
      circbyline xm_$tag d g s_$tag $device_bodies[$&di] sky130_fd_pr__pfet_01v8_lvt w=$device_widths[$&di] l=$device_lengths[$&di] nf=$&fingers
      let di = di + 1
    end
    circbyline .end
  end

  option temp = $temps[$&c]
  alter vdd dc = $supplies[$&c]

* ============================================================================
* Operating point
* ============================================================================

  op
  let di = 1
  while di <= ndevices
    set tag = $tags[$&di]
    let gm   = @m.xm_{$tag}.msky130_fd_pr__pfet_01v8_lvt[gm]
    let gm_us = gm / 1u
    let gm_id = gm / bias
    let vsg  = v(s_$tag) - gate
    let cgg  = @m.xm_{$tag}.msky130_fd_pr__pfet_01v8_lvt[cgg] / 1f
    echo "gm_us.{$name}.{$tag} = $&gm_us"
    echo "gm_over_id.{$name}.{$tag} = $&gm_id"
    echo "vsg.{$name}.{$tag} = $&vsg"
    echo "cgg_ff.{$name}.{$tag} = $&cgg"
    let di = di + 1
  end

* ============================================================================
* Input-referred noise, 10 Hz to 20 kHz
* ============================================================================

* Output noise at the source node is divided by the gain from vg to that
* node, which gives the drain current noise over gm.
  let di = 1
  while di <= ndevices
    set tag = $tags[$&di]
    noise v(s_$tag) vg dec 20 10 20k
    let total = inoise_total / 1u
    echo "vn_in_uvrms.{$name}.{$tag} = $&total"
    setplot previous
    let spot = vecmax((abs(frequency - 1k) lt 1) * inoise_spectrum) / 1n
    echo "vn_1khz_nv_rthz.{$name}.{$tag} = $&spot"
    let di = di + 1
  end

  let c = c + 1
end

quit
.endc

.end
