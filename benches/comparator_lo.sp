* Lower comparator delay at full-scale slope
.include ../circuit/bias.spice
.include ../circuit/comparator_lo.spice

* set the ramp slope in V/s, and its start and overshoot past the threshold in V
.param slope=0.3e6
.param lead={vdd/3}
.param over=90m
.param ramp={(lead+over)/slope}

vdd VDD 0 {vdd}
ib VDD IBIAS 10u
ren VDD EN 1k
xbias VDD 0 IBIAS EN NB PB NCAS PCAS bias

* hold the threshold behind the divider's 40 kOhm Thevenin resistance
vref ref 0 {vdd/3}
rth ref INN 40k

* ramp down from the upper threshold through 1 kOhm
* The DC value of 0 starts the input on the threshold, so the ramp steps to its
* start and settles for 200 ns first.
vramp ramp ref dc 0 pwl(0 0 1n {lead} 200n {lead} {200n+ramp} {-over})
rsrc ramp INP 1k

xdut VDD 0 INP INN PB EN OUT comparator_lo

* load the output with the latch's NOR input
xloadp OUTB OUT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xloadn OUTB OUT 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

.save VDD INP INN OUT

.control
* run the ramp through the threshold
tran 0.5n 2.8u 0 1n
meas tran tcross when v(inp)=v(inn) td=100n cross=1
meas tran tout when v(out)=0.5*v(vdd) td=100n rise=1
let td_ns = (tout - tcross)*1e9
print td_ns
echo full-scale slope done
.endc
.end
