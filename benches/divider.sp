* Divider tap ratios
.include ../circuit/divider.spice

vdd VDD 0 {vdd}
ren VDD EN 1k
xdut VDD 0 EN VHI VLO divider

* comparator input gates on each tap
xgatehi 0 VHI 0 0 sky130_fd_pr__nfet_01v8 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xgatelo VDD VLO VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=1.2 as=17.4 ad=17.4 ps=120.58 pd=120.58

.save VDD VHI VLO

.control
op

* compare each tap with its ideal fraction of the supply
let ratio_hi = v(vhi)/v(vdd)
let ratio_lo = v(vlo)/v(vdd)
let error_hi = abs(ratio_hi/(2/3) - 1)
let error_lo = abs(ratio_lo/(1/3) - 1)
let tap_error_pct = 100*0.5*(error_hi + error_lo + abs(error_hi - error_lo))
print ratio_hi ratio_lo tap_error_pct
.endc
.end
