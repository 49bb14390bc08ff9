* Bias line currents
.include ../circuit/bias.spice

* supply, bias current and enable
.param enstate=1
vdd VDD 0 {vdd}
ib VDD IBIAS 10u
ven ENS 0 {vdd*enstate}
ren ENS EN 1k
xdut VDD 0 IBIAS EN NB PB NCAS PCAS bias

* NB unit, drain held at a tail's level through 1 kOhm
vnbd NBS 0 {vdd/3}
rnbd NBS NBD 1k
xnbunit NBD NB 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58

* PB unit, drain held a third of the supply below VDD through 1 kOhm
vpbd PBS 0 {2*vdd/3}
rpbd PBS PBD 1k
xpbunit PBD PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58

* replicas of the two cascode diodes, each drain copying its line through 1 kOhm
* A replica at the diode's own VGS and VDS carries the diode's current, which the renamed
* devices of an extracted netlist no longer give.
encasd NCASS 0 NCAS 0 1
rncasd NCASS NCASD 1k
xncasrep NCASD NCAS 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 as=0.29 ad=0.29 ps=2.58 pd=2.58
epcasd PCASS 0 PCAS 0 1
rpcasd PCASS PCASD 1k
xpcasrep PCASD PCAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.25 l=4 as=0.653 ad=0.653 ps=5.08 pd=5.08

.save NB PB NCAS PCAS NBS NBD PBS PBD NCASS NCASD PCASS PCASD

.control
* line currents with EN high
echo "bias: operating point with EN high"
tran 10n 20u
let nb_ua = 1e6*(v(nbs) - v(nbd))[length(time) - 1]/1k
let pb_ua = 1e6*(v(pbd) - v(pbs))[length(time) - 1]/1k
let ncas_ua = 1e6*(v(ncass) - v(ncasd))[length(time) - 1]/1k
let pcas_ua = 1e6*(v(pcasd) - v(pcass))[length(time) - 1]/1k
let nb_error_pct = 100*abs(nb_ua/10 - 1)
let pb_error_pct = 100*abs(pb_ua/5 - 1)
let ncas_error_pct = 100*abs(ncas_ua/2.5 - 1)
let pcas_error_pct = 100*abs(pcas_ua/2.5 - 1)
let line_error_pct = max(max(nb_error_pct, pb_error_pct), max(ncas_error_pct, pcas_error_pct))
print nb_ua pb_ua ncas_ua pcas_ua
print nb_error_pct pb_error_pct ncas_error_pct pcas_error_pct line_error_pct

* line currents with EN low
echo "bias: operating point with EN low"
alterparam enstate=0
reset
tran 10n 20u
let nb_off_na = 1e9*abs(v(nbs) - v(nbd))[length(time) - 1]/1k
let pb_off_na = 1e9*abs(v(pbd) - v(pbs))[length(time) - 1]/1k
let ncas_off_na = 1e9*abs(v(ncass) - v(ncasd))[length(time) - 1]/1k
let pcas_off_na = 1e9*abs(v(pcasd) - v(pcass))[length(time) - 1]/1k
print nb_off_na pb_off_na ncas_off_na pcas_off_na
.endc
.end
