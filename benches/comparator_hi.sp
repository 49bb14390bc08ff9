* Upper comparator delay and offset
.include ../circuit/bias.spice
.include ../circuit/comparator_hi.spice

* full-scale slope in V/s, start distance and overshoot in V
.param slope=0.3e6
.param lead={vdd/3}
.param over=90m
.param ramp={(lead+over)/slope}

vdd VDD 0 {vdd}
ib VDD IBIAS 10u
ren VDD EN 1k
xbias VDD 0 IBIAS EN NB PB NCAS PCAS bias

* threshold through the divider's 40 kOhm Thevenin resistance
vref ref 0 {2*vdd/3}
rth ref INN 40k

* ramp relative to the threshold
* Its DC value of 0 sits the input on the threshold for the offset sweep and the
* initial point; the transient steps to the start and settles for 200 ns.
vramp ramp ref dc 0 pwl(0 0 1n {-lead} 200n {-lead} {200n+ramp} {over})
rsrc ramp INP 1k

xdut VDD 0 INP INN NB EN OUT comparator_hi

* NOR input of the SR latch
xloadp OUTB OUT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xloadn OUTB OUT 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

.save VDD INP INN ref OUT

.control
* sweep the offset, positive when INP must pass INN to trip
dc vramp -20m 20m 10u
meas dc vtrip find v(inp) when v(out)=0.5*v(vdd) cross=1
meas dc vthreshold find v(ref) at=0
let offset_mv = (vtrip - vthreshold)*1e3
print offset_mv
echo offset sweep done

* run the full-scale ramp from the lower threshold
tran 0.5n 2.6u 0 1n
meas tran tcross when v(inp)=v(inn) td=100n cross=1
meas tran tout when v(out)=0.5*v(vdd) td=100n rise=1
let td_ns = (tout - tcross)*1e9
print td_ns
echo full-scale ramp done
.endc
.end
