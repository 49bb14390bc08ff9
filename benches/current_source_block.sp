Ramp current source against its REFP reference
.include ../circuit/bias.spice
.include ../circuit/current_source.spice

vdd VDD 0 {vdd}

* bias lines with EN high through 1 kOhm
ib VDD IBIAS 10u
ren VDD EN 1k
xbias VDD 0 IBIAS EN NB PB NCAS PCAS bias

* full-scale signal current drawn from REFP, read by a sense source
vref REFP REFS 0
iin REFS 0 3u

* An ideal sink on REFP can leave the operating point at a false state with the
* reference off, so its solution is started near the reference's diode voltage.
.nodeset v(REFP)={vdd/2}

* ramp held at a fraction of VDD through 1 kOhm, direction through 1 kOhm
.param level=0.3333333
.param dnstate=0
vramp RAMPS 0 {vdd*level}
rramp RAMPS RAMP 1k
vdn DNS 0 {vdd*dnstate}
rdn DNS DN 1k
vdnb DNBS 0 {vdd*(1 - dnstate)}
rdnb DNBS DNB 1k
xdut VDD 0 REFP NCAS PCAS EN DN DNB RAMP current_source

.save i(vref) i(vramp)

.control
set worst = 0

* step the ramp through its window in both directions
foreach fraction 0.3333333 0.5 0.6666667
  foreach state 0 1
    alterparam level=$fraction
    alterparam dnstate=$state
    reset
    op
    let reference = i(vref)
    let ramp_current = abs(i(vramp))
    let error = abs(ramp_current/reference - 1)
    let previous = $worst
    echo "current_source_block: ramp at $fraction of VDD, DN $state"
    print reference ramp_current error
    if error > previous
      set worst = "$&error"
    end
  end
end

let i_ref_ua = 1e6*reference
let current_source_mismatch_pct = 100*$worst
print i_ref_ua current_source_mismatch_pct

* signed errors at mid-ramp, for the full-scale spread under mismatch
alterparam level=0.5
alterparam dnstate=0
reset
op
let source = abs(i(vramp))/i(vref)
set source = "$&source"
alterparam dnstate=1
reset
op
let sink = abs(i(vramp))/i(vref)
let source_error_pct = 100*($source - 1)
let sink_error_pct = 100*(sink - 1)
print source_error_pct sink_error_pct
.endc
.end
