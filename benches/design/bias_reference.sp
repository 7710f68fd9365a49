* rx_bias reference branch

.control
set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck

* all four corners unless -D corner=NAME is given
if $?corner
  set corners = ( $corner )
else
  set corners = ( tt ss_cold ss_hot ff_cold )
end

foreach corner $corners
  set supply = 1.62
  strcmp differs $corner tt
  if $differs = 0
    set supply = 1.8
  end
  strcmp differs $corner ff_cold
  if $differs = 0
    set supply = 1.98
  end

  circbyline * bias reference at $corner
  circbyline .param vdd=$supply
  circbyline .lib benches/design/kit_corners.lib $corner
  circbyline .include benches/design/bias_filter.cir
  circbyline .end
  op

  * reference branch with EN high
  let headroom = ($supply - v(ibias)) * 1e3
  echo "$corner reference ibias_v = $&v(ibias) headroom_mv = $&headroom nin_v = $&v(xfe.xbias.nin) nx_v = $&v(xfe.xbias.nx) nr_v = $&v(xfe.xbias.nr) na_v = $&v(xfe.xbias.na)"
  let mr1_vdsat = @m.xfe.xbias.xmr1.msky130_fd_pr__nfet_01v8[vdsat]
  echo "$corner reference mr1_vdsat_v = $&mr1_vdsat"

  * outputs, supply current and tails
  let idd = -i(vsup) * 1e6
  let mirror_ua = @m.xfe.xbias.xma2.msky130_fd_pr__nfet_01v8[id] * 1e6
  let replica_ua = @m.xfe.xbias.xmc2.msky130_fd_pr__nfet_01v8[id] * 1e6
  let ntail_ua = @m.xfe.xpre.xmtn.msky130_fd_pr__nfet_01v8[id] * 1e6
  let ptail_ua = @m.xfe.xpre.xmtp.msky130_fd_pr__pfet_01v8_lvt[id] * 1e6
  let fold_ua = @m.xfe.xpre.xmps1.msky130_fd_pr__pfet_01v8_lvt[id] * 1e6
  echo "$corner outputs vbn_v = $&v(vbn) vbp_v = $&v(vbp) vcn_v = $&v(vcn) vcp_v = $&v(vcp) idd_ua = $&idd"
  echo "$corner currents ma2_ua = $&mirror_ua mc2_ua = $&replica_ua ntail_ua = $&ntail_ua ptail_ua = $&ptail_ua fold_source_ua = $&fold_ua"
  remcirc
end
echo "bias_reference: done"
.endc
.end
