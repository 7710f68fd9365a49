* rx_bias filter and supply current

.include bias_frontend.cir

* bias the front end from steady supplies, AC on the reference
VSUP VDD 0 {vdd}
VEN EN 0 {vdd}
IREF 0 IBIAS DC 20u AC 1
xfe IBIAS EN VDD VBN VBP VCN VCP bias_frontend
