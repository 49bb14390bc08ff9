* Threshold divider
.subckt divider VDD VSS EN VHI VLO

* upper segment, VDD to VHI
* unit res_high_po w=0.69 l=41.35 is 20 kOhm with its heads, three units a segment
xru1 VDD nu1 VSS sky130_fd_pr__res_high_po w=0.69 l=41.35
xru2 nu1 nu2 VSS sky130_fd_pr__res_high_po w=0.69 l=41.35
xru3 nu2 VHI VSS sky130_fd_pr__res_high_po w=0.69 l=41.35

* middle segment, VHI to VLO
xrm1 VHI nm1 VSS sky130_fd_pr__res_high_po w=0.69 l=41.35
xrm2 nm1 nm2 VSS sky130_fd_pr__res_high_po w=0.69 l=41.35
xrm3 nm2 VLO VSS sky130_fd_pr__res_high_po w=0.69 l=41.35

* lower segment, VLO to the enable switch
xrl1 VLO nl1 VSS sky130_fd_pr__res_high_po w=0.69 l=41.35
xrl2 nl1 nl2 VSS sky130_fd_pr__res_high_po w=0.69 l=41.35
xrl3 nl2 nsw VSS sky130_fd_pr__res_high_po w=0.69 l=41.35

* enable switch
* about 70 Ohm at the slow corner, which lifts VLO by about 0.5 mV (0.08%)
xsw nsw EN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 as=3.48 ad=3.48 ps=24.58 pd=24.58

.ends divider
