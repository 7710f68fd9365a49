* rx_rail ripple and drop, ss_cold, 100 mV 50 MHz ripple on the macro supply

.include benches/design/corner_ss_cold.inc
.include benches/design/sc_hd.inc
.include build/cells/rx_term.spice
.include build/cells/rx_bias.spice
.include build/cells/rx_preamp.spice
.include build/cells/rx_stage2.spice
.include build/cells/rx_outbuf.spice
.include build/cells/rx_rail.spice
.include spice/lvds_rx.spice

.param vcm=0.85 vid=0.2
.param vlow=1.57 vhigh=1.67 tripple=20n tedge=1n
.param vff=1.62 tbit=1.667n tpin=150p

* feed the macro through 1 ohm with the link bench's ripple
VSUP vsup 0 PULSE({vlow} {vhigh} 0 {tedge} {tedge} {tripple/2-tedge} {tripple})
RSUP vsup VDD 1
VEN EN 0 {vlow}
IREF 0 IBIAS 20u

* drive the pins with a 200 mV square wave at 300 MHz, a 0101 pattern at 600 Mb/s
VCM vcm 0 {vcm}
VID vid 0 PULSE({-vid} {vid} 0 {tpin} {tpin} {tbit-tpin} {2*tbit})
EINP RXP vcm vid 0 0.5
EINN RXN vcm vid 0 -0.5

XDUT RXP RXN IBIAS EN OUT VDD 0 lvds_rx

* load OUT with 20 fF and one flip-flop D pin on a clean supply
COUT OUT 0 20f
VFF vff 0 {vff}
VCLK CLK 0 0
XFF CLK OUT 0 0 vff vff Q sky130_fd_sc_hd__dfxtp_1

.options noinit
.save v(VDD) v(xdut.vddl) i(VSUP)

.control
set num_threads=1

echo "rail_ripple: ss_cold, VDD 1.57 to 1.67 V at 50 MHz through 1 ohm, 300 MHz pin square wave"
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
.endc
.end
