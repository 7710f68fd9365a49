* lvds_rx with a differential square wave on a DC supply

.lib benches/design/kit_corners.lib sc_hd
.include build/cells/rx_term.spice
.include build/cells/rx_bias.spice
.include build/cells/rx_preamp.spice
.include build/cells/rx_stage2.spice
.include build/cells/rx_outbuf.spice
.include build/cells/rx_rail.spice
.include spice/lvds_rx.spice

.param vdd=1.57 vcm=0.85 vid=0.2
.param vff=1.62 tedge=150p thalf=2n

* power the macro from one DC supply
VSUP VDD 0 {vdd}
VEN EN 0 {vdd}
IREF 0 IBIAS 20u

* drive the pins with a 200 mV differential square wave
VCM vcm 0 {vcm}
VID vid 0 PULSE({-vid} {vid} {thalf} {tedge} {tedge} {thalf-tedge} {2*thalf})
EINP RXP vcm vid 0 0.5
EINN RXN vcm vid 0 -0.5

XDUT RXP RXN IBIAS EN OUT VDD 0 lvds_rx

* load OUT with 20 fF and one flip-flop D pin on a clean supply
COUT OUT 0 20f
VFF vff 0 {vff}
VCLK CLK 0 0
XFF CLK OUT 0 0 vff vff Q sky130_fd_sc_hd__dfxtp_1

.options noinit
.save v(xdut.pp) v(xdut.pn) v(xdut.s2) v(OUT)
