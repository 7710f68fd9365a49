* rx_preamp gain and tail currents against common mode

.control
set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
set width=300
set nobreak
set numdgt=9

* pick the corner, ss_cold unless -D corner=NAME is given
if $?corner = 0
  set corner = ss_cold
end

* take the corner's supply unless -D supply=V is given
* ss_cold runs at the 1.57 V trough of the supply ripple, the other corners at
* their specified supply.
if $?supply = 0
  set supply = none
  strcmp differs $corner ss_cold
  if $differs = 0
    set supply = 1.57
  end
  strcmp differs $corner ss_hot
  if $differs = 0
    set supply = 1.62
  end
  strcmp differs $corner tt
  if $differs = 0
    set supply = 1.8
  end
  strcmp differs $corner ff_cold
  if $differs = 0
    set supply = 1.98
  end
end
strcmp differs $supply none
if $differs = 0
  echo "preamp_sweep: error, no supply for corner $corner, give -D supply=V"
  quit 1
end
echo "preamp_sweep: $corner, vdd $supply V"

* load the harness at that corner and supply
circbyline * preamp sweep at $corner
circbyline .param vdd=$supply
circbyline .lib benches/design/kit_corners.lib $corner
circbyline .include benches/design/preamp_sweep.cir
circbyline .end

* step vid by 5 mV at each common mode
dc VID -5m 5m 5m VCM 0.25 1.45 10m

* list tails and outputs for preamp_sweep.py
let vod = v(pp) - v(pn)
let vocm = (v(pp) + v(pn)) / 2
let itn = @m.xpre.xmtn.msky130_fd_pr__nfet_01v8[id]
let itp = @m.xpre.xmtp.msky130_fd_pr__pfet_01v8_lvt[id]
print v(vcm) v(vid) vod vocm itn itp
echo "preamp_sweep: done"
.endc
.end
