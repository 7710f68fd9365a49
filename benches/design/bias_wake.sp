* rx_bias wake

.control
set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck

* pick the corners, ss_cold and tt unless -D corner=NAME is given
if $?corner
  set corners = ( $corner )
else
  set corners = ( ss_cold tt )
end

foreach corner $corners
  echo "bias_wake: corner $corner"

  * set the supply of the corner
  set supply = 1.62
  strcmp differs $corner tt
  if $differs = 0
    set supply = 1.8
  end
  strcmp differs $corner ff_cold
  if $differs = 0
    set supply = 1.98
  end

  * load the wake transient
  circbyline * bias wake at $corner
  circbyline .param vdd=$supply
  circbyline .lib benches/design/kit_corners.lib $corner
  circbyline .include benches/design/bias_wake.cir
  circbyline .end

  * simulate, 1 ns steps at most for the settling resolution
  echo "bias_wake: $corner transient"
  run

  * measure when each output stays within 5 % and 1 % of its final value
  let last = length(time) - 1
  let t_early = time[last] - 1u
  foreach case on off drain short
    strcmp from_en $case on
    if $from_en = 0
      let trigger = v(p_ramp)[0]
    else
      let trigger = v(p_en)[0]
    end
    let worst1 = 0
    let worst5 = 0
    foreach node vbn vbp vcn vcp
      let wave = v({$node}_{$case})
      let final = wave[last]
      meas tran early find v({$node}_{$case}) at=$&t_early
      let drift = (final - early) * 1e3
      let out1 = abs(wave - final) gt 0.01 * abs(final)
      let out5 = abs(wave - final) gt 0.05 * abs(final)
      let t1 = (vecmax(out1 * time) - trigger) * 1e9
      let t5 = (vecmax(out5 * time) - trigger) * 1e9
      if t1 < 0
        let t1 = 0
      end
      if t5 < 0
        let t5 = 0
      end
      if t1 > worst1
        let worst1 = t1
      end
      if t5 > worst5
        let worst5 = t5
      end
      echo "$corner $case $node final_v = $&final drift_mv = $&drift settle_5pct_ns = $&t5 settle_1pct_ns = $&t1"
    end
    echo "$corner $case wake_5pct_ns = $&worst5 wake_1pct_ns = $&worst1"
  end

  * report the length of the wake pulse after EN
  let half = $supply / 2
  meas tran wake_fall when v(xoff.xbias.wake)=half fall=last
  let pulse = (wake_fall - v(p_en)[0]) * 1e9
  echo "$corner wake_pulse_ns = $&pulse"

  * report the filtered node just before EN rises
  let t_before = v(p_en)[0] - 10n
  meas tran vbn_off_before find v(vbn_off) at=$&t_before
  meas tran vbn_drain_before find v(vbn_drain) at=$&t_before
  remcirc

  * load the filter and supply current circuit
  circbyline * bias filter at $corner
  circbyline .param vdd=$supply
  circbyline .lib benches/design/kit_corners.lib $corner
  circbyline .include benches/design/bias_filter.cir
  circbyline .end

  * check the static outputs and the supply current with EN high
  echo "bias_wake: $corner operating point and filter"
  op
  let idd = -i(vsup) * 1e6
  echo "$corner static vbn_v = $&v(vbn) vbp_v = $&v(vbp) vcn_v = $&v(vcn) vcp_v = $&v(vcp) idd_ua = $&idd"

  * find the filter corner from the reference diode to VBN
  ac dec 50 1k 1g
  let filter_db = db(v(vbn) / v(xfe.xbias.nx))
  meas ac corner_hz when filter_db=-3 fall=1
  let corner_mhz = corner_hz / 1e6
  echo "$corner filter_corner_mhz = $&corner_mhz"

  * check the supply current with EN low and no reference
  alter ven dc = 0
  alter iref dc = 0
  op
  let idd_off = -i(vsup) * 1e9
  echo "$corner disabled idd_na = $&idd_off"
  remcirc
end
echo "bias_wake: done"
.endc
.end
