* Ramp current source and sink
.subckt current_source VDD VSS REFP NCAS PCAS EN DN DNB RAMP

* REFP reference, one signal-mirror unit under a low-voltage cascode
* The cascode on PCAS sets the unit's VSD equal to that of the source and copy units, so
* the mirror ratio stays flat from 54 nA to 3.3 uA. The unit's gate is the cascode's drain,
* so REFP sits at VDD - VSG as a plain diode would and the pass device keeps its headroom.
* W/L of 2 holds VSG under 1 V at sf, 1.62 V and 0 C, where a W/L of 1 left the pass
* device 40 mV. L stays at 10 um, which sets the mirror's current mismatch.
xref REFM REFP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=10 as=5.8 ad=5.8 ps=40.58 pd=40.58
xrefcas REFP PCAS REFM VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58

* hold REFP at VDD while EN is low
* long and narrow, so its leakage stays well under the 54 nA minimum signal current
xroff REFP EN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42

* PMOS source, signal unit and cascode
* The unit's W/L of 2 keeps its VSDSAT near 0.2 V, and the wide cascode runs near weak
* inversion, so both stay saturated up to a 1.10 V ramp top at 1.62 V.
xsource source_mid REFP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=10 as=5.8 ad=5.8 ps=40.58 pd=40.58
xsource_cascode source_out PCAS source_mid VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58

* PMOS copy, same unit and cascode
xcopy copy_mid REFP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=10 as=5.8 ad=5.8 ps=40.58 pd=40.58
xcopy_cascode sink_gate PCAS copy_mid VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58

* NMOS reference, cascoded like the sink
* The unit's gate is taken from the cascode drain, so the reference and the sink
* units both sit at NCAS less one cascode VGS (about 0.2 V) and match at every ramp level.
xreference_cascode sink_gate NCAS reference_mid VSS sky130_fd_pr__nfet_01v8 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xreference reference_mid sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 as=2.9 ad=2.9 ps=20.58 pd=20.58

* NMOS sink
xsink_cascode sink_out NCAS sink_mid VSS sky130_fd_pr__nfet_01v8 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xsink sink_mid sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 as=2.9 ad=2.9 ps=20.58 pd=20.58

* steer both currents, DN low charges the ramp
* L of 0.5 um keeps the off switches' leakage far below 54 nA at ff and 70 C.
* The PMOS pair is 4 um wide so that it drops under 20 mV at the ramp top.
xsource_to_ramp source_out DN RAMP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsource_to_dump source_out DNB source_dump VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsink_to_ramp sink_out DN RAMP VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
xsink_to_dump sink_out DNB sink_dump VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58

* source dump, NMOS diode
* A 2.5 uA copy of the PCAS diode holds the node near its loaded level while idle.
xsource_dump source_dump source_dump VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsource_dump_keep source_dump PCAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.25 l=4 as=0.653 ad=0.653 ps=5.08 pd=5.08

* sink dump, NMOS follower from VDD
* Its VGS moves little between corners, so the node sits near VDD/2 as the ramp window does.
* A 2.5 uA copy of the NCAS diode holds it while idle.
xsink_dump VDD VDD sink_dump VSS sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsink_dump_keep sink_dump NCAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=6 as=0.29 ad=0.29 ps=2.58 pd=2.58

* enable inverter
xenable_p ENB EN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xenable_n ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* clamp the ramp while EN is low
* narrow and long for low leakage and junction load
xclamp RAMP ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58

.ends current_source
