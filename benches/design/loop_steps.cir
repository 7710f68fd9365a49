* lvds_rx with current steps into its loops

.lib benches/design/kit_corners.lib sc_hd
.include build/cells/rx_term.spice
.include build/cells/rx_bias.spice
.include build/cells/rx_preamp.spice
.include build/cells/rx_stage2.spice
.include build/cells/rx_outbuf.spice
.include build/cells/rx_rail.spice
.include spice/lvds_rx.spice

.param vcm=0.85
.param tcm=2n tvb=12n tedge=10p icm=20u ivb=2u

* supply, reference and enable
VSUP VDDP 0 {vdd}
IREF 0 IBIAS 20u
VEN EN 0 {vdd}

* line inputs at vcm through 50 ohm, vid = 0
VCM cm 0 {vcm}
RSP cm RXP 50
RSN cm RXN 50

XDUT RXP RXN IBIAS EN OUT VDDP 0 lvds_rx

* load: 20 fF of wire and one flip-flop D pin, clock held low
COUT OUT 0 20f
VFF vff 0 {vdd}
XFF 0 OUT 0 0 vff vff Q sky130_fd_sc_hd__dfxtp_1

* Step PP, PN and VB through their flattened names, which ngspice joins to the
* nets inside XDUT. The top level then stays exactly as signed off.
ISTEPP 0 xdut.pp PWL(0 0 {tcm} 0 {tcm+tedge} {icm})
ISTEPN 0 xdut.pn PWL(0 0 {tcm} 0 {tcm+tedge} {icm})
ISTEPB 0 xdut.xstage2.vb PWL(0 0 {tvb} 0 {tvb+tedge} {ivb})

* step times read back by the control block
VPCM p_tcm 0 {tcm}
VPVB p_tvb 0 {tvb}

.save v(xdut.pp) v(xdut.pn) v(xdut.xpre.cms) v(xdut.xstage2.vb) v(p_tcm) v(p_tvb)
.options noinit
