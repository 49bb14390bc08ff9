* V-I loop offset of the opamp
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

* V-I loop closed by the opamp under test
xdut VDD 0 VIN FB GATE NB PB NCAS IBIAS EN opamp
xvi VDD 0 GATE FB REFP EN vi_converter

* current source on REFP, charging a ramp held at VDD/2 through 1 kOhm
vdn DNS 0 0
rdn DNS DN 1k
vdnb DNBS 0 {vdd}
rdnb DNBS DNB 1k
vramp RAMPS 0 {vdd/2}
rramp RAMPS RAMP 1k
xsrc VDD 0 REFP NCAS PCAS EN DN DNB RAMP current_source

.save VIN FB GATE

.control
* full scale, VIN = VDD/3
echo "opamp: loop at VIN = VDD/3"
op
let offset_fs_mv = 1000*abs(v(VIN) - v(FB))
print offset_fs_mv
set full_scale_plot = "$curplot"

* minimum input, VIN = VDD/150
echo "opamp: loop at VIN = VDD/150"
alterparam vfrac=0.006666667
reset
op
let offset_min_mv = 1000*abs(v(VIN) - v(FB))
print offset_min_mv

* worst of the two
let loop_offset_mv = max(offset_min_mv, {$full_scale_plot}.offset_fs_mv)
print loop_offset_mv
.endc
.end
