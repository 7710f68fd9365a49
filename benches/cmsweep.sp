* cmsweep: delay of lvds_rx across the input common mode

.param vdd=1.8
.param vcm=0.85 rate_mbps=600 vid_mv=200
.param ui={1e-6/rate_mbps} tr=150p t0=10n
.param amp=0.4

.include $ROOT/benches/prbs7_cmsweep.inc
.include $ROOT/benches/line10cm.sp
.include $ROOT/spice/lvds_rx.spice

* line sources
BTXP txp_s 0 V={vcm}+{amp}*v(bit)
BTXN txn_s 0 V={vcm}-{amp}*v(bit)
RSP txp_s txp 50
RSN txn_s txn 50
XLP txp RXP 0 line10cm
XLN txn RXN 0 line10cm

* clean supply, reference and enable
VSUP VDDP 0 {vdd}
IREF 0 IBIAS 20u
VEN EN 0 {vdd}

XDUT RXP RXN IBIAS EN OUT VDDP 0 lvds_rx

* wire and flip-flop D pin, clock held low
COUT OUT 0 20f
VFF vff 0 {vdd}
XFF 0 OUT 0 0 vff vff Q sky130_fd_sc_hd__dfxtp_1

* parameters read back by the control block
VPUI p_ui 0 {ui}
VPT0 p_t0 0 {t0}
VPAMP p_amp 0 {amp}
VPVID p_vid 0 {vid_mv*1e-3}
VPNB p_nbits 0 {nbits}

.save v(RXP) v(RXN) v(OUT) v(VDDP) v(txp_s) v(txn_s)
.save v(p_ui) v(p_t0) v(p_amp) v(p_vid) v(p_nbits)

.options method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let ui = v(p_ui)
let t0 = v(p_t0)
let vid_target = v(p_vid)
let nbits = v(p_nbits)
let tstop = t0 + (nbits + 1) * ui + 3n
set ui = $&ui
set t0 = $&t0
set vid_target = $&vid_target
set tstop = $&tstop
echo "ui $ui" > cmsweep.par
echo "npoints 21" >> cmsweep.par
set first = 1

* The 50 mV steps run on past the handover to 1.45 V, because the p-pair's
* edge moves with supply and process from about 0.8 V up to 1.2 V.
foreach vc 0.25 0.45 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 1.00 1.05 1.10 1.15 1.20 1.25 1.30 1.35 1.40 1.45

  * set the amplitude for this common mode
  alterparam vcm = $vc
  reset
  op
  let amp_new = v(p_amp) * v(p_vid) / abs(v(rxp) - v(rxn))
  alterparam amp = $&amp_new
  reset
  op
  let vid_pin = abs(v(rxp) - v(rxn))
  set vid_pin = $&vid_pin

  * run the pattern
  tran 2p $tstop 0 5p

  * measure the line delay once
  if $first = 1
    let vsrc = v(txp_s) - v(txn_s)
    let vpin = v(rxp) - v(rxn)
    meas tran ts1 when vsrc=0 cross=1 > /dev/null
    meas tran tp1 when vpin=0 cross=1 > /dev/null
    meas tran ts2 when vsrc=0 cross=2 > /dev/null
    meas tran tp2 when vpin=0 cross=2 > /dev/null
    let channel_delay = (tp1 - ts1 + tp2 - ts2) / 2
    echo "channel_delay $&channel_delay" >> cmsweep.par
    set first = 0
  end

  * write the point
  let vid = v(rxp) - v(rxn)
  let out = v(out)
  let vdd = v(vddp)
  wrdata cmsweep_{$vc}.dat vid out vdd
  echo "point $vc $vc $t0 $vid_pin $vid_target" >> cmsweep.par
  echo "cmsweep: vcm $vc V, pin VID $vid_pin V"
end
shell 'cat $ROOT/benches/prbs7_cmsweep.par >> cmsweep.par'
.endc

.end
