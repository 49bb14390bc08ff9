Timing capacitor seen through its compensation resistor
.include ../circuit/timing_cap.spice

* small AC source at 10 kHz through 1 kOhm, TOP held at mid-supply
vsrc SRC 0 dc {vdd/2} ac 1
rsrc SRC TOP 1k
xdut TOP 0 timing_cap

.save SRC TOP i(vsrc)

.control
ac lin 1 10k 10k

* impedance into the source, less the source resistance
let impedance = -v(src)/i(vsrc)
let omega = 2*pi*real(frequency)
let reactance = imag(impedance)
let c_farad = -1/(omega*reactance)
let r_ohm = real(impedance) - 1e3
let timing_cap_pf = c_farad*1e12
let r_kohm = r_ohm*1e-3
let rc_ns = r_ohm*c_farad*1e9
print timing_cap_pf r_kohm rc_ns
.endc
.end
