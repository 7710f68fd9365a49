* rx_bias wake front end

.include ../../build/cells/rx_term.spice
.include ../../build/cells/rx_bias.spice
.include ../../build/cells/rx_preamp.spice

* load the bias with the preamplifier at a fixed input common mode
.subckt bias_frontend IBIAS EN VDD VBN VBP VCN VCP
xbias IBIAS EN VBN VBP VCN VCP VSW READY VDD 0 rx_bias
VCM cm 0 0.85
RSP cm RXP 50
RSN cm RXN 50
xterm RXP RXN 0 rx_term
xpre RXP RXN PP PN VBN VBP VCN VCP VSW VDD 0 rx_preamp

* add the wire estimates of the top level
cwire_vbn VBN 0 20f
cwire_vbp VBP 0 20f
cwire_vcn VCN 0 20f
cwire_vcp VCP 0 20f
cwire_pp PP 0 8f
cwire_pn PN 0 8f
.ends bias_frontend
