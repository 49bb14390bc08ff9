Comparator pair and tail headroom at the thresholds
.include ../circuit/bias.spice
.include ../circuit/divider.spice
.include ../circuit/comparator_hi.spice
.include ../circuit/comparator_lo.spice

* The margins read device operating points, which only the schematics keep under their
* own names, so this bench runs with --schematic.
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

.save @m.xcmphi.xinp.msky130_fd_pr__nfet_01v8[vds] @m.xcmphi.xinp.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xcmphi.xinn.msky130_fd_pr__nfet_01v8[vds] @m.xcmphi.xinn.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xcmphi.xtail1.msky130_fd_pr__nfet_01v8[vds] @m.xcmphi.xtail1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xcmplo.xinp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcmplo.xinp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xcmplo.xinn.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcmplo.xinn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xcmplo.xtail1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcmplo.xtail1.msky130_fd_pr__pfet_01v8_lvt[vdsat]

.control
define margin(vds, vdsat) 1000*(abs(vds) - abs(vdsat))
op
let cmphi_pair_margin_mv = min(margin(@m.xcmphi.xinp.msky130_fd_pr__nfet_01v8[vds], @m.xcmphi.xinp.msky130_fd_pr__nfet_01v8[vdsat]), margin(@m.xcmphi.xinn.msky130_fd_pr__nfet_01v8[vds], @m.xcmphi.xinn.msky130_fd_pr__nfet_01v8[vdsat]))
let cmphi_tail_margin_mv = margin(@m.xcmphi.xtail1.msky130_fd_pr__nfet_01v8[vds], @m.xcmphi.xtail1.msky130_fd_pr__nfet_01v8[vdsat])
let cmplo_pair_margin_mv = min(margin(@m.xcmplo.xinp.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xcmplo.xinp.msky130_fd_pr__pfet_01v8_lvt[vdsat]), margin(@m.xcmplo.xinn.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xcmplo.xinn.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let cmplo_tail_margin_mv = margin(@m.xcmplo.xtail1.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xcmplo.xtail1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
print cmphi_pair_margin_mv cmphi_tail_margin_mv cmplo_pair_margin_mv cmplo_tail_margin_mv
.endc
.end
