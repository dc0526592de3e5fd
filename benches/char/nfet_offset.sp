nfet_offset
* ----------------------------------------------------------------------------
* nfet_offset.sp : comparator input pair mismatch by Monte Carlo
* ----------------------------------------------------------------------------

* Every pair is a pair of diode-connected devices fed by equal ideal
* currents, so the difference of the two gate voltages is the input-referred
* offset of that pair. Each instance draws its own mismatch from the _mm
* corners, and the seed is fixed so that the run repeats exactly.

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
* Conditions and sizes
* ============================================================================

set names    = ( tt    ss_hot )
set corners  = ( tt_mm ss_mm  )
set temps    = ( 27    85     )
let conditions = 2

set widths   = ( 8 16 24 32 16  24  )
set lengths  = ( 1 1  1  1  0.5 0.5 )
set fingers  = ( 4 4  8  8  4   8   )
set tags     = ( w8_l1 w16_l1 w24_l1 w32_l1 w16_l0p5 w24_l0p5 )
let sizes    = 6
let pairs    = 200

let bias     = 10u

let c = 1
while c <= conditions
  set name = $names[$&c]

* ============================================================================
* Netlist
* ============================================================================

  if c > 1
    remcirc
  end
  circbyline * nfet_offset $corners[$&c]
  circbyline .lib \"$kit\" $corners[$&c]
* wnflag makes ngspice pick the model bin by the finger width W/nf, as the
* kit's models are binned, and not by the total width.
  circbyline .option wnflag=1
  circbyline vdd vdd 0 1.2
  let s = 1
  while s <= sizes
    let k = 1
    while k <= pairs
      let id = s * 1000 + k
      circbyline ia$&id vdd ga$&id dc $&bias
      circbyline ib$&id vdd gb$&id dc $&bias
      circbyline xa$&id ga$&id ga$&id 0 0 sky130_fd_pr__nfet_01v8_lvt w=$widths[$&s] l=$lengths[$&s] nf=$fingers[$&s]
      circbyline xb$&id gb$&id gb$&id 0 0 sky130_fd_pr__nfet_01v8_lvt w=$widths[$&s] l=$lengths[$&s] nf=$fingers[$&s]
      let k = k + 1
    end
    let s = s + 1
  end
  circbyline .end

  option temp = $temps[$&c]

* ============================================================================
* Offset spread
* ============================================================================

  op
  let s = 1
  while s <= sizes
    set tag = $tags[$&s]
    let offset = vector(pairs)
    let k = 1
    while k <= pairs
      let id = s * 1000 + k
      let offset[k - 1] = v(ga$&id) - v(gb$&id)
      let k = k + 1
    end
    let mu    = mean(offset) / 1m
    let sigma = sqrt(mean(offset * offset) - mean(offset)^2) / 1m
    let id    = s * 1000 + 1
    let vgs   = v(ga$&id)
    echo "offset_mean_mv.{$name}.{$tag} = $&mu"
    echo "offset_sigma_mv.{$name}.{$tag} = $&sigma"
    echo "vgs_first.{$name}.{$tag} = $&vgs"
    let s = s + 1
  end

  let c = c + 1
end

quit
.endc

.end
