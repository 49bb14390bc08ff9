* Two-stage Miller op-amp
.subckt opamp VDD VSS INP INN OUT NB PB NCAS IBIAS EN

* input pair tail, half a PB unit
xtail TAIL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58

* LVT input pair, 128 um2 each for offset
* Bulks go to VDD on purpose. At VIN = VDD/150 the body effect lifts VSG by about 0.25 V,
* which keeps the pair saturated above the 0.25 V folding nodes on the fast corner.
xinn FOLDA INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=4 as=9.28 ad=9.28 ps=64.58 pd=64.58
xinp FOLDB INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=4 as=9.28 ad=9.28 ps=64.58 pd=64.58

* folding sinks, 2 uA each
* long channels keep their gm, and so their share of the offset, low
xsinka FOLDA NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=12 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsinkb FOLDB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=12 as=1.16 ad=1.16 ps=8.58 pd=8.58

* NMOS cascodes, folding nodes near 0.25 V
xncasa MIRROR NCAS FOLDA VSS sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xncasb STAGE1 NCAS FOLDB VSS sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58

* PMOS cascode bias
* The shared PCAS line sits about 0.1 V too low for this mirror and squeezes its cascode
* on the fast corner, so a local LVT diode on an NB copy sets the gate instead.
xpcasd PCASL PCASL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=8 as=0.35 ad=0.35 ps=2.98 pd=2.98
xpcasn PCASL NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=6 as=0.29 ad=0.29 ps=2.58 pd=2.58

* wide-swing mirror load
xmira TOPA MIRROR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmirb TOPB MIRROR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpcasa MIRROR PCASL TOPA VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpcasb STAGE1 PCASL TOPB VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* second stage, 5 uA
* The PB-gated header turns the driver off in power-down, so that it does not fight the
* pass-gate clamp. It also caps the pull-up at about 20 uA.
xhead DRIVE PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
xdrive OUT STAGE1 DRIVE VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xload OUT NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58

* hold STAGE1 near its operating level in power-down
* Left floating, STAGE1 rose to VDD and start-up waited 3 us for the first stage to pull it
* back. A quarter-microamp copy of IBIAS, which stays on in power-down, biases a small replica
* of the driver, and a switch ties STAGE1 to it while EN is low.
xenbp ENB EN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.122 ad=0.122 ps=1.42 pd=1.42
xenbn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xholdd HOLD HOLD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 as=0.122 ad=0.122 ps=1.42 pd=1.42
xholdm HOLDM IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.122 ad=0.122 ps=1.42 pd=1.42
xholds HOLD ENB HOLDM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
* The switch is a standard-threshold PMOS of l=1, because an LVT one leaked 4.4 nA into STAGE1
* while off at the fast corner and moved the opamp's offset from 0.05 to 0.27 mV.
xhold STAGE1 EN HOLD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42

* Miller capacitor and nulling resistor
* 3.2 pF sets the loop's unity-gain frequency near 0.7 MHz, and 48 kOhm moves the zero into the left half-plane
* The kit's MIM generator stops at 30 um a side, so the 40 x 40 um capacitor is four 20 x 20 um
* units, and the resistor is four 25 um segments in series that stand beside them.
xrz1 OUT RZ1 VSS sky130_fd_pr__res_high_po w=0.69 l=25
xrz2 RZ1 RZ2 VSS sky130_fd_pr__res_high_po w=0.69 l=25
xrz3 RZ2 RZ3 VSS sky130_fd_pr__res_high_po w=0.69 l=25
xrz4 RZ3 ZERO VSS sky130_fd_pr__res_high_po w=0.69 l=25
xcc1 STAGE1 ZERO sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcc2 STAGE1 ZERO sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcc3 STAGE1 ZERO sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcc4 STAGE1 ZERO sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends opamp
