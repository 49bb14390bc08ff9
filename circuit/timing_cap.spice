* Timing capacitor
.subckt timing_cap TOP BOT

* eight MIM units of 24.94 um square, 1.26 pF each at typical
* With the comparators and the divider extracted, the ramp's switches and its wire estimate,
* this leaves the slow and fast corners' full scale the same number of mismatch sigmas from
* their limits.
xc1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=24.94 l=24.94
xc2 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=24.94 l=24.94
xc3 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=24.94 l=24.94
xc4 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=24.94 l=24.94
xc5 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=24.94 l=24.94
xc6 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=24.94 l=24.94
xc7 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=24.94 l=24.94
xc8 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=24.94 l=24.94
.ends timing_cap
