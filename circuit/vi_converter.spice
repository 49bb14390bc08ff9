* V-I converter
.subckt vi_converter VDD VSS GATE FB REFP PCAS EN

* enable inverter
xinvp ENB EN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xinvn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* pass device, weak inversion up to 3.3 uA
* W/L of 40 keeps VDSAT near 50 mV, so it stays saturated at 0.54 V on the slow corner
xpass REFP GATE FB VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58

* 200 kOhm at 27 C, head resistance included
xr FB VSS VSS sky130_fd_pr__res_high_po w=0.69 l=423.5

* reference, one signal-mirror unit under a low-voltage cascode
* The cascode on PCAS sets the unit's VSD equal to that of the current source's units, so
* the mirror ratio stays flat from 54 nA to 3.3 uA. The unit's gate is the cascode's drain,
* so REFP sits at VDD - VSG as a plain diode would and the pass device keeps its headroom.
* W/L of 2 holds VSG under 1 V at sf, 1.62 V and 0 C, where a W/L of 1 left the pass
* device 40 mV. L stays at 10 um, which sets the mirror's current mismatch.
xref REFM REFP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=10 as=5.8 ad=5.8 ps=40.58 pd=40.58
xrefcas REFP PCAS REFM VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58

* power-down clamps
* long channels keep their leakage well under the 54 nA minimum signal current
xgoff GATE ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
xroff REFP EN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42

* wire estimates
cw_fb FB VSS 10f
cw_gate GATE VSS 5f
cw_refp REFP VSS 10f
cw_refm REFM VSS 5f
cw_enb ENB VSS 2f
.ends vi_converter
