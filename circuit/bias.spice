* Bias generator
.subckt bias VDD VSS IBIAS EN NB PB NCAS PCAS

* enable inverter
xinvp ENB EN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xinvn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* IBIAS reference diode, always connected so the pin keeps its path to VSS
* unit nfet W=4 L=2 sets 10 uA in every NB copy; L=2 keeps its VDSAT and mismatch low
xref IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58

* NB gate line switch
* the transmission gate carries no DC current, so its size only sets the line's settling
xnbn IBIAS EN NB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnbp IBIAS ENB NB VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnboff NB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* PB line, 10 uA from a full NB unit into two PB units in parallel
* Built from the line units themselves, so that every PB unit copies exactly half. A half-width
* copy into one unit, as first sized, ran 4 to 13% low because the two widths fall in different
* model bins.
xpbn PB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpbd1 PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpbd2 PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpboff PB EN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58

* NCAS, a long NMOS diode in two units of 2.5 uA
* L of 6 um sets the sink unit's VDS about 0.1 V above its VDSAT at 1.98 V and 0 C,
* where a 4 um diode left it 42 mV, and still leaves the sink cascode 90 mV at 1.62 V.
* A full PB unit feeds two diode units, so that the ratio is one of whole units.
xncp NCAS PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xncd1 NCAS NCAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=6 as=0.29 ad=0.29 ps=2.58 pd=2.58
xncd2 NCAS NCAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=6 as=0.29 ad=0.29 ps=2.58 pd=2.58
xncoff NCAS ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* PCAS, a long LVT PMOS diode at 2.5 uA, about 0.9 V below VDD
* W of 2.25 um splits the headroom between the source unit and its cascode. Each 0.1 um
* moves about 7 mV from the unit (thinnest at ss, 1.98 V, 0 C) to the cascode (thinnest at
* 1.62 V and 70 C), and 2.25 um leaves both near 60 mV over VDSAT.
* Its current is a copy of one NCAS diode unit, which stands between the two in their row.
* A quarter-width copy of the NB unit, as first sized, ran 8 to 24% low.
xpcn PCAS NCAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=6 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpcd PCAS PCAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.25 l=4 as=0.653 ad=0.653 ps=5.08 pd=5.08
xpcoff PCAS EN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58

.ends bias
