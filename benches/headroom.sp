* V-I converter headroom
.include ../circuit/bias.spice
.include ../circuit/opamp.spice
.include ../circuit/vi_converter.spice
.include ../circuit/current_source.spice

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
xvi VDD 0 GATE FB REFP EN vi_converter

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

.save v(VIN) v(FB)
.save @m.xvi.xpass.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xvi.xpass.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xvi.xpass.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xsrc.xsource.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xsrc.xsource.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xsrc.xsource_cascode.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xsrc.xsource_cascode.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xsrc.xsource_to_ramp.msky130_fd_pr__pfet_01v8_lvt[vds]
.save @m.xsrc.xsink.msky130_fd_pr__nfet_01v8[vds] @m.xsrc.xsink.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xsrc.xsink_cascode.msky130_fd_pr__nfet_01v8[vds] @m.xsrc.xsink_cascode.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xsrc.xsink_to_ramp.msky130_fd_pr__nfet_01v8[vds]
.save @m.xamp.xtail.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xamp.xtail.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xamp.xinn.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xamp.xinn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xamp.xinp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xamp.xinp.msky130_fd_pr__pfet_01v8_lvt[vdsat]

.control
define margin(vds, vdsat) 1000*(abs(vds) - abs(vdsat))

* full scale, VIN = VDD/3
echo "headroom: operating point at VIN = VDD/3"
op
let pass_vds_margin_mv = 1000*(@m.xvi.xpass.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xvi.xpass.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let opamp_pair_margin_fs_mv = min(margin(@m.xamp.xinn.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xamp.xinn.msky130_fd_pr__pfet_01v8_lvt[vdsat]), margin(@m.xamp.xinp.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xamp.xinp.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let opamp_tail_margin_fs_mv = margin(@m.xamp.xtail.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xamp.xtail.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let i_fs_ua = 1e6*@m.xvi.xpass.msky130_fd_pr__nfet_01v8_lvt[id]
let vin_error_fs_mv = 1000*(v(VIN) - v(FB))
print pass_vds_margin_mv opamp_pair_margin_fs_mv opamp_tail_margin_fs_mv i_fs_ua vin_error_fs_mv

* source at the ramp's top, charging
let source_unit_margin_mv = margin(@m.xsrc.xsource.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xsrc.xsource.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let source_cascode_margin_mv = margin(@m.xsrc.xsource_cascode.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xsrc.xsource_cascode.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let source_switch_drop_mv = 1000*abs(@m.xsrc.xsource_to_ramp.msky130_fd_pr__pfet_01v8_lvt[vds])
print source_unit_margin_mv source_cascode_margin_mv source_switch_drop_mv

* sink at the ramp's bottom, discharging
echo "headroom: sink at VLO less the overshoot"
alterparam dnstate=1
alterparam vramp={vdd/3 - over}
reset
op
let sink_unit_margin_mv = margin(@m.xsrc.xsink.msky130_fd_pr__nfet_01v8[vds], @m.xsrc.xsink.msky130_fd_pr__nfet_01v8[vdsat])
let sink_cascode_margin_mv = margin(@m.xsrc.xsink_cascode.msky130_fd_pr__nfet_01v8[vds], @m.xsrc.xsink_cascode.msky130_fd_pr__nfet_01v8[vdsat])
let sink_switch_drop_mv = 1000*abs(@m.xsrc.xsink_to_ramp.msky130_fd_pr__nfet_01v8[vds])
print sink_unit_margin_mv sink_cascode_margin_mv sink_switch_drop_mv

* minimum input, VIN = VDD/150
echo "headroom: operating point at VIN = VDD/150"
alterparam vfrac=0.006666667
alterparam dnstate=0
alterparam vramp={2*vdd/3 + over}
reset
op
let opamp_pair_margin_min_mv = min(margin(@m.xamp.xinn.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xamp.xinn.msky130_fd_pr__pfet_01v8_lvt[vdsat]), margin(@m.xamp.xinp.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xamp.xinp.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let opamp_tail_margin_min_mv = margin(@m.xamp.xtail.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xamp.xtail.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let i_min_na = 1e9*@m.xvi.xpass.msky130_fd_pr__nfet_01v8_lvt[id]
let vin_error_signed_mv = 1000*(v(VIN) - v(FB))
let vin_error_mv = abs(vin_error_signed_mv)
print opamp_pair_margin_min_mv opamp_tail_margin_min_mv i_min_na vin_error_mv vin_error_signed_mv
.endc
.end
