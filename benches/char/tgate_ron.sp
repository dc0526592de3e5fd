tgate_ron
* ----------------------------------------------------------------------------
* tgate_ron.sp : transmission-gate on-resistance and terminal capacitance
* ----------------------------------------------------------------------------

* The netlist is built with circbyline so that the model corner can change
* inside one run. The kit path is set with setcs and passed in quotes
* because ngspice folds control lines to lower case (sky130A).

.control
set num_threads=1
setcs kit = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"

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

set wn       = ( 24 32 40 48 64 24 32 96 112 128 64  1 2 )
set wp       = ( 24 32 40 48 64 48 64 96 112 128 128 1 2 )
set fingers  = ( 8  8  8  8  8  8  8  12 14  16  16  1 1 )
let sizes    = 13

let step     = 1m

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

* Settling of the two chosen switches onto their loads
    circbyline vstep s 0 pulse(0.59 0.61 10n 0.1n 0.1n 1 2)
    circbyline xs1 s o1 vdd 0 tgate wn=112 wp=112 nf=14
    circbyline cs1 o1 0 1p
    circbyline xs2 s o2 vdd 0 tgate wn=2 wp=2 nf=1
    circbyline cs2 o2 0 100f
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

* A 20 mV step at 0.6 V is small enough that the switch stays linear, so the
* time to 63 % is the time constant and a second measure of Ron.
  tran 0.05n 400n
  meas tran cross1 when v(o1) = 0.602642 rise = 1
  meas tran cross2 when v(o2) = 0.602642 rise = 1
  let tau1 = (cross1 - 10n) / 1n
  let tau2 = (cross2 - 10n) / 1n
  echo "tau_ns.{$name}.n112p112f14_1pf = $&tau1"
  echo "tau_ns.{$name}.n2p2f1_100ff = $&tau2"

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
