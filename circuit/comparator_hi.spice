* Upper threshold comparator
.subckt comparator_hi VDD VSS INP INN NB EN OUT

* tail, three half-width NB copies for 15 uA
xtail1 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xtail2 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xtail3 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58

* input pair, 16 um2 for offset, near weak inversion for gm
xinp X INP TAIL VSS sky130_fd_pr__nfet_01v8 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xinn D INN TAIL VSS sky130_fd_pr__nfet_01v8 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58

* mirror load, long L keeps its gm and offset share low
* W/L of 1.5 keeps VSG low enough for the pair at 1.62 V
xld D D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=4 as=1.74 ad=1.74 ps=12.58 pd=12.58
xlx X D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=4 as=1.74 ad=1.74 ps=12.58 pd=12.58

* swing clamp
* The clamp conducts only while X sits a threshold above D, so X waits near its trip
* point instead of at VDD. It is off at balance and adds no offset. Its n-well is tied to X.
xclamp D D X X sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42

* gain stage, small gate to keep X light
* W/L set for 5 uA at the load's VSG
xgain Y X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.7 as=0.16 ad=0.16 ps=1.68 pd=1.68
xgload Y NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58

* output inverters
* Two stages because X falls as INP rises.
xinv1p Z Y VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xinv1n Z Y VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xinv2p OUT Z VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xinv2n OUT Z VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* power-down clamps
* With EN low the tail and gain-stage load are off, so X and Y would float and the output
* inverters could conduct. X is held at VDD and Y at VSS, which also keeps RESET low.
xenbp ENB EN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.122 ad=0.122 ps=1.42 pd=1.42
xenbn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xxoff X EN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xyoff Y ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
.ends comparator_hi
