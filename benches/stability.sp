* V-I loop stability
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

* V-I loop, probed between FB and the op-amp's inverting input
* The probe carries no DC, so the operating point is the closed-loop one. Two AC runs,
* one driving vprobe and one driving iprobe, give the return ratio with both sides loaded.
xamp VDD 0 VIN SENSE GATE NB PB NCAS IBIAS EN opamp
vprobe SENSE FB dc 0 ac 1
iprobe 0 SENSE dc 0 ac 0
xvi VDD 0 GATE FB REFP EN vi_converter

* current source on REFP, charging a ramp held at VDD/2 through 1 kOhm
vdn DNS 0 0
rdn DNS DN 1k
vdnb DNBS 0 {vdd}
rdnb DNBS DNB 1k
vramp RAMPS 0 {vdd/2}
rramp RAMPS RAMP 1k
xsrc VDD 0 REFP NCAS PCAS EN DN DNB RAMP current_source

.save v(SENSE) v(FB) i(vprobe)

.control
* full scale, VIN = VDD/3: voltage injection, then current injection
echo "stability: loop gain at VIN = VDD/3"
alter vprobe ac = 1
alter iprobe ac = 0
ac dec 40 10 100meg
let tv = -v(FB)/v(SENSE)
set voltage_plot = "$curplot"
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 10 100meg
let ti = i(vprobe)/(1 - i(vprobe))
let loop = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf_fs_hz when loop_db=0 fall=1
meas ac phase_fs_deg find loop_deg when loop_db=0 fall=1
let phase_margin_fs_deg = 180 + phase_fs_deg
let ugf_fs_khz = ugf_fs_hz/1000
print phase_margin_fs_deg ugf_fs_khz
set full_scale_plot = "$curplot"

* minimum input, VIN = VDD/150
echo "stability: loop gain at VIN = VDD/150"
alterparam vfrac=0.006666667
reset
alter vprobe ac = 1
alter iprobe ac = 0
ac dec 40 10 100meg
let tv = -v(FB)/v(SENSE)
set voltage_plot = "$curplot"
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 10 100meg
let ti = i(vprobe)/(1 - i(vprobe))
let loop = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf_min_hz when loop_db=0 fall=1
meas ac phase_min_deg find loop_deg when loop_db=0 fall=1
let phase_margin_min_deg = 180 + phase_min_deg
let ugf_min_khz = ugf_min_hz/1000
print phase_margin_min_deg ugf_min_khz

* worst of the two
let phase_margin_deg = min({$full_scale_plot}.phase_margin_fs_deg, phase_margin_min_deg)
print phase_margin_deg
.endc
.end
