* rx_stage2 and rx_outbuf delay against supply

.control
set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck

* pick the corner, ss_cold unless -D corner=NAME is given
if $?corner = 0
  set corner = ss_cold
end

* load the macro at that corner
circbyline * stage2 supply at $corner
circbyline .lib benches/design/kit_corners.lib $corner
circbyline .include benches/design/stage2_supply.cir
circbyline .end

* keep results in the constants plot so that every run can reach them
let s2_delay = vector(6)
let out_delay = vector(6)
let k = 0

echo "stage2_supply: $corner, 200 mV differential, 150 ps edges"
echo "vcm_v vdd_v pp_pn_swing_v pp_pn_cm_v pp_pn_slew_v_per_ns s2_rise_ps s2_fall_ps out_rise_ps out_fall_ps"

foreach cm 0.25 0.85 1.45
  foreach supply 1.57 1.67
    alterparam vcm = $cm
    alterparam vdd = $supply
    reset
    tran 1p 13n 0 5p

    * measure the drive that rx_preamp delivers over the second period
    let vin = v(xdut.pp) - v(xdut.pn)
    let vmid = (v(xdut.pp) + v(xdut.pn)) / 2
    meas tran vin_high max vin from=5n to=9n > /dev/null
    meas tran vin_low min vin from=5n to=9n > /dev/null
    meas tran drive_cm avg vmid from=5n to=9n > /dev/null
    meas tran t_low when vin=-0.1 rise=2 > /dev/null
    meas tran t_high when vin=0.1 rise=2 > /dev/null

    * time the second rising and falling edges from the PP/PN crossing
    let vhalf = $supply / 2
    meas tran s2_rise trig vin val=0 rise=2 targ v(xdut.s2) val=$&vhalf rise=2 > /dev/null
    meas tran s2_fall trig vin val=0 fall=2 targ v(xdut.s2) val=$&vhalf fall=2 > /dev/null
    meas tran out_rise trig vin val=0 rise=2 targ v(out) val=$&vhalf rise=2 > /dev/null
    meas tran out_fall trig vin val=0 fall=2 targ v(out) val=$&vhalf fall=2 > /dev/null
    let s2_delay[k] = (s2_rise + s2_fall) / 2
    let out_delay[k] = (out_rise + out_fall) / 2

    * round for the log
    let swing = floor((vin_high - vin_low) * 500 + 0.5) / 1000
    let level = floor(drive_cm * 1000 + 0.5) / 1000
    let slew = floor(0.2 / (t_high - t_low) * 1e-8 + 0.5) / 10
    let a = floor(s2_rise * 1e13 + 0.5) / 10
    let b = floor(s2_fall * 1e13 + 0.5) / 10
    let c = floor(out_rise * 1e13 + 0.5) / 10
    let d = floor(out_fall * 1e13 + 0.5) / 10
    echo "$cm $supply $&swing $&level $&slew $&a $&b $&c $&d"
    let k = k + 1
  end
end

* report mean delays and supply sensitivity per common mode
echo
let k = 0
foreach cm 0.25 0.85 1.45
  let low = k
  let high = k + 1
  let s2_157 = floor(s2_delay[low] * 1e13 + 0.5) / 10
  let s2_167 = floor(s2_delay[high] * 1e13 + 0.5) / 10
  let out_157 = floor(out_delay[low] * 1e13 + 0.5) / 10
  let out_167 = floor(out_delay[high] * 1e13 + 0.5) / 10
  let s2_sens = floor((s2_delay[low] - s2_delay[high]) * 1e13 + 0.5) / 1000
  let pair_sens = floor((out_delay[low] - out_delay[high]) * 1e13 + 0.5) / 1000
  let buf_sens = floor((out_delay[low] - out_delay[high] - s2_delay[low] + s2_delay[high]) * 1e13 + 0.5) / 1000
  echo "vcm $cm"
  echo "s2_delay_ps_1v57 = $&s2_157"
  echo "s2_delay_ps_1v67 = $&s2_167"
  echo "out_delay_ps_1v57 = $&out_157"
  echo "out_delay_ps_1v67 = $&out_167"
  echo "stage2_ps_per_mv = $&s2_sens"
  echo "outbuf_ps_per_mv = $&buf_sens"
  echo "pair_ps_per_mv = $&pair_sens"
  let k = k + 2
end
echo "stage2_supply: done"
.endc
.end
