* V-I converter
.subckt vi_converter VDD VSS GATE FB REFP EN

* enable inverter
xinvp ENB EN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xinvn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* pass device, weak inversion up to 3.3 uA
* W/L of 40 keeps VDSAT near 50 mV, so it stays saturated at 0.54 V on the slow corner
xpass REFP GATE FB VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58

* 200 kOhm at 27 C, head resistance included
xr FB VSS VSS sky130_fd_pr__res_high_po w=0.69 l=423.5

* power-down clamp
* a long channel keeps its leakage well under the 54 nA minimum signal current
xgoff GATE ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58

* wire estimates
cw_fb FB VSS 10f
cw_gate GATE VSS 5f
cw_refp REFP VSS 5f
cw_enb ENB VSS 2f
.ends vi_converter
