* startup: power-up and enable of lvds_rx

.param vdd=1.8
.param vcm=0.85 vid_mv=200
.param amp=0.2
.param ui=10n tr=150p ten=1n
.param tramp=1u tcase=1.2u tdisable=200n tidle=500n tlate=1u ttail=10n

* late = 0: EN high through the ramp, a short disable, then idle input
* late = 1: EN low through the ramp, raised tlate after it
.param late=0
.param t_off={tramp+(1-late)*tcase+late*tlate/2}
.param t_on={tramp+(1-late)*(tcase+tdisable)+late*tlate}
.param t_idle={t_on+tcase+late*1}
.param t_data={t_idle+tidle}
.param t_stop={(1-late)*t_data+late*t_on+tcase+ttail}

.include $ROOT/spice/lvds_rx.spice

* 50 Mb/s toggle, parked at +100 mV of VID from t_idle to t_data
* Every case boundary falls 5 ns from a toggle edge, so the idle starts and
* ends in the middle of a bit and the data resume on a low bit.
VTOG tog 0 PULSE(-0.5 0.5 {ui/2} {tr} {tr} {ui-tr} {2*ui})
VIDLE idle 0 PWL(0 0 {t_idle} 0 {t_idle+tr} 1 {t_data} 1 {t_data+tr} 0)
BBIT bit 0 V={v(tog)*(1-v(idle))+0.25*v(idle)}

* sources at the pins: vcm +- amp/2, 50 ohm each side
BTXP txp_s 0 V={vcm}+{amp}*v(bit)
BTXN txn_s 0 V={vcm}-{amp}*v(bit)
RSP txp_s RXP 50
RSN txn_s RXN 50

* macro supply ramp through 1 ohm, sensed at the pin
VSUP vsup 0 PWL(0 0 {tramp} {vdd})
RSUP vsup vsr 1
VSENSE vsr VDDP 0

* enable from a 200 ohm CMOS driver whose own supply ramps with VDD
VEN en_s 0 PWL(0 0 {tramp} {(1-late)*vdd} {t_off} {(1-late)*vdd} {t_off+ten} 0 {t_on} 0 {t_on+ten} {vdd})
REN en_s EN 200

* reference current into IBIAS, rising with its own supply
IREF 0 IBIAS PWL(0 0 {tramp} 20u)

XDUT RXP RXN IBIAS EN OUT VDDP 0 lvds_rx

* load: 20 fF of wire and one flip-flop D pin, clock held low, own supply
COUT OUT 0 20f
VFF vff 0 PWL(0 0 {tramp} {vdd})
XFF 0 OUT 0 0 vff vff Q sky130_fd_sc_hd__dfxtp_1

* parameters read back by the control block
VPAMP p_amp 0 {amp}
VPVID p_vid 0 {vid_mv*1e-3}
VPUI p_ui 0 {ui}
VPRAMP p_ramp 0 {tramp}
VPCASE p_case 0 {tcase}
VPON p_on 0 {t_on}
VPDATA p_data 0 {t_data}
VPSTOP p_stop 0 {t_stop}

* Use Gear integration, because trapezoidal integration rings on the nodes
* that EN low leaves floating until the time step collapses. The step limit
* of 97 ps is no divisor of the bit time: with 100 ps the transient stopped
* on a toggle breakpoint during the idle input at ss_cold.
.options method=gear

.save v(RXP) v(RXN) v(OUT) v(VDDP) i(VSENSE) v(IBIAS) v(EN) v(xdut.vbn)
.save v(p_amp) v(p_vid) v(p_ui) v(p_ramp) v(p_case) v(p_on) v(p_data) v(p_stop)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* source amplitude from the DC pin VID; the bit source rests at -0.5
op
let amp_new = v(p_amp) * v(p_vid) / abs(v(rxp) - v(rxn))
let ramp_end = v(p_ramp) + v(p_case)
let on_end = v(p_on) + v(p_case)
let data_end = v(p_data) + v(p_case)
set amp = $&amp_new
set vid_target = $&v(p_vid)
set ui = $&v(p_ui)
set tcase = $&v(p_case)
set tramp = $&v(p_ramp)
set ramp_end = $&ramp_end
set on_first = $&v(p_on)
set on_end = $&on_end
set data_first = $&v(p_data)
set data_end = $&data_end
set stop_first = $&v(p_stop)
echo "startup: amplitude $amp V at the sources"

* read the times of the second run
alterparam amp = $amp
alterparam late = 1
reset
op
let late_end = v(p_on) + v(p_case)
let off_start = v(p_on) - 22 * v(p_ui)
let off_stop = v(p_on) - 2 * v(p_ui)
let on_start = late_end - 20 * v(p_ui)
set on_late = $&v(p_on)
set late_end = $&late_end
set stop_late = $&v(p_stop)
set off_start = $&off_start
set off_stop = $&off_stop
set on_start = $&on_start

* first run: ramp with EN high, a 200 ns disable, 500 ns of idle input
alterparam late = 0
reset
echo "startup: ramp with EN high, disable, idle input"
tran 10p $stop_first 0 97p
let vid = v(rxp) - v(rxn)
let out = v(out)
let vdd = v(vddp)
let idd = i(vsense)
let ibias = v(ibias)
let en = v(en)
let vbn = v(xdut.vbn)
wrdata startup_ramp.dat vid out vdd idd ibias en vbn

* second run: ramp with EN low from 0 V on every node, EN raised 1 us later
alterparam late = 1
reset
echo "startup: ramp with EN low, enable after the ramp"
tran 10p $stop_late 0 97p
let vid = v(rxp) - v(rxn)
let out = v(out)
let vdd = v(vddp)
let idd = i(vsense)
let ibias = v(ibias)
let en = v(en)
let vbn = v(xdut.vbn)
wrdata startup_late.dat vid out vdd idd ibias en vbn

* cases and windows for tools/rxmeasure.py
echo "ui $ui" > startup.par
echo "vid_target $vid_target" >> startup.par
echo "case ramp startup_ramp.dat ramp $tramp $ramp_end" >> startup.par
echo "case reenable startup_ramp.dat en $on_first $on_end" >> startup.par
echo "case enable startup_late.dat en $on_late $late_end" >> startup.par
echo "case idle startup_ramp.dat data $data_first $data_end" >> startup.par
echo "window off startup_late.dat $off_start $off_stop" >> startup.par
echo "window on startup_late.dat $on_start $late_end" >> startup.par
.endc

.end
