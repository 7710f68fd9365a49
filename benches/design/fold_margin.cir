* rx_preamp fold headroom harness

.include build/cells/rx_term.spice
.include build/cells/rx_bias.spice
.include build/cells/rx_preamp.spice
.include build/cells/rx_rail.spice
.include build/cells/rx_stage2.spice

* power, reference and enable
VSUP VDD 0 {vdd}
VEN EN 0 {vdd}
IREF 0 IBIAS 20u

* both inputs at vcm through 50 ohm, vid = 0
VCM cm 0 0.85
RSP cm RXP 50
RSN cm RXN 50

xterm RXP RXN 0 rx_term
xbias IBIAS EN VBN VBP VCN VCP VSW READY VDD 0 rx_bias
xpre RXP RXN PP PN VBN VBP VCN VCP VSW VDD 0 rx_preamp
xrail VDD VDDL 0 rx_rail
xstage2 PP PN S2 EN VDDL 0 rx_stage2
