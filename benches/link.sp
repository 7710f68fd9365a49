* link: PRBS7 over the 10 cm line into lvds_rx, flip-flop load, supply ripple
*
* Two 50 ohm sources drive one 10 cm line each into the macro pins. The source
* amplitude is set from an operating point of this run so that the DC pin VID
* is vid_mv exactly. VDD carries a 100 mV 50 MHz trapezoid with 1 ns edges,
* centred on vdd and fed through 1 ohm. A supply's ripple runs free against the
* data, so ripple_delay_ns shifts it against the pattern; at 0 its first rising
* edge starts with the run. A 32-bit preamble measures the mean
* delay and places the flip-flop clock at the bit centre plus that delay; then
* one whole PRBS7 period is written to link.dat for tools/rxmeasure.py.
* The flip-flop, EN, IBIAS and the sources have supplies of their own.

.param vdd=1.8
.param vcm=0.85 rate_mbps=600 vid_mv=200
.param ui={1e-6/rate_mbps} tr=150p t0=2n
.param amp=0.4
.param tclk=10n
.param ripple=0.1 tripple=20n tedge=1n ripple_delay_ns=0

.include $ROOT/benches/prbs7_link.inc
.include $ROOT/benches/line10cm.sp
.include $ROOT/spice/lvds_rx.spice

* line sources: vcm +- amp/2, 50 ohm each side
BTXP txp_s 0 V={vcm}+{amp}*v(bit)
BTXN txn_s 0 V={vcm}-{amp}*v(bit)
RSP txp_s txp 50
RSN txn_s txn 50
XLP txp RXP 0 line10cm
XLN txn RXN 0 line10cm

* macro supply: trapezoid ripple centred on vdd, 1 ohm, sensed at the pin
VSUP vsup 0 PULSE({vdd-ripple/2} {vdd+ripple/2} {ripple_delay_ns*1n} {tedge} {tedge} {tripple/2-tedge} {tripple})
RSUP vsup vsr 1
VSENSE vsr VDDP 0

* reference current into IBIAS and enable, from their own supplies
IREF 0 IBIAS 20u
VEN EN 0 {vdd}

XDUT RXP RXN IBIAS EN OUT VDDP 0 lvds_rx

* load: 20 fF of wire and one flip-flop on a clean supply
COUT OUT 0 20f
VFF vff 0 {vdd}
VCLK CLK 0 PULSE(0 {vdd} {tclk} 50p 50p {ui/2-50p} {ui})
XFF CLK OUT 0 0 vff vff Q sky130_fd_sc_hd__dfxtp_1

* parameters read back by the control block
VPUI p_ui 0 {ui}
VPT0 p_t0 0 {t0}
VPAMP p_amp 0 {amp}
VPVID p_vid 0 {vid_mv*1e-3}
VPVDD p_vdd 0 {vdd}
VPPRE p_pre 0 {npre}
VPNB p_nbits 0 {nbits}
VPNE p_nedges 0 {npre_edges}

.save v(RXP) v(RXN) v(OUT) v(VDDP) i(VSENSE) v(Q) v(CLK) v(txp_s) v(txn_s)
.save v(p_ui) v(p_t0) v(p_amp) v(p_vid) v(p_vdd) v(p_pre) v(p_nbits) v(p_nedges)

.options method=gear chgtol=1e-16

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* source amplitude from the DC pin VID; the bit source rests at +-0.5
op
let vid_dc = abs(v(rxp) - v(rxn))
let amp_new = v(p_amp) * v(p_vid) / vid_dc
set ampv = $&amp_new
alterparam amp = $&amp_new
reset
op
let vid_pin = abs(v(rxp) - v(rxn))
let vid_target = v(p_vid)
let ui = v(p_ui)
let t0 = v(p_t0)
let vhalf = v(p_vdd) / 2
let npre = v(p_pre)
let nedges = v(p_nedges)
let vddff = v(p_vdd)
set vid_pin = $&vid_pin
set vid_target = $&vid_target
set ui = $&ui
set t0 = $&t0
set vhalf = $&vhalf
set npre = $&npre
set nedges = $&nedges
set vddff = $&vddff
echo "link: amplitude $ampv V at the sources, pin VID $vid_pin V"

* preamble: mean delay from the source edges, skipping the first four edges
let tpre = t0 + npre * ui
tran 2p $&tpre 0 5p
let vsrc = v(txp_s) - v(txn_s)
let vpin = v(rxp) - v(rxn)
let vout = v(out)
let k = 5
let nline = 0
let nsum = 0
let sum_total = 0
let sum_line = 0
while k <= $nedges
  meas tran ts when vsrc=0 cross=$&k > /dev/null
  meas tran tp when vpin=0 cross=$&k > /dev/null
  let to = 0
  meas tran to when vout=$vhalf cross=$&k > /dev/null
  let sum_line = sum_line + tp - ts
  let nline = nline + 1
  if (to - tp) > 0
    if (to - tp) < $ui
      let sum_total = sum_total + to - ts
      let nsum = nsum + 1
    end
  end
  let k = k + 1
end
let channel_delay = sum_line / nline

* A receiver that does not follow still gets a clock, so that its bit errors
* are counted: the edges that paired, or else a nominal 600 ps.
let want = $nedges - 4
if nsum < want
  echo "link: only $&nsum of $&want preamble edges paired with an output edge"
end
if nsum > 0
  let total_delay = sum_total / nsum
else
  let total_delay = channel_delay + 600p
end
let t_start = $t0 + $npre * $ui
let t_clock0 = t_start + $ui / 2 + total_delay
let tclk_new = t_clock0 - 24 * $ui
set t_start = $&t_start
set t_clock0 = $&t_clock0
set channel_delay = $&channel_delay
echo "link: mean delay from the sources $&total_delay s, line $&channel_delay s"
alterparam tclk = $&tclk_new
reset

* the whole run: preamble, one period, and room for the last edges
let tstop = $t_start + 128 * $ui + $channel_delay + 2 * $ui
tran 2p $&tstop 0 5p
let vid = v(rxp) - v(rxn)
let out = v(out)
let vdd = v(vddp)
let idd = i(vsense)
let q = v(q)
let clk = v(clk)
wrdata link.dat vid out vdd idd q clk
echo "ui $ui" > link.par
echo "t_start $t_start" >> link.par
echo "channel_delay $channel_delay" >> link.par
echo "t_clock0 $t_clock0" >> link.par
echo "vdd_ff $vddff" >> link.par
echo "vid_target $vid_target" >> link.par
echo "vid_pin $vid_pin" >> link.par
shell 'cat $ROOT/benches/prbs7_link.par >> link.par'
.endc

.end
