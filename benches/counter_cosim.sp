Counter co-simulation with the converter at full scale, continuous mode
.include ../circuit/vfc.spice
.include fixture.spice

* A 16-cycle gate of the chip's 32.768 kHz reference takes hours on the macro, so the same RTL runs
* from a reference sixteen times faster. The Verilog top reads its mode from the plusargs.
.param ratio=0.3333333 fref=524288 tstop=180u
vdd VDD 0 {vdd}
vbench VBENCH 0 {vdd}
vvin VINSRC 0 {ratio*vdd}
xfix VDD 0 VBENCH VINSRC ENBSRC OUT Q vfc_fixture

* reference clock and reset
vref CLKREF 0 pulse(0 {vdd} {0.5/fref} 2n 2n {0.5/fref-2n} {1/fref})
vrst RSTN 0 pwl(0 {vdd} 100n {vdd} 102n 0 500n 0 502n {vdd})

* counter in Icarus
* vfc_en leaves inverted because the fixture's kit inverter drives EN. An unknown vfc_en before
* the reset reads as high at ENBSRC, so the converter stays off until the counter enables it.
ain [CLKREF RSTN OUT] [clk_ref_d rst_n_d vfc_clk_d] threshold
acounter [clk_ref_d rst_n_d vfc_clk_d] [~enb_d valid_d] counter
aout [enb_d valid_d] [ENBSRC VALID] level
.model threshold adc_bridge in_low={vdd/2} in_high={vdd/2}
.model counter d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/cosim/counter_cosim.vvp" "+gate_log2=4" "+duty=0"]
.model level dac_bridge out_low=0 out_high={vdd} out_undef={vdd}

.save v(OUT) v(CLKREF) v(VALID) v(xfix.EN)
.tran 5n {tstop} 0 20n

.control
echo counter_cosim: the RTL counter runs from a 524.288 kHz reference (16 times the 32.768 kHz of the chip) in continuous mode with a 16-cycle gate
run
set wr_singlescale
set wr_vecnames
wrdata counter_cosim.dat v(OUT) v(CLKREF) v(VALID) v(xfix.EN)
.endc
.end
