Ramp capacitance and divider taps
.include ../../circuit/bias.spice
.include ../../circuit/opamp.spice
.include ../../circuit/vi_converter.spice
.include ../../circuit/current_source.spice
.include ../../circuit/comparator_hi.spice
.include ../../circuit/comparator_lo.spice
.include ../../circuit/divider.spice
.include ../../circuit/timing_cap.spice
.include ramp_wiring.spice

vdd VDD 0 {vdd}
ibias VDD IBIAS 10u
ven ENS 0 {vdd}
ren ENS EN 1k
xbias VDD 0 IBIAS EN NB PB NCAS PCAS bias
xdiv VDD 0 EN VHI VLO divider

* current path at full scale
vvin VINS 0 {vdd/3}
rvin VINS VIN 1k
xopamp VDD 0 VIN FB GATE NB PB NCAS IBIAS EN opamp
xvi VDD 0 GATE FB REFP EN vi_converter
vdn DNS 0 0
rdn DNS DN 1k
vdnb DNBS 0 {vdd}
rdnb DNBS DNB 1k

* everything on the ramp net, held at mid-ramp through a sense source
xsrc VDD 0 REFP NCAS PCAS EN DN DNB RAMP current_source
xcap RAMP 0 timing_cap
xcmphi VDD 0 RAMP VHI NB EN RESET comparator_hi
xcmplo VDD 0 RAMP VLO PB EN SET comparator_lo
xwire RAMP 0 ramp_wiring
vsense RAMP RAMPS 0
vhold RAMPS 0 {vdd/2} ac 0

* timing capacitor alone, for its own capacitance and series resistance
vcap CAPS 0 {vdd/2} ac 0
xcapalone CAPS 0 timing_cap

.control
op
print v(VHI)/v(VDD) v(VLO)/v(VDD)
let tap_high = v(VHI)/v(VDD)
let tap_low = v(VLO)/v(VDD)
echo "tap_high = $&tap_high"
echo "tap_low = $&tap_low"
set supply = "$&v(VDD)"

* ramp net capacitance at 100 kHz, charging then discharging
alter vhold ac = 1
ac lin 1 100k 100k
let ramp_charge_pf = 1e12*imag(-i(vsense))/(2*pi*100e3)
echo "ramp_charge_pf = $&ramp_charge_pf"
alter vdn dc = $supply
alter vdnb dc = 0
ac lin 1 100k 100k
let ramp_discharge_pf = 1e12*imag(-i(vsense))/(2*pi*100e3)
echo "ramp_discharge_pf = $&ramp_discharge_pf"
alter vhold ac = 0

* timing capacitor alone, its series resistance read at 1 MHz
alter vcap ac = 1
ac lin 1 100k 100k
let cap_pf = 1e12*imag(-i(vcap))/(2*pi*100e3)
echo "cap_pf = $&cap_pf"
ac lin 1 1meg 1meg
let cap_series_ohm = real(-1/i(vcap))
echo "cap_series_ohm = $&cap_series_ohm"
.endc
.end
