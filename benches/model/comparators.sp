Comparator offset and delay at one ramp slope
.include ../../circuit/bias.spice
.include ../../circuit/comparator_hi.spice
.include ../../circuit/comparator_lo.spice
.include ../../circuit/divider.spice
.include ../../circuit/latch.spice
.include comparator_slope.spice

vdd VDD 0 {vdd}
ibias VDD IBIAS 10u
ven ENS 0 {vdd}
ren ENS EN 1k
xbias VDD 0 IBIAS EN NB PB NCAS PCAS bias
xdiv VDD 0 EN VHI VLO divider

* ramp each input through its threshold at its slope, after a 200 ns rest
* The lead of 3 us at the slope (20 to 200 mV) settles the swing clamps as a real ramp does.
.param hi_lead={min(max(slope_hi*3u, 20m), 200m)} hi_over={min(max(slope_hi*1u, 10m), 90m)}
.param lo_lead={min(max(slope_lo*3u, 20m), 200m)} lo_over={min(max(slope_lo*1u, 10m), 90m)}
.param hi_end={200n + (hi_lead + hi_over)/slope_hi} lo_end={200n + (lo_lead + lo_over)/slope_lo}
.param stop_time={max(hi_end, lo_end) + 100n} step_time={min(0.5n, stop_time/20000)}
vinphi INPHIS 0 dc {2*vdd/3} pwl(0 {2*vdd/3 - hi_lead} 200n {2*vdd/3 - hi_lead} {hi_end} {2*vdd/3 + hi_over})
rinphi INPHIS INPHI 1k
xcmphi VDD 0 INPHI VHI NB EN RESET comparator_hi
vinplo INPLOS 0 dc {vdd/3} pwl(0 {vdd/3 + lo_lead} 200n {vdd/3 + lo_lead} {lo_end} {vdd/3 - lo_over})
rinplo INPLOS INPLO 1k
xcmplo VDD 0 INPLO VLO PB EN SET comparator_lo

* both outputs into the latch, their load in the converter
xlatch VDD 0 SET RESET EN DN DNB OUT latch

.save VDD VHI VLO INPHI INPLO RESET SET
.tran {step_time} {stop_time} 0 {step_time}

.control
op
let halfv = v(VDD)/2
set half = "$&halfv"
set vhi = "$&v(VHI)"
set vlo = "$&v(VLO)"

* find each trip point by a coarse DC sweep, then a fine one around it
let start = $vhi - 0.02
let stop = $vhi + 0.02
dc vinphi $&start $&stop 1m
meas dc coarse_hi when v(RESET)=$half rise=1
let start = coarse_hi - 1.2m
let stop = coarse_hi + 1.2m
dc vinphi $&start $&stop 20u
meas dc trip_hi when v(RESET)=$half rise=1
let offset_hi_mv = 1e3*(trip_hi - $vhi)
echo "offset_hi_mv = $&offset_hi_mv"
set trip_hi = "$&trip_hi"
let start = $vlo - 0.02
let stop = $vlo + 0.02
dc vinplo $&start $&stop 1m
meas dc coarse_lo when v(SET)=$half fall=1
let start = coarse_lo - 1.2m
let stop = coarse_lo + 1.2m
dc vinplo $&start $&stop 20u
meas dc trip_lo when v(SET)=$half fall=1
let offset_lo_mv = 1e3*($vlo - trip_lo)
echo "offset_lo_mv = $&offset_lo_mv"
set trip_lo = "$&trip_lo"

* time each output from its trip point
run
meas tran cross_hi when v(INPHI)=$trip_hi rise=1
meas tran out_hi when v(RESET)=$half rise=1
meas tran cross_lo when v(INPLO)=$trip_lo fall=1
meas tran out_lo when v(SET)=$half rise=1
let td_hi_ns = (out_hi - cross_hi)*1e9
let td_lo_ns = (out_lo - cross_lo)*1e9
echo "td_hi_ns = $&td_hi_ns"
echo "td_lo_ns = $&td_lo_ns"
.endc
.end
