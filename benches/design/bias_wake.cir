* rx_bias wake transient

.include bias_frontend.cir

.param tramp=1u ten=2u tedge=100p tdrain=1.5u
.tran 1n 6u 0 1n
.options noinit

* ramp the supply and raise EN late
VSUP VDD 0 PWL(0 0 {tramp} {vdd})
VEN en_late 0 PWL(0 0 {ten} 0 {ten+tedge} {vdd})
VBLINK en_blink 0 PWL(0 0 {tramp} {vdd} {ten-200n} {vdd} {ten-200n+tedge} 0 {ten} 0 {ten+tedge} {vdd})

* feed each case a reference current that rises with the supply
IREF_ON 0 ibias_on PWL(0 0 {tramp} 20u)
IREF_OFF 0 ibias_off PWL(0 0 {tramp} 20u)
IREF_DRAIN 0 ibias_drain PWL(0 0 {tramp} 20u)
IREF_SHORT 0 ibias_short PWL(0 0 {tramp} 20u)

* hold EN high during the ramp
xon ibias_on VDD VDD vbn_on vbp_on vcn_on vcp_on bias_frontend

* keep EN low from power-up and leave the filtered node floating
xoff ibias_off en_late VDD vbn_off vbp_off vcn_off vcp_off bias_frontend

* drain the filtered node to VSS before EN rises
* The switch stands in for the junction leakage of a long disable. It opens
* 20 ns before the edge, so it never loads the wake itself.
xdrain ibias_drain en_late VDD vbn_drain vbp_drain vcn_drain vcp_drain bias_frontend
SDRAIN vbn_drain 0 drain_on 0 drain_switch
VDRAIN drain_on 0 PWL(0 0 {tdrain} 0 {tdrain+1n} 1 {ten-20n} 1 {ten-19n} 0)
.model drain_switch sw vt=0.5 vh=0 ron=1k roff=1e15

* drop EN for 200 ns with the supply steady, as the startup bench does
xshort ibias_short en_blink VDD vbn_short vbp_short vcn_short vcp_short bias_frontend

* pass the trigger times to the control block
VPRAMP p_ramp 0 {tramp}
VPEN p_en 0 {ten+tedge/2}

.save v(vbn_on) v(vbp_on) v(vcn_on) v(vcp_on)
.save v(vbn_off) v(vbp_off) v(vcn_off) v(vcp_off)
.save v(vbn_drain) v(vbp_drain) v(vcn_drain) v(vcp_drain)
.save v(vbn_short) v(vbp_short) v(vcn_short) v(vcp_short)
.save v(VDD) v(en_late) v(en_blink) v(p_ramp) v(p_en)
.save v(xoff.xbias.wake)
