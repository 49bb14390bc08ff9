* V-I converter
.subckt vi_converter VDD VSS GATE FB REFP EN

* enable inverter
xinvp ENB EN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xinvn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* pass device, weak inversion up to 3.3 uA
* W/L of 40 keeps VDSAT near 50 mV, so it stays saturated at 0.54 V on the slow corner
xpass REFP GATE FB VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58

* 200 kOhm at 27 C, ten 20 kOhm units in series, heads included
xr1 FB r1 VSS sky130_fd_pr__res_high_po w=0.69 l=41.35
xr2 r1 r2 VSS sky130_fd_pr__res_high_po w=0.69 l=41.35
xr3 r2 r3 VSS sky130_fd_pr__res_high_po w=0.69 l=41.35
xr4 r3 r4 VSS sky130_fd_pr__res_high_po w=0.69 l=41.35
xr5 r4 r5 VSS sky130_fd_pr__res_high_po w=0.69 l=41.35
xr6 r5 r6 VSS sky130_fd_pr__res_high_po w=0.69 l=41.35
xr7 r6 r7 VSS sky130_fd_pr__res_high_po w=0.69 l=41.35
xr8 r7 r8 VSS sky130_fd_pr__res_high_po w=0.69 l=41.35
xr9 r8 r9 VSS sky130_fd_pr__res_high_po w=0.69 l=41.35
xr10 r9 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=41.35

* power-down clamp
* a long channel keeps its leakage well under the 54 nA minimum signal current
xgoff GATE ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58

.ends vi_converter
