* preamp_gain: least differential gain of rx_preamp across the input common mode

.param vdd=1.8
.param vstep=5m

.include $ROOT/build/cells/rx_bias.spice
.include $ROOT/build/cells/rx_rail.spice

* common mode and differential step, through 50 ohm each side
VCM vcm 0 0.85
VID vid 0 {vstep}
BINP sp 0 V=v(vcm)+v(vid)/2
BINN sn 0 V=v(vcm)-v(vid)/2
RSP sp INP 50
RSN sn INN 50

VSUP VDDP 0 {vdd}
IREF 0 IBIAS 20u
VEN EN 0 {vdd}

* rx_preamp biased by rx_bias and loaded by rx_stage2 on its rail
xbias IBIAS EN VBN VBP VCN VCP VSW READY VDDP 0 rx_bias
xpre INP INN PP PN VBN VBP VCN VCP VSW VDDP 0 rx_preamp
xrail VDDP VDDL 0 rx_rail
xstage2 PP PN S2 EN VDDL 0 rx_stage2

VPSTEP p_step 0 {vstep}
.save v(pp) v(pn) v(vcm) v(p_step)

.control
set num_threads=1

* sweep the common mode in 10 mV steps at +vstep and -vstep
dc VCM 0.25 1.45 10m
let vod_high = v(pp) - v(pn)
let step = v(p_step)[0]
set step = $&step
alter VID dc = -$step
dc VCM 0.25 1.45 10m
let vod_low = v(pp) - v(pn)

* gain at each point, its least and largest value
let gain = (dc1.vod_high - vod_low) / (2 * $step)
let gain_min = vecmin(gain)
let gain_max = vecmax(gain)
echo "preamp_gain: least gain $&gain_min, largest $&gain_max over 121 points"
echo "gain_min = $&gain_min"
echo "gain_max = $&gain_max"
.endc

.end
