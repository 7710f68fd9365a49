* lvds_rx on a rippled supply

.lib benches/design/kit_corners.lib sc_hd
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
