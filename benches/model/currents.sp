Ramp currents against input and ramp level
.include ../../circuit/bias.spice
.include ../../circuit/opamp.spice
.include ../../circuit/vi_converter.spice
.include ../../circuit/current_source.spice

vdd VDD 0 {vdd}
ibias VDD IBIAS 10u
ven ENS 0 {vdd}
ren ENS EN 1k
xbias VDD 0 IBIAS EN NB PB NCAS PCAS bias

* V-I converter, its return to VSS read as the reference current
vvin VINS 0 {vdd/3}
rvin VINS VIN 1k
xopamp VDD 0 VIN FB GATE NB PB NCAS IBIAS EN opamp
vreturn VIRET 0 0
xvi VDD VIRET GATE FB REFP EN vi_converter

* current source with DN set from the bench, RAMP held through a sense source
vdn DNS 0 0
rdn DNS DN 1k
vdnb DNBS 0 {vdd}
rdnb DNBS DNB 1k
xsrc VDD 0 REFP NCAS PCAS EN DN DNB RAMP current_source
vsense RAMP RAMPS 0
vhold RAMPS 0 {vdd/2}

.control
set wr_singlescale
set wr_vecnames
op
let low = v(VDD)/150
let high = v(VDD)/3
let step = (high - low)/48
set supply = "$&v(VDD)"
set low = "$&low"
set high = "$&high"
set step = "$&step"

* sweep the input with the ramp at each threshold and mid-ramp, charging then discharging
set states = ( charge discharge )
foreach index 1 2
  if $index = 2
    alter vdn dc = $supply
    alter vdnb dc = 0
  end
  foreach level 3 2 1.5
    let hold = $supply/$level
    alter vhold dc = $&hold
    dc vvin $low $high $step
    wrdata currents_$states[$index]_$level v(VIN) v(FB) i(vsense) i(vreturn)
  end
end
echo currents done
.endc
.end
