Converter first edge after enable
.include ../circuit/vfc.spice
.include fixture.spice

.param ratio=0.3333333 tstop=27u
vdd VDD 0 {vdd}
vbench VBENCH 0 {vdd}
vvin VINSRC 0 {ratio*vdd}
venb ENBSRC 0 pulse({vdd} 0 5u 2n 2n 1 2)
xfix VDD 0 VBENCH VINSRC ENBSRC OUT Q vfc_fixture

.save v(OUT) v(xfix.EN) v(xfix.IBIAS) i(vdd)
.tran 5n {tstop} 0 20n

.control
set wr_singlescale
set wr_vecnames

* run full scale, then minimum input, each to 5.5 nominal periods past enable
set ratios = ( 0.3333333 0.0066667 )
set tstops = ( 27u 1105u )
set tags = ( fs min )
foreach index 1 2
  alterparam ratio = $ratios[$index]
  alterparam tstop = $tstops[$index]
  reset
  run
  wrdata startup_$tags[$index] v(xfix.EN) v(OUT)
  if $index = 1
    meas tran ibias_off_v find v(xfix.IBIAS) at=4u
  end
  destroy all
end
.endc
.end
