tgate_ron
* ----------------------------------------------------------------------------
* tgate_ron.sp : transmission-gate on-resistance and terminal capacitance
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

set wn       = ( 24 32 40 48 64 24 32 96 112 128 64  12 1 2 )
set wp       = ( 24 32 40 48 64 48 64 96 112 128 128 12 1 2 )
set fingers  = ( 8  8  8  8  8  8  8  12 14  16  16  3  1 1 )
let sizes    = 14

let step     = 1m
let edge     = 1m
let low      = 0.6 - edge / 2
let high     = 0.6 + edge / 2
let worst    = 0.59 - edge / 2
let top      = 0.59 + edge / 2
let cmfb_low = 0.585 - edge / 2
let cmfb_top = 0.585 + edge / 2

let c = 1
while c <= conditions
  set name = $names[$&c]

* ============================================================================
* Netlist
* ============================================================================

  if $reload[$&c] = 1
    if c > 1
      remcirc
    end
    circbyline * tgate_ron $corners[$&c]
    circbyline .lib \"$kit\" $corners[$&c]
* wnflag makes ngspice pick the model bin by the finger width W/nf, as the
* kit's models are binned, and not by the total width.
    circbyline .option wnflag=1

* Diffusion strips are 0.29 um long, with the extra end strip on side b
    circbyline .subckt tgate a b vdd vss wn=1 wp=1 nf=1
    circbyline .param na={floor((nf+1)/2)} nb={floor(nf/2)+1} len=0.29
    circbyline xn a vdd b vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.35 nf={nf}
    circbyline + ad={na*wn/nf*len} as={nb*wn/nf*len}
    circbyline + pd={2*na*(wn/nf+len)} ps={2*nb*(wn/nf+len)}
    circbyline xp a vss b vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 nf={nf}
    circbyline + ad={na*wp/nf*len} as={nb*wp/nf*len}
    circbyline + pd={2*na*(wp/nf+len)} ps={2*nb*(wp/nf+len)}
    circbyline .ends

    circbyline vdd vdd 0 1.2
    circbyline vin in  0 dc 0.6 ac 1

* Side a sits at the input level and side b one step below it
    let k = 1
    while k <= sizes
      circbyline va$&k in a$&k 0
      circbyline xt$&k a$&k b$&k vdd 0 tgate wn=$wn[$&k] wp=$wp[$&k] nf=$fingers[$&k]
      circbyline vb$&k b$&k in dc -$&step
      let k = k + 1
    end

* Settling of the two chosen switches onto their loads, centred on 0.6 V
    circbyline vstep s 0 pulse($&low $&high 10n 0.1n 0.1n 1 2)
    circbyline xs1 s o1 vdd 0 tgate wn=112 wp=112 nf=14
    circbyline cs1 o1 0 1p
    circbyline xs2 s o2 vdd 0 tgate wn=2 wp=2 nf=1
    circbyline cs2 o2 0 100f

* The input switch on Cs1 at 0.59 V, where its resistance at the crossing
* peaks
    circbyline vworst w 0 pulse($&worst $&top 10n 0.1n 0.1n 1 2)
    circbyline xs3 w o3 vdd 0 tgate wn=112 wp=112 nf=14
    circbyline cs3 o3 0 0.8p

* The CMFB refresh capacitor between two CMFB switches, one at each plate,
* with both plates at 0.6 V and then at 0.585 V, where the resistance of that
* switch at the crossing peaks. The deck has no MIM model, so the capacitor
* is 93 fF, one unit with high capacitance after extraction. The plates are
* not named a or b with a number, because those are the nodes of the sizes.
    circbyline xs4 s top4 vdd 0 tgate wn=12 wp=12 nf=3
    circbyline cs4 top4 bottom4 93f
    circbyline xh4 bottom4 hold4 vdd 0 tgate wn=12 wp=12 nf=3
    circbyline vh4 hold4 0 dc $&low
    circbyline vcmfb cmfb 0 pulse($&cmfb_low $&cmfb_top 10n 0.1n 0.1n 1 2)
    circbyline xs5 cmfb top5 vdd 0 tgate wn=12 wp=12 nf=3
    circbyline cs5 top5 bottom5 93f
    circbyline xh5 bottom5 hold5 vdd 0 tgate wn=12 wp=12 nf=3
    circbyline vh5 hold5 0 dc $&cmfb_low

* The input switch as the output-plate reset switch of Cf1
    circbyline xs6 s o6 vdd 0 tgate wn=112 wp=112 nf=14
    circbyline cs6 o6 0 2p
    circbyline .end
  end

  option temp = $temps[$&c]
  alter vdd dc = $supplies[$&c]

* ============================================================================
* On-resistance across the input range
* ============================================================================

  dc vin 0.3 0.9 5m
  let k = 1
  while k <= sizes
    set size = n$wn[$&k]p$wp[$&k]f$fingers[$&k]
    let ron  = step / i(va$&k) / 1k
    let peak = vecmax(ron)
    let at   = vecmax((ron ge peak) * v(in))
    let mid  = vecmax((abs(v(in) - 0.6) lt 1m) * ron)
    echo "ron_max_kohm.{$name}.{$size} = $&peak"
    echo "vin_at_max.{$name}.{$size} = $&at"
    echo "ron_mid_kohm.{$name}.{$size} = $&mid"
    let k = k + 1
  end

* ============================================================================
* Time constant of the chosen switches
* ============================================================================

* The step is 1 mV, the same as the DC step and small against the 20 mV
* thermal voltage at -40 C, so the switch stays linear and the time to 63 %
* is the time constant. Time runs from the middle of the 0.1 ns input edge.
* Reltol is tightened for this run only, because the default tolerance at
* 0.6 V is 0.6 mV, more than half the step.
  option reltol = 1e-6
  tran 0.05n 400n
  option reltol = 1e-3
  let rise1 = (v(o1) - low) / edge
  let rise2 = (v(o2) - low) / edge
  let rise3 = (v(o3) - worst) / edge
  let rise4 = (v(top4) - v(bottom4)) / edge
  let rise5 = (v(top5) - v(bottom5)) / edge
  let rise6 = (v(o6) - low) / edge
  meas tran cross1 when rise1 = 0.632121 rise = 1
  meas tran cross2 when rise2 = 0.632121 rise = 1
  meas tran cross3 when rise3 = 0.632121 rise = 1
  meas tran cross4 when rise4 = 0.632121 rise = 1
  meas tran cross5 when rise5 = 0.632121 rise = 1
  meas tran cross6 when rise6 = 0.632121 rise = 1
  let tau1 = (cross1 - 10.05n) / 1n
  let tau2 = (cross2 - 10.05n) / 1n
  let tau3 = (cross3 - 10.05n) / 1n
  let tau4 = (cross4 - 10.05n) / 1n
  let tau5 = (cross5 - 10.05n) / 1n
  let tau6 = (cross6 - 10.05n) / 1n
  echo "tau_ns.{$name}.n112p112f14_1pf = $&tau1"
  echo "tau_ns.{$name}.n2p2f1_100ff = $&tau2"
  echo "tau_ns.{$name}.n112p112f14_0p8pf_0p59v = $&tau3"
  echo "tau_ns.{$name}.n12p12f3_series_93ff = $&tau4"
  echo "tau_ns.{$name}.n12p12f3_series_93ff_0p585v = $&tau5"
  echo "tau_ns.{$name}.n112p112f14_2pf = $&tau6"

* ============================================================================
* Terminal capacitance at tt
* ============================================================================

* Side b is tied to side a through vb for AC, so this is the whole
* capacitance at the signal terminals with the gate on, junctions included.
  if c = 1
    ac lin 1 1meg 1meg
    let k = 1
    while k <= sizes
      set size = n$wn[$&k]p$wp[$&k]f$fingers[$&k]
      let cap = imag(i(va$&k) - i(vb$&k)) / (2 * pi * 1meg) / 1f
      echo "c_signal_ff.{$name}.{$size} = $&cap"
      let k = k + 1
    end
  end

  let c = c + 1
end

quit
.endc

.end
