* Step responses of the CMFB and self-bias loops

.control
set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck

* pick the corner, ff_cold unless -D corner=NAME is given
if $?corner = 0
  set corner = ff_cold
end
set supply = 1.62
strcmp differs $corner tt
if $differs = 0
  set supply = 1.8
end
strcmp differs $corner ff_cold
if $differs = 0
  set supply = 1.98
end
echo "loop_steps: corner $corner, vdd $supply V"

* load the macro with its steps
circbyline * loop steps at $corner
circbyline .param vdd=$supply
circbyline .lib benches/design/kit_corners.lib $corner
circbyline .include benches/design/loop_steps.cir
circbyline .end

* step PP and PN at tcm, then VB at tvb
tran 1p 20n 0 2p
let tcm = v(p_tcm)[0]
let tvb = v(p_tvb)[0]
let cms = v(xdut.xpre.cms)
let vb = v(xdut.xstage2.vb)
echo "loop step_mv overshoot_pct ring_ghz damping damping_from_overshoot"

* read each loop at its own sense node, CMS and VB
foreach loop cmfb selfbias
  strcmp differs $loop cmfb
  if $differs = 0
    let wave = cms
    let t0 = tcm
  else
    let wave = vb
    let t0 = tvb
  end

  * normalise the step from its level before to its level 7 ns after
  let t_start = t0 - 1n
  let t_settled = t0 + 7n
  let t_end = t0 + 8n
  meas tran before avg wave from=$&t_start to=$&t0 > /dev/null
  meas tran after avg wave from=$&t_settled to=$&t_end > /dev/null
  let size = after - before
  let unit = (wave - before) / size
  let window = (time gt t0) * (time lt t_settled)

  * find the first peak, the trough after it and the second peak
  let peak = vecmax(unit * window)
  let t_peak = vecmax((unit ge peak) * window * time)
  let later = window * (time gt t_peak)
  let trough = vecmin(unit * later + 10 * (1 - later))
  let t_trough = vecmax((unit le trough) * later * time)
  let later = window * (time gt t_trough)
  let peak2 = vecmax(unit * later)
  let t_peak2 = vecmax((unit ge peak2) * later * time)
  let overshoot = 100 * (peak - 1)
  let step_mv = 1000 * size

  * ringing frequency and damping from the two peaks, one period apart
  let rings = (peak gt 1.005) * (trough lt 0.995) * (peak2 gt 1.005)
  if rings > 0
    let ring_ghz = 1e-9 / (t_peak2 - t_peak)
    let decrement = ln((peak - 1) / (peak2 - 1))
    let damping = decrement / sqrt(4 * pi^2 + decrement^2)
    let os_log = ln(peak - 1)
    let damping_os = -os_log / sqrt(pi^2 + os_log^2)
    echo "$loop $&step_mv $&overshoot $&ring_ghz $&damping $&damping_os"
  else
    if overshoot > 0.5
      let os_log = ln(peak - 1)
      let damping_os = -os_log / sqrt(pi^2 + os_log^2)
      echo "$loop $&step_mv $&overshoot none none $&damping_os"
    else
      echo "$loop $&step_mv $&overshoot none none none"
    end
  end
end
echo "loop_steps: done"
.endc
.end
