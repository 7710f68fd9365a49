* stand-in receiver with an offset that moves with the common mode

* switch OUT at RXP - RXN = vstub + vslope * (vcm - 0.85), through a gain of 500 per volt
.subckt lvds_rx RXP RXN IBIAS EN OUT VDD VSS
BOUT OUT VSS V={v(VDD) / 2 * (1 + tanh((v(RXP) - v(RXN) - vstub - vslope * ((v(RXP) + v(RXN)) / 2 - 0.85)) * 500))}
RBIAS IBIAS VSS 10k
.ends lvds_rx
