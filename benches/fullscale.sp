Converter full-scale frequency at VIN/VDD = 1/3
.include ../circuit/vfc.spice
.include fixture.spice

.param ratio=0.3333333
vdd VDD 0 {vdd}
vbench VBENCH 0 {vdd}
vvin VINSRC 0 {ratio*vdd}
venb ENBSRC 0 pulse({vdd} 0 0.5u 2n 2n 1 2)
xfix VDD 0 VBENCH VINSRC ENBSRC OUT Q vfc_fixture

.save v(OUT) v(xfix.xdut.FB)
.tran 5n 40u 0 10n

.control
run
set wr_singlescale
set wr_vecnames
wrdata fullscale.dat v(OUT)

* FB's step at each reversal, peak to peak once settled
meas tran fb_high max v(xfix.xdut.fb) from=20u to=40u
meas tran fb_low min v(xfix.xdut.fb) from=20u to=40u
let fb_step_mv = 1000*(fb_high - fb_low)
print fb_step_mv
.endc
.end
