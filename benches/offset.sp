* offset: input offset of lvds_rx by DC sweep

.param vdd=1.8
.param vcm=0.85

.include $ROOT/spice/lvds_rx.spice

* differential input about a fixed common mode
VDIF vd 0 0
BRXP RXP 0 V={vcm}+v(vd)/2
BRXN RXN 0 V={vcm}-v(vd)/2

VSUP VDDP 0 {vdd}
IREF 0 IBIAS 20u
VEN EN 0 {vdd}

XDUT RXP RXN IBIAS EN OUT VDDP 0 lvds_rx

* wire and flip-flop D pin, clock held low
COUT OUT 0 20f
VFF vff 0 {vdd}
XFF 0 OUT 0 0 vff vff Q sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1

* find the crossing in 10 mV steps over +-100 mV
dc VDIF -0.1 0.1 10m
let vout = v(out)
let vhalf = v(vddp)[0] / 2
set vhalf = $&vhalf
meas dc vcoarse find v(vd) when vout=$vhalf cross=1 > /dev/null
let lo = vcoarse - 11m
let hi = vcoarse + 11m

* narrow it in 1 mV steps
dc VDIF $&lo $&hi 1m
let vout = v(out)
meas dc vnarrow find v(vd) when vout=$vhalf cross=1 > /dev/null
let lo = vnarrow - 1.2m
let hi = vnarrow + 1.2m

* narrow it in 100 uV steps
dc VDIF $&lo $&hi 100u
let vout = v(out)
meas dc vmedium find v(vd) when vout=$vhalf cross=1 > /dev/null
let lo = vmedium - 150u
let hi = vmedium + 150u

* refine in 10 uV steps around it
dc VDIF $&lo $&hi 10u
let vout = v(out)
meas dc vos find v(vd) when vout=$vhalf cross=1 > /dev/null
let vos_mv = 1000 * vos
echo "vos_mv = $&vos_mv"
.endc

.end
