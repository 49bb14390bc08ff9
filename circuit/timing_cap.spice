* Timing capacitor
.subckt timing_cap TOP BOT

* eight MIM units of 24.92 um square, 1.26 pF each at typical
* With the comparators, the divider drawn and extracted, the ramp's switches and its wire
* estimate, this centres full scale between the slow and fast corners' limits.
xc1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=24.92 l=24.92
xc2 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=24.92 l=24.92
xc3 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=24.92 l=24.92
xc4 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=24.92 l=24.92
xc5 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=24.92 l=24.92
xc6 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=24.92 l=24.92
xc7 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=24.92 l=24.92
xc8 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=24.92 l=24.92
.ends timing_cap
