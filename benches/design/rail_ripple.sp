* rx_rail ripple and drop, 100 mV 50 MHz ripple on the macro supply

.control
set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck

* pick the corner, ss_cold unless -D corner=NAME is given
if $?corner = 0
  set corner = ss_cold
end

* load the macro at that corner
circbyline * rail ripple at $corner
circbyline .lib benches/design/kit_corners.lib $corner
circbyline .include benches/design/rail_ripple.cir
circbyline .end

echo "rail_ripple: $corner, VDD 1.57 to 1.67 V at 50 MHz through 1 ohm, 300 MHz pin square wave"
echo "vcm_v vdd_pp_mv vddl_pp_mv attenuation vddl_mean_v drop_mv idd_ma"

foreach cm 0.25 0.85 1.45
  alterparam vcm = $cm
  reset
  * settle for five rail time constants of 25 ns, then measure four ripple periods
  tran 10p 220n 140n 20p

  * measure ripple, drop and supply current
  let droop = v(VDD) - v(xdut.vddl)
  meas tran vdd_max max v(VDD) from=140n to=220n > /dev/null
  meas tran vdd_min min v(VDD) from=140n to=220n > /dev/null
  meas tran vddl_max max v(xdut.vddl) from=140n to=220n > /dev/null
  meas tran vddl_min min v(xdut.vddl) from=140n to=220n > /dev/null
  meas tran vddl_mean avg v(xdut.vddl) from=140n to=220n > /dev/null
  meas tran drop_mean avg droop from=140n to=220n > /dev/null
  meas tran isup avg i(VSUP) from=140n to=220n > /dev/null

  * round for the log
  let a = floor((vdd_max - vdd_min) * 1e4 + 0.5) / 10
  let b = floor((vddl_max - vddl_min) * 1e4 + 0.5) / 10
  let c = floor((vdd_max - vdd_min) / (vddl_max - vddl_min) * 10 + 0.5) / 10
  let d = floor(vddl_mean * 1000 + 0.5) / 1000
  let e = floor(drop_mean * 1e4 + 0.5) / 10
  let f = floor(-isup * 1e5 + 0.5) / 100
  echo "$cm $&a $&b $&c $&d $&e $&f"
end
echo "rail_ripple: done"
.endc
.end
