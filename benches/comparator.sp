* Comparator delay, offset and supply current
.include ../circuit/bias.spice
.include ../circuit/comparator_hi.spice
.include ../circuit/comparator_lo.spice

* ramp slope in V/s, start distance and overshoot past each threshold in V
.param slope=0.3e6
.param lead={vdd/3}
.param over=90m
.param ramp={(lead+over)/slope}

vdd VDD 0 {vdd}
ib VDD IBIAS 10u
ren VDD EN 1k
xbias VDD 0 IBIAS EN NB PB NCAS PCAS bias

* thresholds with the divider's 40 kOhm Thevenin resistance
vrefhi refhi 0 {2*vdd/3}
rthhi refhi INNHI 40k
vreflo reflo 0 {vdd/3}
rthlo reflo INNLO 40k

* ramps relative to each threshold, rising for hi and falling for lo
* The DC value of 0 puts each input on its threshold for the offset sweeps and
* for the transient's initial point, so the ramp steps to its start and settles
* for 200 ns first.
vramphi rhi refhi dc 0 pwl(0 0 1n {-lead} 200n {-lead} {200n+ramp} {over})
rsrchi rhi INPHI 1k
vramplo rlo reflo dc 0 pwl(0 0 1n {lead} 200n {lead} {200n+ramp} {-over})
rsrclo rlo INPLO 1k

* separate supplies to read each comparator's current
vmhi VDD VDDHI 0
vmlo VDD VDDLO 0
xhi VDDHI 0 INPHI INNHI NB EN RESET comparator_hi
xlo VDDLO 0 INPLO INNLO PB EN SET comparator_lo

* NOR-input-sized loads
xldhip RESETB RESET VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xldhin RESETB RESET 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xldlop SETB SET VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xldlon SETB SET 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

.save VDD INPHI refhi INPLO reflo RESET SET vmhi#branch vmlo#branch

.control
* sweep offsets, positive when the ramp must pass its threshold to trip
dc vramphi -5m 5m 5u
meas dc vtrip_hi find v(inphi) when v(reset)=0.5*v(vdd) cross=1
meas dc vref_hi find v(refhi) at=0
let offset_hi_mv = (vtrip_hi - vref_hi)*1e3
print offset_hi_mv
dc vramplo -5m 5m 5u
meas dc vtrip_lo find v(inplo) when v(set)=0.5*v(vdd) cross=1
meas dc vref_lo find v(reflo) at=0
let offset_lo_mv = (vref_lo - vtrip_lo)*1e3
print offset_lo_mv

* run the full-scale slope from the other threshold
tran 0.5n 2.8u 0 1n
meas tran tx_hi when v(inphi)=v(refhi) td=100n cross=1
meas tran to_hi when v(reset)=0.5*v(vdd) td=100n rise=1
meas tran tx_lo when v(inplo)=v(reflo) td=100n cross=1
meas tran to_lo when v(set)=0.5*v(vdd) td=100n rise=1
let td_hi_ns = (to_hi - tx_hi)*1e9
let td_lo_ns = (to_lo - tx_lo)*1e9
print td_hi_ns td_lo_ns
echo full-scale slope done

* read supply current waiting and tripped
meas tran iwait_hi avg vmhi#branch from=1.0u to=1.5u
meas tran iwait_lo avg vmlo#branch from=1.0u to=1.5u
let tend = 2.8e-6
let tstart = tend - 0.1e-6
meas tran itrip_hi avg vmhi#branch from=$&tstart to=$&tend
meas tran itrip_lo avg vmlo#branch from=$&tstart to=$&tend
let idd_wait_ua = (iwait_hi + iwait_lo)*1e6
let idd_ua = (itrip_hi + itrip_lo)*1e6
print idd_wait_ua idd_ua

* repeat at a fifth and a fiftieth of full-scale slope
alterparam slope=0.06e6
alterparam lead=60m
alterparam over=30m
reset
tran 0.5n 2u 0 1n
meas tran tx_hi when v(inphi)=v(refhi) td=100n cross=1
meas tran to_hi when v(reset)=0.5*v(vdd) td=100n rise=1
meas tran tx_lo when v(inplo)=v(reflo) td=100n cross=1
meas tran to_lo when v(set)=0.5*v(vdd) td=100n rise=1
let td_hi_0p06_ns = (to_hi - tx_hi)*1e9
let td_lo_0p06_ns = (to_lo - tx_lo)*1e9
print td_hi_0p06_ns td_lo_0p06_ns
echo fifth slope done

* Run 10 mV past the threshold, so that an offset of several sigma under mismatch still trips.
alterparam slope=0.006e6
alterparam lead=12m
alterparam over=10m
reset
tran 0.5n 4u 0 2n
meas tran tx_hi when v(inphi)=v(refhi) td=100n cross=1
meas tran to_hi when v(reset)=0.5*v(vdd) td=100n rise=1
meas tran tx_lo when v(inplo)=v(reflo) td=100n cross=1
meas tran to_lo when v(set)=0.5*v(vdd) td=100n rise=1
let td_hi_0p006_ns = (to_hi - tx_hi)*1e9
let td_lo_0p006_ns = (to_lo - tx_lo)*1e9
print td_hi_0p006_ns td_lo_0p006_ns
echo fiftieth slope done
.endc
.end
