Comparator pair and tail headroom at the thresholds
.include ../circuit/bias.spice
.include ../circuit/divider.spice
.include ../circuit/comparator_hi.spice
.include ../circuit/comparator_lo.spice
.include replicas.spice

vdd VDD 0 {vdd}
ib VDD IBIAS 10u
ven ENS 0 {vdd}
ren ENS EN 1k
xbias VDD 0 IBIAS EN NB PB NCAS PCAS bias

* comparators balanced at their thresholds, INP on the divider tap through 1 kOhm
xdiv VDD 0 EN VHI VLO divider
rinphi VHI INPHI 1k
rinplo VLO INPLO 1k
xcmphi VDD 0 INPHI VHI NB EN RESET comparator_hi
xcmplo VDD 0 INPLO VLO PB EN SET comparator_lo

* replicas of the pairs and tails
xrhip xcmphi.X INPHI xcmphi.TAIL 0 replica_nfet w=16 l=1
xrhin xcmphi.D VHI xcmphi.TAIL 0 replica_nfet w=16 l=1
xrhitail xcmphi.TAIL NB 0 0 replica_nfet w=2 l=2
xrlop xcmplo.X INPLO xcmplo.TAIL xcmplo.TAIL replica_pfet_lvt w=60 l=1.2
xrlon xcmplo.D VLO xcmplo.TAIL xcmplo.TAIL replica_pfet_lvt w=60 l=1.2
xrlotail xcmplo.TAIL PB VDD VDD replica_pfet_lvt w=4 l=2

.save v(VDD) v(xcmphi.X) v(xcmphi.D) v(xcmphi.TAIL) v(xcmplo.X) v(xcmplo.D) v(xcmplo.TAIL)
.save @m.xrhip.xm.msky130_fd_pr__nfet_01v8[vdsat] @m.xrhin.xm.msky130_fd_pr__nfet_01v8[vdsat] @m.xrhitail.xm.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xrlop.xm.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xrlon.xm.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xrlotail.xm.msky130_fd_pr__pfet_01v8_lvt[vdsat]

.control
define margin(vds, vdsat) 1000*(abs(vds) - abs(vdsat))
op
let cmphi_pair_margin_mv = min(margin(v(xcmphi.X) - v(xcmphi.TAIL), @m.xrhip.xm.msky130_fd_pr__nfet_01v8[vdsat]), margin(v(xcmphi.D) - v(xcmphi.TAIL), @m.xrhin.xm.msky130_fd_pr__nfet_01v8[vdsat]))
let cmphi_tail_margin_mv = margin(v(xcmphi.TAIL), @m.xrhitail.xm.msky130_fd_pr__nfet_01v8[vdsat])
let cmplo_pair_margin_mv = min(margin(v(xcmplo.X) - v(xcmplo.TAIL), @m.xrlop.xm.msky130_fd_pr__pfet_01v8_lvt[vdsat]), margin(v(xcmplo.D) - v(xcmplo.TAIL), @m.xrlon.xm.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let cmplo_tail_margin_mv = margin(v(VDD) - v(xcmplo.TAIL), @m.xrlotail.xm.msky130_fd_pr__pfet_01v8_lvt[vdsat])
print cmphi_pair_margin_mv cmphi_tail_margin_mv cmplo_pair_margin_mv cmplo_tail_margin_mv
.endc
.end
