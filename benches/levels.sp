* levels: headroom of every stack at the settled idle point
* each figure is the least |V_DS| - |V_DSsat| - 50 mV, in mV, of its devices after 25 us
* with no input; residual_ua is the second mirror's input bias at rest
.include cells/tobresonread.spice
Vdd vdd 0 {vdd}
.param ibias=10u
Iref vdd ibias {ibias}
Vy y 0 0.5
Vzr vdd zret 0
X1 vdd 0 ibias y x z zret tobresonread
Cpad x 0 1p
Cl z 0 2p
.save @m.x1.xbias.xmi1.msky130_fd_pr__nfet_01v8[vds]
.save @m.x1.xbias.xmi1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.x1.xbias.xmk1.msky130_fd_pr__nfet_01v8[vds]
.save @m.x1.xbias.xmk1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.x1.xbias.xmkc.msky130_fd_pr__nfet_01v8[vds]
.save @m.x1.xbias.xmkc.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.x1.xin.xm4.msky130_fd_pr__nfet_01v8[vds]
.save @m.x1.xin.xm4.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.x1.xea.xmt.msky130_fd_pr__pfet_01v8[vds]
.save @m.x1.xea.xmt.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.x1.xea.xm6.msky130_fd_pr__nfet_01v8[vds]
.save @m.x1.xea.xm6.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.x1.xea.xm8.msky130_fd_pr__pfet_01v8[vds]
.save @m.x1.xea.xm8.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.x1.xea.xm3.msky130_fd_pr__nfet_01v8[vds]
.save @m.x1.xea.xm3.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.x1.xea.xmfp.msky130_fd_pr__pfet_01v8[vds]
.save @m.x1.xea.xmfp.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.x1.xpm.xm5.msky130_fd_pr__pfet_01v8[vds]
.save @m.x1.xpm.xm5.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.x1.xpm.xm6.msky130_fd_pr__pfet_01v8[vds]
.save @m.x1.xpm.xm6.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.x1.xpm.xm7_1.msky130_fd_pr__pfet_01v8[vds]
.save @m.x1.xpm.xm7_1.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.x1.xpm.xm8_1.msky130_fd_pr__pfet_01v8[vds]
.save @m.x1.xpm.xm8_1.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.x1.xpm.xmfs.msky130_fd_pr__nfet_01v8[vds]
.save @m.x1.xpm.xmfs.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.x1.xnm.xm9.msky130_fd_pr__nfet_01v8[vds]
.save @m.x1.xnm.xm9.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.x1.xnm.xm10.msky130_fd_pr__nfet_01v8[vds]
.save @m.x1.xnm.xm10.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.x1.xnm.xm11_1.msky130_fd_pr__nfet_01v8[vds]
.save @m.x1.xnm.xm11_1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.x1.xnm.xm12_1.msky130_fd_pr__nfet_01v8[vds]
.save @m.x1.xnm.xm12_1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.x1.xnm.xmas.msky130_fd_pr__pfet_01v8[vds]
.save @m.x1.xnm.xmas.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.x1.xnm.xma.msky130_fd_pr__nfet_01v8[vds]
.save @m.x1.xnm.xma.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.x1.xnm.xm9.msky130_fd_pr__nfet_01v8[id]
.save @m.x1.xbias.xmrbp.msky130_fd_pr__pfet_01v8[vds]
.save @m.x1.xbias.xmrbp.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.x1.xpm.xmpcs.msky130_fd_pr__nfet_01v8[vds]
.save @m.x1.xpm.xmpcs.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.x1.xbias.xmkr.msky130_fd_pr__nfet_01v8[vds]
.save @m.x1.xbias.xmkr.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.x1.xbias.xmkt.msky130_fd_pr__pfet_01v8[vds]
.save @m.x1.xbias.xmkt.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.x1.xbias.xmkp.msky130_fd_pr__pfet_01v8[vds]
.save @m.x1.xbias.xmkp.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.x1.xbias.xmkx.msky130_fd_pr__pfet_01v8[vds]
.save @m.x1.xbias.xmkx.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.x1.xbias.xmkn.msky130_fd_pr__nfet_01v8[vds]
.save @m.x1.xbias.xmkn.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.x1.xbias.xmko.msky130_fd_pr__nfet_01v8[vds]
.save @m.x1.xbias.xmko.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.x1.xbias.xmb1.msky130_fd_pr__nfet_01v8[vds]
.save @m.x1.xbias.xmb1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.x1.xbias.xma1.msky130_fd_pr__nfet_01v8[vds]
.save @m.x1.xbias.xma1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.x1.xbias.xmnbp.msky130_fd_pr__pfet_01v8[vds]
.save @m.x1.xbias.xmnbp.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.x1.xbias.xmncp.msky130_fd_pr__pfet_01v8[vds]
.save @m.x1.xbias.xmncp.msky130_fd_pr__pfet_01v8[vdsat]
.control
set num_threads=1
tran 10n 25u
let i1_mv_0 = abs(@m.x1.xbias.xmi1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xbias.xmi1.msky130_fd_pr__nfet_01v8[vdsat])
let i1_mv = 1000*(i1_mv_0[length(i1_mv_0)-1]) - 50
echo "i1_mv = $&i1_mv"
let k_mv_0 = abs(@m.x1.xbias.xmk1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xbias.xmk1.msky130_fd_pr__nfet_01v8[vdsat])
let k_mv_1 = abs(@m.x1.xbias.xmkc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xbias.xmkc.msky130_fd_pr__nfet_01v8[vdsat])
let k_mv = 1000*(min(k_mv_0[length(k_mv_0)-1], k_mv_1[length(k_mv_1)-1])) - 50
echo "k_mv = $&k_mv"
let m4_mv_0 = abs(@m.x1.xin.xm4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xin.xm4.msky130_fd_pr__nfet_01v8[vdsat])
let m4_mv = 1000*(m4_mv_0[length(m4_mv_0)-1]) - 50
echo "m4_mv = $&m4_mv"
let ea_tail_mv_0 = abs(@m.x1.xea.xmt.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xea.xmt.msky130_fd_pr__pfet_01v8[vdsat])
let ea_tail_mv = 1000*(ea_tail_mv_0[length(ea_tail_mv_0)-1]) - 50
echo "ea_tail_mv = $&ea_tail_mv"
let ea_out_mv_0 = abs(@m.x1.xea.xm6.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xea.xm6.msky130_fd_pr__nfet_01v8[vdsat])
let ea_out_mv_1 = abs(@m.x1.xea.xm8.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xea.xm8.msky130_fd_pr__pfet_01v8[vdsat])
let ea_out_mv = 1000*(min(ea_out_mv_0[length(ea_out_mv_0)-1], ea_out_mv_1[length(ea_out_mv_1)-1])) - 50
echo "ea_out_mv = $&ea_out_mv"
let ea_sink_mv_0 = abs(@m.x1.xea.xm3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xea.xm3.msky130_fd_pr__nfet_01v8[vdsat])
let ea_sink_mv_1 = abs(@m.x1.xea.xmfp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xea.xmfp.msky130_fd_pr__pfet_01v8[vdsat])
let ea_sink_mv = 1000*(min(ea_sink_mv_0[length(ea_sink_mv_0)-1], ea_sink_mv_1[length(ea_sink_mv_1)-1])) - 50
echo "ea_sink_mv = $&ea_sink_mv"
let pmirror_mv_0 = abs(@m.x1.xpm.xm5.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xpm.xm5.msky130_fd_pr__pfet_01v8[vdsat])
let pmirror_mv_1 = abs(@m.x1.xpm.xm6.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xpm.xm6.msky130_fd_pr__pfet_01v8[vdsat])
let pmirror_mv_2 = abs(@m.x1.xpm.xm7_1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xpm.xm7_1.msky130_fd_pr__pfet_01v8[vdsat])
let pmirror_mv_3 = abs(@m.x1.xpm.xm8_1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xpm.xm8_1.msky130_fd_pr__pfet_01v8[vdsat])
let pmirror_mv = 1000*(min(min(min(pmirror_mv_0[length(pmirror_mv_0)-1], pmirror_mv_1[length(pmirror_mv_1)-1]), pmirror_mv_2[length(pmirror_mv_2)-1]), pmirror_mv_3[length(pmirror_mv_3)-1])) - 50
echo "pmirror_mv = $&pmirror_mv"
let pg_sink_mv_0 = abs(@m.x1.xpm.xmfs.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xpm.xmfs.msky130_fd_pr__nfet_01v8[vdsat])
let pg_sink_mv = 1000*(pg_sink_mv_0[length(pg_sink_mv_0)-1]) - 50
echo "pg_sink_mv = $&pg_sink_mv"
let nmirror_mv_0 = abs(@m.x1.xnm.xm9.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xnm.xm9.msky130_fd_pr__nfet_01v8[vdsat])
let nmirror_mv_1 = abs(@m.x1.xnm.xm10.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xnm.xm10.msky130_fd_pr__nfet_01v8[vdsat])
let nmirror_mv_2 = abs(@m.x1.xnm.xm11_1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xnm.xm11_1.msky130_fd_pr__nfet_01v8[vdsat])
let nmirror_mv_3 = abs(@m.x1.xnm.xm12_1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xnm.xm12_1.msky130_fd_pr__nfet_01v8[vdsat])
let nmirror_mv = 1000*(min(min(min(nmirror_mv_0[length(nmirror_mv_0)-1], nmirror_mv_1[length(nmirror_mv_1)-1]), nmirror_mv_2[length(nmirror_mv_2)-1]), nmirror_mv_3[length(nmirror_mv_3)-1])) - 50
echo "nmirror_mv = $&nmirror_mv"
let fvf_mv_0 = abs(@m.x1.xnm.xmas.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xnm.xmas.msky130_fd_pr__pfet_01v8[vdsat])
let fvf_mv_1 = abs(@m.x1.xnm.xma.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xnm.xma.msky130_fd_pr__nfet_01v8[vdsat])
let fvf_mv = 1000*(min(fvf_mv_0[length(fvf_mv_0)-1], fvf_mv_1[length(fvf_mv_1)-1])) - 50
echo "fvf_mv = $&fvf_mv"
let rb_source_mv_0 = abs(@m.x1.xbias.xmrbp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xbias.xmrbp.msky130_fd_pr__pfet_01v8[vdsat])
let rb_source_mv = 1000*(rb_source_mv_0[length(rb_source_mv_0)-1]) - 50
echo "rb_source_mv = $&rb_source_mv"
let pc_sink_mv_0 = abs(@m.x1.xpm.xmpcs.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xpm.xmpcs.msky130_fd_pr__nfet_01v8[vdsat])
let pc_sink_mv = 1000*(pc_sink_mv_0[length(pc_sink_mv_0)-1]) - 50
echo "pc_sink_mv = $&pc_sink_mv"
let kcas_replica_mv_0 = abs(@m.x1.xbias.xmkr.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xbias.xmkr.msky130_fd_pr__nfet_01v8[vdsat])
let kcas_replica_mv = 1000*(kcas_replica_mv_0[length(kcas_replica_mv_0)-1]) - 50
echo "kcas_replica_mv = $&kcas_replica_mv"
let kcas_amp_mv_0 = abs(@m.x1.xbias.xmkt.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xbias.xmkt.msky130_fd_pr__pfet_01v8[vdsat])
let kcas_amp_mv_1 = abs(@m.x1.xbias.xmkp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xbias.xmkp.msky130_fd_pr__pfet_01v8[vdsat])
let kcas_amp_mv_2 = abs(@m.x1.xbias.xmkx.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xbias.xmkx.msky130_fd_pr__pfet_01v8[vdsat])
let kcas_amp_mv_3 = abs(@m.x1.xbias.xmkn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xbias.xmkn.msky130_fd_pr__nfet_01v8[vdsat])
let kcas_amp_mv_4 = abs(@m.x1.xbias.xmko.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xbias.xmko.msky130_fd_pr__nfet_01v8[vdsat])
let kcas_amp_mv = 1000*(min(min(min(min(kcas_amp_mv_0[length(kcas_amp_mv_0)-1], kcas_amp_mv_1[length(kcas_amp_mv_1)-1]), kcas_amp_mv_2[length(kcas_amp_mv_2)-1]), kcas_amp_mv_3[length(kcas_amp_mv_3)-1]), kcas_amp_mv_4[length(kcas_amp_mv_4)-1])) - 50
echo "kcas_amp_mv = $&kcas_amp_mv"
let lines_mv_0 = abs(@m.x1.xbias.xmb1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xbias.xmb1.msky130_fd_pr__nfet_01v8[vdsat])
let lines_mv_1 = abs(@m.x1.xbias.xma1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xbias.xma1.msky130_fd_pr__nfet_01v8[vdsat])
let lines_mv_2 = abs(@m.x1.xbias.xmnbp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xbias.xmnbp.msky130_fd_pr__pfet_01v8[vdsat])
let lines_mv_3 = abs(@m.x1.xbias.xmncp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xbias.xmncp.msky130_fd_pr__pfet_01v8[vdsat])
let lines_mv = 1000*(min(min(min(lines_mv_0[length(lines_mv_0)-1], lines_mv_1[length(lines_mv_1)-1]), lines_mv_2[length(lines_mv_2)-1]), lines_mv_3[length(lines_mv_3)-1])) - 50
echo "lines_mv = $&lines_mv"
let resv = @m.x1.xnm.xm9.msky130_fd_pr__nfet_01v8[id]
let residual_ua = 1e6*resv[length(resv)-1]
echo "residual_ua = $&residual_ua"
.endc
.end
