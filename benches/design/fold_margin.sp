* Saturation margin of the fold sinks, cascodes and sources

.control
set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck

* pick the corner, ss_hot unless -D corner=NAME is given, at the ripple trough
if $?corner = 0
  set corner = ss_hot
end
set supply = 1.57
strcmp differs $corner tt
if $differs = 0
  set supply = 1.8
end
strcmp differs $corner ff_cold
if $differs = 0
  set supply = 1.98
end
echo "fold_margin: corner $corner, vdd $supply V"

circbyline * fold margin at $corner
circbyline .param vdd=$supply
circbyline .lib benches/design/kit_corners.lib $corner
circbyline .include benches/design/fold_margin.cir
circbyline .end

* Vds above Vdsat of one device of each pair, in mV; ngspice gives both as
* magnitudes for the p devices too
echo "vcm_v sink_mv cascode_n_mv cascode_p_mv source_mv sink_ua cms_v"
foreach vcm 0.25 0.85 1.45
  alter VCM dc = $vcm
  op
  let sink = (@m.xpre.xmns1.msky130_fd_pr__nfet_01v8[vds] - @m.xpre.xmns1.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
  let casn = (@m.xpre.xmnc1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xpre.xmnc1.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * 1e3
  let casp = (@m.xpre.xmpc1.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xpre.xmpc1.msky130_fd_pr__pfet_01v8_lvt[vdsat]) * 1e3
  let src = (@m.xpre.xmps1.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xpre.xmps1.msky130_fd_pr__pfet_01v8_lvt[vdsat]) * 1e3
  let isink = @m.xpre.xmns1.msky130_fd_pr__nfet_01v8[id] * 1e6
  let cms = v(xpre.cms)
  echo "$vcm $&sink $&casn $&casp $&src $&isink $&cms"
end
echo "fold_margin: done"
.endc
.end
