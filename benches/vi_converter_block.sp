V-I converter conductance at both ends of the input range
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
.param vfrac=0.006666667
vin VINS 0 {vdd*vfrac}
rin VINS VIN 1k

* V-I loop, the pass drain current read by a sense source
xamp VDD 0 VIN FB GATE NB PB NCAS IBIAS EN opamp
xdut VDD 0 GATE FB REFP EN vi_converter
vsense REFP REFS 0

* current source on REFP, its ramp held mid-window through 1 kOhm
vdn DNS 0 0
rdn DNS DN 1k
vdnb DNBS 0 {vdd}
rdnb DNBS DNB 1k
vramp RAMPS 0 {vdd/2}
rramp RAMPS RAMP 1k
xsrc VDD 0 REFS NCAS PCAS EN DN DNB RAMP current_source

.save i(vsense) v(VINS)

.control
* minimum input, VIN = VDD/150
op
let g_min = abs(i(vsense)/v(vins))
set g_min = "$&g_min"

* full scale, VIN = VDD/3
alterparam vfrac=0.333333333
reset
op
let g_fs = abs(i(vsense)/v(vins))
let g_fs_ua_per_v = 1e6*g_fs

let g_min = $g_min
let g_min_ua_per_v = 1e6*g_min
let vi_converter_gain_error_pct = 100*abs(g_min/g_fs - 1)
print g_min_ua_per_v g_fs_ua_per_v vi_converter_gain_error_pct
.endc
.end
