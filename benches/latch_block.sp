Latch delay from SET and RESET to DN
.include ../circuit/bias.spice
.include ../circuit/current_source.spice
.include ../circuit/latch.spice

vdd VDD 0 {vdd}

* bias the current source with EN high through 1 kOhm
ib VDD IBIAS 10u
ren VDD EN 1k
xbias VDD 0 IBIAS EN NB PB NCAS PCAS bias
iin REFP 0 3u

* drive SET and RESET from comparator output inverters through 1 kOhm
* RESET sets DN high at 20 ns, SET takes it low at 60 ns and RESET high again at 100 ns.
vsetin SETIN 0 pwl(0 {vdd} 60n {vdd} 60.5n 0 80n 0 80.5n {vdd})
vresetin RESETIN 0 pwl(0 {vdd} 20n {vdd} 20.5n 0 40n 0 40.5n {vdd} 100n {vdd} 100.5n 0 120n 0 120.5n {vdd})
rsetin SETIN SETG 1k
rresetin RESETIN RESETG 1k
xsetp SET SETG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsetn SET SETG 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xresetp RESET RESETG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xresetn RESET RESETG 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

xdut VDD 0 SET RESET EN DN DNB OUT latch

* load DN and DNB with the current source's switch gates, the ramp held at mid-supply
vramp RAMP 0 {vdd/2}
xswitch VDD 0 REFP NCAS PCAS EN DN DNB RAMP current_source

* load OUT with the clock inverter of sky130_fd_sc_hd__dfxtp_1 and 20 fF of wire
xclkn CLKB OUT 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xclkp CLKB OUT VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 as=0.1856 ad=0.1856 ps=1.86 pd=1.86
cout OUT 0 20f
cclkb CLKB 0 2f

.save v(VDD) v(SET) v(RESET) v(DN) v(DNB) v(OUT)

.control
tran 0.01n 140n
let half = 0.5*v(VDD)[0]
meas tran td_set_s trig v(SET) val=$&half td=50n rise=1 targ v(DN) val=$&half td=50n fall=1
meas tran td_reset_s trig v(RESET) val=$&half td=90n rise=1 targ v(DN) val=$&half td=90n rise=1
let set_delay_ns = 1e9*td_set_s
let reset_delay_ns = 1e9*td_reset_s
let latch_delay_ns = max(set_delay_ns, reset_delay_ns)
print set_delay_ns reset_delay_ns latch_delay_ns
.endc
.end
