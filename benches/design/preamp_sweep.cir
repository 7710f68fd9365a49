* rx_preamp DC harness

.include build/cells/rx_term.spice
.include build/cells/rx_bias.spice
.include build/cells/rx_preamp.spice
.include build/cells/rx_stage2.spice

* power the blocks from one DC supply
VSUP VDD 0 {vdd}
VEN EN 0 {vdd}
IREF 0 IBIAS 20u

* split the input into vcm +- vid/2
VCM vcm 0 0.85
VID vid 0 0
EINP RXP vcm vid 0 0.5
EINN RXN vcm vid 0 -0.5

xterm RXP RXN 0 rx_term
xbias IBIAS EN VBN VBP VCN VCP VSW READY VDD 0 rx_bias
xpre RXP RXN PP PN VBN VBP VCN VCP VSW VDD 0 rx_preamp
xstage2 PP PN S2 EN VDD 0 rx_stage2

.save v(vcm) v(vid) v(pp) v(pn)
.save @m.xpre.xmtn.msky130_fd_pr__nfet_01v8[id]
.save @m.xpre.xmtp.msky130_fd_pr__pfet_01v8_lvt[id]
