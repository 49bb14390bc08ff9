Converter supply current at full scale
.include ../circuit/vfc.spice
.include fixture.spice

* The bench's own cells run from VBENCH, so i(vdd) is the converter's with its IBIAS current.
.param ratio=0.3333333
vdd VDD 0 {vdd}
vbench VBENCH 0 {vdd}
vvin VINSRC 0 {ratio*vdd}
venb ENBSRC 0 pulse({vdd} 0 0.5u 2n 2n 1 2)
xfix VDD 0 VBENCH VINSRC ENBSRC OUT Q vfc_fixture

.save v(OUT) v(VDD) i(vdd)
.tran 5n 44u 0 10n

.control
run
let half = v(VDD)[0]/2
meas tran t1 when v(OUT)=$&half rise=2
meas tran t2 when v(OUT)=$&half rise=6
meas tran idd avg i(vdd) from=t1 to=t2
let idd_ua = -idd*1e6
print idd_ua
.endc
.end
