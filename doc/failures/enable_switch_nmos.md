# IBIAS enable switch could not pass the reference

The first rx_bias gated the 20 µA reference with an NMOS switch in series with the IBIAS pin. The pin sits near 1.4 V when the mirror diode and its cascode carry the reference, so the NMOS gate, at VDD, had almost no overdrive left and the mirror starved.

The switch is now a PMOS (MS1) driven by ENB, which conducts fully at that level. An NMOS (MS3) pulls the diode node down while EN is low.
