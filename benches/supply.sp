Converter supply current at full scale
.include ../circuit/vfc.spice
.include fixture.spice

* The bench's own cells run from VBENCH, so i(vdd) is the converter's with its IBIAS current.
.param ratio=0.3333333
vdd VDD 0 {vdd}
vbench VBENCH 0 {vdd}
vvin VINSRC 0 {ratio*vdd}
* enabled from 0.5 us, then powered down again from 44.5 us for the current that stays on
* The fast corner's sixth edge comes at about 41 us.
venb ENBSRC 0 pulse({vdd} 0 0.5u 2n 2n 44u 1)
xfix VDD 0 VBENCH VINSRC ENBSRC OUT Q vfc_fixture

.save v(OUT) v(VDD) i(vdd)
.tran 5n 52u 0 10n

.control
run
let half = v(VDD)[0]/2
meas tran t1 when v(OUT)=$&half rise=2
meas tran t2 when v(OUT)=$&half rise=6
meas tran idd avg i(vdd) from=t1 to=t2
let idd_ua = -idd*1e6
print idd_ua

* the IBIAS diode stays connected with EN low
meas tran idd_off avg i(vdd) from=48u to=52u
let idd_off_ua = -idd_off*1e6
print idd_off_ua
.endc
.end
