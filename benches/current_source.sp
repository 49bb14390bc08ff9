Ramp current source, steering and latch testbench
.include ../circuit/bias.spice
.include ../circuit/current_source.spice
.include ../circuit/latch.spice
.include ../circuit/timing_cap.spice

vdd VDD 0 {vdd}

* bias the blocks with EN high through 1 kOhm
ib VDD IBIAS 10u
ren VDD EN 1k
xbias VDD 0 IBIAS EN NB PB NCAS PCAS bias

* feed the full-scale signal current into REFP
* Both copies below hold a REFP reference unit, so the pin takes twice the signal current.
iin REFP 0 6u

* The ideal sink can leave the operating point at a false state with both
* reference units off, so the solution starts near their diode voltage.
.nodeset v(REFP)={vdd/2}

* hold the ramp of a static copy at a fraction of VDD, direction through 1 kOhm
eramp RAMPS 0 VDD 0 0.3333333
edn DNS0 0 VDD 0 0
ednb DNBS0 VDD VDD 0 0
rdn DNS0 DNS 1k
rdnb DNBS0 DNBS 1k
xstatic VDD 0 REFP NCAS PCAS EN DNS DNBS RAMPS current_source

* drive SET and RESET from comparator output inverters through 1 kOhm
vsetin SETIN 0 pwl(0 0 50n 0 51n {vdd} 400n {vdd} 401n 0 450n 0 451n {vdd})
vresetin RESETIN 0 pwl(0 {vdd} 200n {vdd} 201n 0 250n 0 251n {vdd})
rsetin SETIN SETG 1k
rresetin RESETIN RESETG 1k
xsetp SET SETG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsetn SET SETG 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xresetp RESET RESETG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xresetn RESET RESETG 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* switch a second copy from the latch into the timing capacitor
* cramp stands for the comparator inputs and the ramp wire
xlatch VDD 0 SET RESET EN DN DNB OUT latch
xswitch VDD 0 REFP NCAS PCAS EN DN DNB RAMP current_source
vsense RAMP RAMPC 0
xcap RAMPC 0 timing_cap
cramp RAMPC 0 150f
cdn DN 0 10f
cdnb DNB 0 10f

* load OUT with the clock inverter of sky130_fd_sc_hd__dfxtp_1 and 20 fF of wire
xclkn CLKB OUT 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xclkp CLKB OUT VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 as=0.1856 ad=0.1856 ps=1.86 pd=1.86
cout OUT 0 20f
cclkb CLKB 0 2f

* Gear integration is used because trapezoidal ringing in the capacitor current
* crosses zero before the real reversal.
.option method=gear
.ic v(RAMPC)={vdd/2}
.save i(eramp) v(VDD) v(SET) v(RESET) v(OUT) i(vsense)

.control
* measure full-scale currents with the ramp at VDD/3 and 2*VDD/3
op
let current = i(eramp)
set src_lo = $&current
alter eramp gain=0.6666667
op
let current = i(eramp)
set src_hi = $&current
alter edn gain=1
alter ednb gain=-1
op
let current = -i(eramp)
set snk_hi = $&current
alter eramp gain=0.3333333
op
let current = -i(eramp)
set snk_lo = $&current
let src_lo = $src_lo
let src_hi = $src_hi
let snk_lo = $snk_lo
let snk_hi = $snk_hi
let src = (src_lo + src_hi)/2
let snk = (snk_lo + snk_hi)/2
let i_source_ua = 1e6*src
let i_sink_ua = 1e6*snk
let mismatch_pct = abs(200*(src - snk)/(src + snk))
let source_rout_error_pct = abs(100*(src_lo - src_hi)/src)
let sink_rout_error_pct = abs(100*(snk_lo - snk_hi)/snk)
print i_source_ua i_sink_ua mismatch_pct source_rout_error_pct sink_rout_error_pct

* compare source and sink at 600 nA and 60 nA, ramp at VDD/2
alter eramp gain=0.5
alter iin dc=1.2u
op
let current = -i(eramp)
set snk_600n = $&current
alter edn gain=0
alter ednb gain=0
op
let current = i(eramp)
set src_600n = $&current
alter iin dc=120n
op
let current = i(eramp)
set src_60n = $&current
alter edn gain=1
alter ednb gain=-1
op
let snk_60n = -i(eramp)
let src_60n = $src_60n
let src_600n = $src_600n
let snk_600n = $snk_600n
let mismatch_600na_pct = abs(200*(src_600n - snk_600n)/(src_600n + snk_600n))
let mismatch_60na_pct = abs(200*(src_60n - snk_60n)/(src_60n + snk_60n))
print mismatch_600na_pct mismatch_60na_pct
alter iin dc=6u

* time the reversals and the OUT edges
tran 0.05n 600n
let half = 0.5*v(VDD)[0]
let low = 0.1*v(VDD)[0]
let high = 0.9*v(VDD)[0]
meas tran td_reset_s trig v(RESET) val=$&half rise=1 targ i(vsense) val=0 fall=1
* The ramp current crosses zero up and down within a nanosecond at the RESET edge, as
* the sink's node shares its charge with the ramp, so the SET reversal is sought after 300 ns.
meas tran td_set_s trig v(SET) val=$&half rise=1 targ i(vsense) val=0 rise=1 td=300n
meas tran out_rise_s trig v(OUT) val=$&low rise=1 targ v(OUT) val=$&high rise=1
meas tran out_fall_s trig v(OUT) val=$&high fall=1 targ v(OUT) val=$&low fall=1
let td_switch_ns = 1e9*max(td_reset_s, td_set_s)
let out_rise_ns = 1e9*out_rise_s
let out_fall_ns = 1e9*out_fall_s
print td_switch_ns out_rise_ns out_fall_ns
.endc
.end
