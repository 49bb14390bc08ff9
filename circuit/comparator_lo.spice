* Lower threshold comparator
.subckt comparator_lo VDD VSS INP INN PB EN OUT

* tail, three PB units for 15 uA
xtail1 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtail2 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtail3 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58

* input pair, 72 um2 for offset
* The pair sits in its own n-well tied to TAIL. Without body effect its VSG
* leaves the tail saturated at 0.54 V and 1.62 V.
xinp X INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=60 l=1.2 as=17.4 ad=17.4 ps=120.58 pd=120.58
xinn D INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=60 l=1.2 as=17.4 ad=17.4 ps=120.58 pd=120.58

* mirror load, 36 um2 for offset
* LVT, and W/L of 1.5, keep D low enough for the pair to stay saturated at 0.54 V:
* at fs, 1.62 V and 70 C a W/L of 1 left the pair only 35 mV.
xld D D VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=5 as=2.175 ad=2.175 ps=15.58 pd=15.58
xlx X D VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=5 as=2.175 ad=2.175 ps=15.58 pd=15.58

* swing clamp
* The clamp conducts only while X sits a threshold below D, so X waits near its trip
* point instead of at VSS. It is off at balance and adds no offset. Its n-well is tied to D.
xclamp X X D D sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42

* gain stage, small gate to keep X light
* LVT like the load so the trip point tracks it, W/L set for 5 uA at the load's VGS
xgain Y X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.65 l=1 as=0.4785 ad=0.4785 ps=3.98 pd=3.98
xgload Y PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58

* output inverter
xinvp OUT Y VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xinvn OUT Y VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* power-down clamps
* With EN low the tail and gain-stage load are off, so X and Y would float and the output
* inverter could conduct. X and Y are held at VSS, which reads as the ramp below VLO.
xenbp ENB EN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.122 ad=0.122 ps=1.42 pd=1.42
xenbn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xxoff X ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xyoff Y ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
.ends comparator_lo
