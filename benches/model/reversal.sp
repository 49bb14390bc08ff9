Ramp reversal delay from the latch inputs
.include ../../circuit/bias.spice
.include ../../circuit/opamp.spice
.include ../../circuit/vi_converter.spice
.include ../../circuit/current_source.spice
.include ../../circuit/comparator_hi.spice
.include ../../circuit/comparator_lo.spice
.include ../../circuit/divider.spice
.include ../../circuit/latch.spice
.include ../../circuit/timing_cap.spice
.include ramp_wiring.spice
.include reversal_timing.spice

vdd VDD 0 {vdd}
ibias VDD IBIAS 10u
ven ENS 0 {vdd}
ren ENS EN 1k
xbias VDD 0 IBIAS EN NB PB NCAS PCAS bias
xdiv VDD 0 EN VHI VLO divider

* current path at the input ratio
vvin VINS 0 {ratio*vdd}
rvin VINS VIN 1k
xopamp VDD 0 VIN FB GATE NB PB NCAS IBIAS EN opamp
xvi VDD 0 GATE FB REFP EN vi_converter

* ramp with its converter loads, starting at start_level
xsrc VDD 0 REFP NCAS PCAS EN DN DNB RAMP current_source
xcap RAMP 0 timing_cap
xwire RAMP 0 ramp_wiring
xcmphi VDD 0 RAMP VHI NB EN RESETLOAD comparator_hi
xcmplo VDD 0 RAMP VLO PB EN SETLOAD comparator_lo
.ic v(RAMP)={start_level}

* latch inputs from kit inverters, 50 ns pulses as the comparators give
* SET is held from the start so the ramp charges from t = 0. RESET and SET then come one
* comparator delay after the ramp's crossings, so both comparators trip as they do in the loop.
vsetsrc SETS 0 pwl(0 0 {release} 0 {release + 2n} {vdd}
+ {turn_bottom} {vdd} {turn_bottom + 2n} 0 {turn_bottom + 50n} 0 {turn_bottom + 52n} {vdd})
vresetsrc RESETS 0 pwl(0 {vdd} {turn_top} {vdd} {turn_top + 2n} 0 {turn_top + 50n} 0 {turn_top + 52n} {vdd})
xsetdrive SETS 0 0 VDD VDD SET sky130_fd_sc_hd__inv_1
xresetdrive RESETS 0 0 VDD VDD RESET sky130_fd_sc_hd__inv_1
xlatch VDD 0 SET RESET EN DN DNB OUT latch

.param stop_time={turn_bottom + 0.7*half_time}
.save v(RAMP) v(SET) v(RESET) v(FB)
.tran {half_time/4000} {stop_time} 0 {half_time/1000}

.control
set wr_singlescale
set wr_vecnames
run
wrdata reversal v(RAMP) v(SET) v(RESET) v(FB)
.endc
.end
