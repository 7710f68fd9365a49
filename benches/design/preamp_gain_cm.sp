* rx_preamp gain and tail currents against common mode, ss_cold, 1.57 V

.include benches/design/corner_ss_cold.inc
.param vdd=1.57
.include benches/design/preamp_dc.inc

.control
set num_threads=1
set width=300
set nobreak
set numdgt=9
echo "preamp_gain_cm: ss_cold, vdd 1.57 V"

* step vid by 5 mV at each common mode
dc VID -5m 5m 5m VCM 0.25 1.45 10m

* list tails and outputs for preamp_sweep.py
let vod = v(pp) - v(pn)
let vocm = (v(pp) + v(pn)) / 2
let itn = @m.xpre.xmtn.msky130_fd_pr__nfet_01v8[id]
let itp = @m.xpre.xmtp.msky130_fd_pr__pfet_01v8_lvt[id]
print v(vcm) v(vid) vod vocm itn itp
.endc
.end
