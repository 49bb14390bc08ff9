Converter period jitter with seeded threshold noise
.include ../circuit/bias.spice
.include ../circuit/opamp.spice
.include ../circuit/vi_converter.spice
.include ../circuit/divider.spice
.include ../circuit/comparator_hi.spice
.include ../circuit/comparator_lo.spice
.include ../circuit/current_source.spice
.include ../circuit/timing_cap.spice
.include ../circuit/latch.spice

* The converter is built here from its blocks, as in the top level, so that a seeded noise
* source can sit in series with each divider tap, behind the divider's own 40 kOhm.
* Devices are silent in transient, so the period jitter comes from these sources alone.
* Their 37 ns delay keeps their steps off the enable edge, which stalled the time step.
.param sigma=1m hold=100n
vdd VDD 0 {vdd}
vbench VBENCH 0 {vdd}
vvin VINSRC 0 {vdd/3}
rvin VINSRC VIN 1k
venb ENBSRC 0 pulse({vdd} 0 1u 2n 2n 1 2)
xeninv ENBSRC 0 0 VBENCH VBENCH EN sky130_fd_sc_hd__inv_1
ibias VDD IBIAS 10u

* converter with noisy thresholds
xbias VDD 0 IBIAS EN NB PB NCAS PCAS bias
xopamp VDD 0 VIN FB GATE NB PB NCAS IBIAS EN opamp
xvi VDD 0 GATE FB REFP EN vi_converter
xdiv VDD 0 EN VHI VLO divider
vnoisehi VHI VHINOISY trrandom(2 {hold} 37n {sigma} 0)
vnoiselo VLO VLONOISY trrandom(2 {hold} 37n {sigma} 0)
xcmphi VDD 0 RAMP VHINOISY NB EN RESET comparator_hi
xcmplo VDD 0 RAMP VLONOISY PB EN SET comparator_lo
xsrc VDD 0 REFP NCAS PCAS EN DN DNB RAMP current_source
xcap RAMP 0 timing_cap
cw_ramp RAMP 0 75f
xlatch VDD 0 SET RESET EN DN DNB OUT latch

* toggle load and its wire
xtoggle OUT D 0 0 VBENCH VBENCH Q sky130_fd_sc_hd__dfxtp_1
xtinv Q 0 0 VBENCH VBENCH D sky130_fd_sc_hd__inv_1
cwire OUT 0 20f

.save v(OUT) v(RAMP) v(VHI) v(VHINOISY) v(VLO) v(VLONOISY)
.tran 2n 520u 0 10n

.control
run
set wr_singlescale
set wr_vecnames
let noise_hi = v(VHI) - v(VHINOISY)
let noise_lo = v(VLO) - v(VLONOISY)
wrdata jitter_check.dat v(OUT) v(RAMP) v(VHI) v(VLO) noise_hi noise_lo
.endc
.end
