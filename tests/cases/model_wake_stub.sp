* stand-in receiver with a 20 ns rail and a set wake delay for the model bench

* follow the input once EN, delayed 250 ns by a matched line, passes half of VDD
* VDDL sits behind 100 ohm and 200 pF, a time constant of 20 ns.
.subckt lvds_rx RXP RXN IBIAS EN OUT VDD VSS
RRAIL VDD VDDL 100
CRAIL VDDL VSS 200p
EREADY enb VSS EN VSS 1
TREADY enb VSS ready VSS Z0=1k TD=250n
RREADY ready VSS 1k
BOUT OUT VSS V={v(ready) > v(VDD) / 2 && v(RXP) > v(RXN) ? v(VDDL) : 0}
.ends lvds_rx
