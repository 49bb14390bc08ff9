* V-I converter headroom
.include ../circuit/bias.spice
.include ../circuit/opamp.spice
.include ../circuit/vi_converter.spice
.include ../circuit/current_source.spice
.include replicas.spice

* supply, bias current and enable
vdd VDD 0 {vdd}
ib VDD IBIAS 10u
ven ENS 0 {vdd}
ren ENS EN 1k
xbias VDD 0 IBIAS EN NB PB NCAS PCAS bias

* input through the source impedance, as a fraction of VDD
.param vfrac=0.333333333
vin VINS 0 {vdd*vfrac}
rin VINS VIN 1k

* V-I loop
xamp VDD 0 VIN FB GATE NB PB NCAS IBIAS EN opamp
xvi VDD 0 GATE FB PASS EN vi_converter

* pass drain current, read on its way to REFP
vsense REFP PASS 0

* current source on REFP, its ramp held past a threshold through 1 kOhm
* The overshoot allows 50 ns of loop delay at the slow corner's 0.36 mV/ns full-scale slope.
.param over=20m
.param dnstate=0
.param vramp={2*vdd/3 + over}
vdn DNS 0 {vdd*dnstate}
rdn DNS DN 1k
vdnb DNBS 0 {vdd*(1 - dnstate)}
rdnb DNBS DNB 1k
vramp RAMPS 0 {vramp}
rramp RAMPS RAMP 1k
xsrc VDD 0 REFP NCAS PCAS EN DN DNB RAMP current_source

* replicas of the devices whose margins are read
xrpass REFP GATE FB 0 replica_nfet_lvt w=20 l=0.5
xrsource xsrc.source_mid REFP VDD VDD replica_pfet_lvt w=20 l=10
xrsourcecas xsrc.source_out PCAS xsrc.source_mid VDD replica_pfet_lvt w=20 l=1
xrsink xsrc.sink_mid xsrc.sink_gate 0 0 replica_nfet w=10 l=10
xrsinkcas xsrc.sink_out NCAS xsrc.sink_mid 0 replica_nfet w=10 l=1
xrtail xamp.TAIL PB VDD VDD replica_pfet_lvt w=2 l=2
xrinn xamp.FOLDA FB xamp.TAIL VDD replica_pfet_lvt w=32 l=4
xrinp xamp.FOLDB VIN xamp.TAIL VDD replica_pfet_lvt w=32 l=4

.save v(VIN) v(FB) v(REFP) v(GATE) v(RAMP) v(VDD) i(vsense)
.save v(xsrc.source_mid) v(xsrc.source_out) v(xsrc.sink_mid) v(xsrc.sink_out) v(xamp.TAIL) v(xamp.FOLDA) v(xamp.FOLDB)
.save @m.xrpass.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xrsource.xm.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xrsourcecas.xm.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xrsink.xm.msky130_fd_pr__nfet_01v8[vdsat] @m.xrsinkcas.xm.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xrtail.xm.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xrinn.xm.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xrinp.xm.msky130_fd_pr__pfet_01v8_lvt[vdsat]

.control
define margin(vds, vdsat) 1000*(abs(vds) - abs(vdsat))
define pair(folda, foldb, tail, vdsata, vdsatb) min(margin(folda - tail, vdsata), margin(foldb - tail, vdsatb))

* full scale, VIN = VDD/3
echo "headroom: operating point at VIN = VDD/3"
op
let pass_vds_margin_mv = margin(v(REFP) - v(FB), @m.xrpass.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let opamp_pair_margin_fs_mv = pair(v(xamp.FOLDA), v(xamp.FOLDB), v(xamp.TAIL), @m.xrinn.xm.msky130_fd_pr__pfet_01v8_lvt[vdsat], @m.xrinp.xm.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let opamp_tail_margin_fs_mv = margin(v(xamp.TAIL) - v(VDD), @m.xrtail.xm.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let i_fs_ua = 1e6*i(vsense)
let vin_error_fs_mv = 1000*(v(VIN) - v(FB))
print pass_vds_margin_mv opamp_pair_margin_fs_mv opamp_tail_margin_fs_mv i_fs_ua vin_error_fs_mv

* source at the ramp's top, charging
let source_unit_margin_mv = margin(v(VDD) - v(xsrc.source_mid), @m.xrsource.xm.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let source_cascode_margin_mv = margin(v(xsrc.source_mid) - v(xsrc.source_out), @m.xrsourcecas.xm.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let source_switch_drop_mv = 1000*abs(v(xsrc.source_out) - v(RAMP))
print source_unit_margin_mv source_cascode_margin_mv source_switch_drop_mv

* sink at the ramp's bottom, discharging
echo "headroom: sink at VLO less the overshoot"
alterparam dnstate=1
alterparam vramp={vdd/3 - over}
reset
op
let sink_unit_margin_mv = margin(v(xsrc.sink_mid), @m.xrsink.xm.msky130_fd_pr__nfet_01v8[vdsat])
let sink_cascode_margin_mv = margin(v(xsrc.sink_out) - v(xsrc.sink_mid), @m.xrsinkcas.xm.msky130_fd_pr__nfet_01v8[vdsat])
let sink_switch_drop_mv = 1000*abs(v(RAMP) - v(xsrc.sink_out))
print sink_unit_margin_mv sink_cascode_margin_mv sink_switch_drop_mv

* minimum input, VIN = VDD/150
echo "headroom: operating point at VIN = VDD/150"
alterparam vfrac=0.006666667
alterparam dnstate=0
alterparam vramp={2*vdd/3 + over}
reset
op
let opamp_pair_margin_min_mv = pair(v(xamp.FOLDA), v(xamp.FOLDB), v(xamp.TAIL), @m.xrinn.xm.msky130_fd_pr__pfet_01v8_lvt[vdsat], @m.xrinp.xm.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let opamp_tail_margin_min_mv = margin(v(xamp.TAIL) - v(VDD), @m.xrtail.xm.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let i_min_na = 1e9*i(vsense)
let vin_error_signed_mv = 1000*(v(VIN) - v(FB))
let vin_error_mv = abs(vin_error_signed_mv)
print opamp_pair_margin_min_mv opamp_tail_margin_min_mv i_min_na vin_error_mv vin_error_signed_mv
.endc
.end
