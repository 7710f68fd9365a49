* rx_stage2 edges from a stand-in preamplifier output

.control
set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck

* pick the corner and its supply, ss_cold unless -D corner=NAME is given
if $?corner = 0
  set corner = ss_cold
end
set supply = 1.62
strcmp differs $corner tt
if $differs = 0
  set supply = 1.8
end
strcmp differs $corner ff_cold
if $differs = 0
  set supply = 1.98
end

* the schematic of rx_stage2 unless -D stage2=FILE names another netlist
if $?stage2 = 0
  set stage2 = build/cells/rx_stage2.spice
end

* the schematic of rx_rail unless -D rail=FILE names another netlist
if $?rail = 0
  set rail = build/cells/rx_rail.spice
end

* one output common mode with -D vcm_out=V, one ripple with -D ripple=V
set levels = ( 0.75 0.80 0.85 0.90 0.95 1.00 )
if $?vcm_out
  set levels = ( $vcm_out )
end
set ripples = ( 0.1 0 )
if $?ripple
  set ripples = ( $ripple )
end

* bit timing; the preamble and period lengths are those of prbs7_link.inc
let ui = 1 / 600e6
let t0 = 20e-9
let tstart = t0 + (32 - 0.5) * ui
let tend = tstart + 127 * ui
let tstop = tend + 3 * ui
set ui = $&ui
set t0 = $&t0
set tstart = $&tstart
set tend = $&tend
set tstop = $&tstop

circbyline * stage2 edges at $corner
circbyline .param vdd=$supply ui=$ui t0=$t0
circbyline .lib benches/design/kit_corners.lib $corner
circbyline .include $stage2
circbyline .include $rail
circbyline .include benches/design/stage2_edges.cir
circbyline .end

echo "stage2_edges: $corner, vdd $supply V, $stage2, $rail"
echo "Delays run from the PP - PN crossing, to S2 at half of VDDL and to OUT at half of VDD."
echo "Spreads are of the edge times against the ideal bit clock, rising and falling edges pooled."
echo "vcm_out_v ripple_mv vddl_v vddl_pp_mv idd_ua s2_rise_ps s2_fall_ps s2_diff_ps out_rise_ps out_fall_ps out_diff_ps in_diff_ps in_spread_ps s2_spread_ps out_spread_ps edges"

foreach level $levels
  foreach rip $ripples
    alterparam vcm_out = $level
    alterparam ripple = $rip
    reset

    * run the preamble and one PRBS7 period
    tran 1p $tstop 0 5p

    * rail level and ripple over the measured period
    meas tran vddl_mean avg v(vddl) from=$tstart to=$tend > /dev/null
    meas tran vddl_max max v(vddl) from=$tstart to=$tend > /dev/null
    meas tran vddl_min min v(vddl) from=$tstart to=$tend > /dev/null
    meas tran idd avg i(vsup) from=$tstart to=$tend > /dev/null
    let vh_s2 = vddl_mean / 2
    let vh_out = $supply / 2
    set vh_s2 = $&vh_s2
    set vh_out = $&vh_out
    let vd = v(pp) - v(pn)

    * time every edge of the period against the bit clock; the period holds
    * 32 rising and 32 falling edges
    let count = 0
    let late = 0
    let n_rise = 0
    let n_fall = 0
    let in_sum_rise = 0
    let in_sum_fall = 0
    let s2_sum_rise = 0
    let s2_sum_fall = 0
    let out_sum_rise = 0
    let out_sum_fall = 0
    let in_min = 1
    let in_max = -1
    let s2_min = 1
    let s2_max = -1
    let out_min = 1
    let out_max = -1
    foreach edge rise fall
      let k = 1
      while k <= 32
        set count_k = $&k
        let tb = -1
        meas tran tb when v(bit)=0 $edge=$count_k td=$tstart > /dev/null
        if tb < 0
          let late = late + 1
        end
        if tb > $tend
          let late = late + 1
        end
        set t_bit = $&tb
        let ti = -1
        let ts = -1
        let to = -1
        meas tran ti when vd=0 $edge=1 td=$t_bit > /dev/null
        set t_in = $&ti
        meas tran ts when v(s2)=$vh_s2 $edge=1 td=$t_in > /dev/null
        meas tran to when v(out)=$vh_out $edge=1 td=$t_in > /dev/null
        if ti < tb
          let late = late + 1
        end
        if ts < ti
          let late = late + 1
        end
        if to < ti
          let late = late + 1
        end
        if (to - ti) > $ui
          let late = late + 1
        end
        strcmp differs $edge rise
        if $differs = 0
          let in_sum_rise = in_sum_rise + ti - tb
          let s2_sum_rise = s2_sum_rise + ts - ti
          let out_sum_rise = out_sum_rise + to - ti
          let n_rise = n_rise + 1
        else
          let in_sum_fall = in_sum_fall + ti - tb
          let s2_sum_fall = s2_sum_fall + ts - ti
          let out_sum_fall = out_sum_fall + to - ti
          let n_fall = n_fall + 1
        end
        let in_min = min(in_min, ti - tb)
        let in_max = max(in_max, ti - tb)
        let s2_min = min(s2_min, ts - tb)
        let s2_max = max(s2_max, ts - tb)
        let out_min = min(out_min, to - tb)
        let out_max = max(out_max, to - tb)
        let count = count + 1
        let k = k + 1
      end
    end

    * An edge that S2 or OUT missed, or took longer than one unit interval
    * for, gives no figure.
    let ripple_mv = $rip * 1000
    if late > 0
      echo "$level $&ripple_mv late edges $&late of $&count, no figures"
    else
      let a = floor(vddl_mean * 1000 + 0.5) / 1000
      let b = floor((vddl_max - vddl_min) * 1e4 + 0.5) / 10
      let c = floor(-idd * 1e7 + 0.5) / 10
      let s2r = s2_sum_rise / n_rise * 1e12
      let s2f = s2_sum_fall / n_fall * 1e12
      let outr = out_sum_rise / n_rise * 1e12
      let outf = out_sum_fall / n_fall * 1e12
      let d1 = floor(s2r * 10 + 0.5) / 10
      let d2 = floor(s2f * 10 + 0.5) / 10
      let d3 = floor((s2r - s2f) * 10 + 0.5) / 10
      let d4 = floor(outr * 10 + 0.5) / 10
      let d5 = floor(outf * 10 + 0.5) / 10
      let d6 = floor((outr - outf) * 10 + 0.5) / 10
      let d0 = floor((in_sum_rise / n_rise - in_sum_fall / n_fall) * 1e13 + 0.5) / 10
      let j1 = floor((in_max - in_min) * 1e13 + 0.5) / 10
      let j2 = floor((s2_max - s2_min) * 1e13 + 0.5) / 10
      let j3 = floor((out_max - out_min) * 1e13 + 0.5) / 10
      echo "$level $&ripple_mv $&a $&b $&c $&d1 $&d2 $&d3 $&d4 $&d5 $&d6 $&d0 $&j1 $&j2 $&j3 $&count"
    end
  end
end
echo "stage2_edges: done"
.endc
.end
