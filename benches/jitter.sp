Converter period jitter estimate at full scale
.include ../circuit/bias.spice

* Period jitter is estimated from .noise, because ngspice devices are silent in transient.
* Each comparator sits at its trip point with the real divider on INN, and the current path
* runs at full scale with RAMP held at mid-ramp through a sense source, once charging and
* once discharging. A short transient at the full-scale slope gives each comparator's delay,
* which sets the window over which it integrates its input noise.
vdd VDD 0 {vdd}
ibias VDD IBIAS 10u
ven ENS 0 {vdd}
ren ENS EN 1k
xbias VDD 0 IBIAS EN NB PB NCAS PCAS bias
xdiv VDD 0 EN VHI VLO divider

* upper comparator at its trip point
* The ramp waveforms are set in the control block from the measured slope.
vinphi INPHIS 0 dc {2*vdd/3} pwl(0 {2*vdd/3} 1u {2*vdd/3})
rinphi INPHIS INPHI 1k
xcmphi VDD 0 INPHI VHI NB EN RESET comparator_hi
xlatchhi VDD 0 0 RESET EN DNHI DNBHI OUTHI latch

* lower comparator at its trip point
vinplo INPLOS 0 dc {vdd/3} pwl(0 {vdd/3} 1u {vdd/3})
rinplo INPLOS INPLO 1k
xcmplo VDD 0 INPLO VLO PB EN SET comparator_lo
xlatchlo VDD 0 SET 0 EN DNLO DNBLO OUTLO latch

* current path at full scale, RAMP held at mid-ramp
vvin VINS 0 {vdd/3}
rvin VINS VIN 1k
xopamp VDD 0 VIN FB GATE NB PB NCAS IBIAS EN opamp
xvi VDD 0 GATE FB REFP EN vi_converter
vdn DNS 0 0
rdn DNS DN 1k
vdnb DNBS 0 {vdd}
rdnb DNBS DNB 1k
xsrc VDD 0 REFP NCAS PCAS EN DN DNB RAMP current_source
xcap RAMP 0 timing_cap
xcmphiload VDD 0 RAMP VHI NB EN RESETLOAD comparator_hi
xcmploload VDD 0 RAMP VLO PB EN SETLOAD comparator_lo
vsense RAMP RAMPS 0
vhold RAMPS 0 {vdd/2} ac 0
* The sense CCVS is a bench instrument: it turns the ramp current into a voltage for .noise.
hsense ISENSE 0 vsense 1e6

.control
set wr_singlescale
set wr_vecnames
op
let halfv = v(VDD)/2
set half = "$&halfv"
set vhi = "$&v(VHI)"
set vlo = "$&v(VLO)"
set vdd_level = "$&v(VDD)"
let i_fs = i(vsense)*1e6
set i_fs_ua = "$&i_fs"
echo "i_fs_ua = $i_fs_ua"

* find each trip point by a coarse DC sweep, then a fine one around it
let start = $vhi - 0.02
let stop = $vhi + 0.02
dc vinphi $&start $&stop 1m
meas dc coarse_hi when v(RESET)=$half rise=1
let start = coarse_hi - 1.2m
let stop = coarse_hi + 1.2m
dc vinphi $&start $&stop 40u
meas dc trip_hi when v(RESET)=$half rise=1
set trip_hi = "$&trip_hi"
let start = $vlo - 0.02
let stop = $vlo + 0.02
dc vinplo $&start $&stop 1m
meas dc coarse_lo when v(SET)=$half fall=1
let start = coarse_lo - 1.2m
let stop = coarse_lo + 1.2m
dc vinplo $&start $&stop 40u
meas dc trip_lo when v(SET)=$half fall=1
set trip_lo = "$&trip_lo"
alter vinphi dc = $trip_hi
alter vinplo dc = $trip_lo

* write each comparator's input-referred noise density
alter vinphi ac = 1
noise v(xcmphi.X) vinphi dec 20 10 1e9
setplot previous
wrdata jitter_noise_hi inoise_spectrum
setplot next
alter vinphi ac = 0
alter vinplo ac = 1
noise v(xcmplo.X) vinplo dec 20 10 1e9
setplot previous
wrdata jitter_noise_lo inoise_spectrum
setplot next
alter vinplo ac = 0

* write the ramp current's noise density, charging and then discharging
alter vvin ac = 1
noise v(ISENSE) vvin dec 20 10 1e8
setplot previous
wrdata jitter_noise_charge onoise_spectrum
setplot next
alter vdn dc = $vdd_level
alter vdnb dc = 0
op
let i_discharge = -i(vsense)*1e6
echo "i_discharge_ua = $&i_discharge"
noise v(ISENSE) vvin dec 20 10 1e8
setplot previous
wrdata jitter_noise_discharge onoise_spectrum
setplot next
alter vvin ac = 0
alter vdn dc = 0
alter vdnb dc = $vdd_level
op

* measure the ramp capacitance at 1 MHz for the slope I/C
alter vhold ac = 1
ac lin 1 1e6 1e6
let capacitance_pf = 1e12*abs(i(vsense))/(2*3.14159265*1e6)
let slope_mv_per_ns = $i_fs_ua/capacitance_pf
let period_us = 2*($vhi - $vlo)/slope_mv_per_ns
echo "capacitance_pf = $&capacitance_pf"
echo "slope_mv_per_ns = $&slope_mv_per_ns"
echo "period_us = $&period_us"
alter vhold ac = 0

* ramp both comparators through their thresholds at the full-scale slope
let rise_time = (0.2 + 0.09)/(slope_mv_per_ns*1e6)
let hi_wave = vector(6)
let hi_wave[0] = 0
let hi_wave[1] = $vhi - 0.2
let hi_wave[2] = 200n
let hi_wave[3] = $vhi - 0.2
let hi_wave[4] = 200n + rise_time
let hi_wave[5] = $vhi + 0.09
alter @vinphi[pwl] = hi_wave
let lo_wave = vector(6)
let lo_wave[0] = 0
let lo_wave[1] = $vlo + 0.2
let lo_wave[2] = 200n
let lo_wave[3] = $vlo + 0.2
let lo_wave[4] = 200n + rise_time
let lo_wave[5] = $vlo - 0.09
alter @vinplo[pwl] = lo_wave
let stop_time = 200n + rise_time + 200n
tran 0.2n $&stop_time 0 0.5n
meas tran cross_hi when v(INPHI)=v(VHI) rise=1
meas tran out_hi when v(RESET)=$half rise=1
meas tran cross_lo when v(INPLO)=v(VLO) fall=1
meas tran out_lo when v(SET)=$half rise=1
let td_hi_ns = (out_hi - cross_hi)*1e9
let td_lo_ns = (out_lo - cross_lo)*1e9
echo "td_hi_ns = $&td_hi_ns"
echo "td_lo_ns = $&td_lo_ns"
.endc
.end
