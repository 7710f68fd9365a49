* stage2_delay: delay of rx_stage2 driven by rx_preamp, loaded by rx_outbuf

.param vdd=1.8
.param vcm=0.85
.param ui=1.6667n tr=150p
.param amp=0.2

.include $ROOT/build/cells/rx_term.spice
.include $ROOT/build/cells/rx_bias.spice
.include $ROOT/build/cells/rx_rail.spice
.include $ROOT/build/cells/rx_outbuf.spice

* 1010 pattern at 600 Mb/s from two 50 ohm sources
VTXP txp_s 0 PULSE({vcm-amp} {vcm+amp} 2n {tr} {tr} {ui-tr} {2*ui})
VTXN txn_s 0 PULSE({vcm+amp} {vcm-amp} 2n {tr} {tr} {ui-tr} {2*ui})
RSP txp_s RXP 50
RSN txn_s RXN 50

VSUP VDDP 0 {vdd}
IREF 0 IBIAS 20u
VEN EN 0 {vdd}

* the core as in the macro, rx_outbuf driving the flip-flop's D pin
xterm RXP RXN 0 rx_term
xbias IBIAS EN VBN VBP VCN VCP VSW READY VDDP 0 rx_bias
xpre RXP RXN PP PN VBN VBP VCN VCP VSW VDDP 0 rx_preamp
xrail VDDP VDDL 0 rx_rail
xstage2 PP PN S2 EN VDDL 0 rx_stage2
xbuf S2 READY OUT VDDL 0 rx_outbuf
COUT OUT 0 20f
VFF vff 0 {vdd}
XFF 0 OUT 0 0 vff vff Q sky130_fd_sc_hd__dfxtp_1

VPUI p_ui 0 {ui}
.save v(pp) v(pn) v(s2) v(vddl) v(p_ui)

.control
set num_threads=1
tran 2p 40n 0 5p
let ui = v(p_ui)[0]
set ui = $&ui
let vd = v(pp) - v(pn)
meas tran vth avg v(vddl) from=10n to=40n
let vhalf = vth / 2
set vhalf = $&vhalf

* pair edges 9 to 24, each with the next S2 edge of the same direction
let sum_rise = 0
let sum_fall = 0
let late = 0
let k = 1
while k <= 8
  meas tran tin_r when vd=0 rise=$&k td=10n > /dev/null
  meas tran tout_r when v(s2)=$vhalf rise=1 td=tin_r > /dev/null
  meas tran tin_f when vd=0 fall=$&k td=10n > /dev/null
  meas tran tout_f when v(s2)=$vhalf fall=1 td=tin_f > /dev/null
  let sum_rise = sum_rise + tout_r - tin_r
  let sum_fall = sum_fall + tout_f - tin_f
  if (tout_r - tin_r) > $ui
    let late = late + 1
  end
  if (tout_f - tin_f) > $ui
    let late = late + 1
  end
  let k = k + 1
end

* A delay over one unit interval is an edge that S2 missed: print no figure.
let rise_ps = sum_rise / 8 * 1e12
let fall_ps = sum_fall / 8 * 1e12
echo "stage2_delay: rise $&rise_ps ps, fall $&fall_ps ps, late edges $&late"
if late = 0
  let tpd_ps = rise_ps
  if fall_ps > rise_ps
    let tpd_ps = fall_ps
  end
  echo "stage2_tpd_ps = $&tpd_ps"
  echo "stage2_rise_ps = $&rise_ps"
  echo "stage2_fall_ps = $&fall_ps"
  let skew_ps = abs(rise_ps - fall_ps)
  echo "stage2_skew_ps = $&skew_ps"
end
.endc

.end
