# Ratiometric voltage-to-frequency converter

This IP turns the output of a respiration belt's bridge amplifier into a clock. The input VIN is a
fraction of the supply, from VDD/150 to VDD/3, and the output runs from 5 kHz to 250 kHz in
proportion to VIN/VDD. The bridge runs from the same supply, so supply changes cancel. The design is
SKY130 at 1.8 V (1.62 to 1.98 V, 0 to 70 C), with a 10 uA bias current from the chip's reference
and an enable pin.

The converter is the 555 timer's relaxation loop. A V-I converter makes I = VIN/R with a 200 kOhm
res_high_po resistor. Cascoded mirrors charge and discharge a cap_mim_m3_1 timing capacitor with +I
and -I, and two comparators reverse the current when the ramp reaches VDD/3 and 2*VDD/3 from a
resistor divider. The period is 2*C*(VDD/3)/I, so

    f = 3*VIN / (2*R*C*VDD)

The comparators take 14 to 28 ns over the corners to reverse the current after a threshold
crossing. Each reversal costs twice that delay td, which bows the transfer curve by about
td*f_FS. To cancel most of it, the timing capacitor block places a 2.26 kOhm res_high_po resistor
r between RAMP, which the comparators, the switches and the clamp see, and the MIM units. RAMP
leads the capacitor by the capacitor's share of I*r, I*r*C/C_ramp, while it moves at I/C_ramp,
so each crossing comes r*C early, and the period is

    T = 2*C_ramp*(VHI - VLO)/I + 4*td - 4*r*C

where C is the MIM units' capacitance and C_ramp adds RAMP's own capacitance to it. Because r
tracks R, the compensation removes the same fraction of bow, about 0.5% of full scale, at every
corner. R*C is centred on the extracted comparators and divider with the compensation in place,
so the typical full scale sits near 235 kHz and the slow and fast corners keep equal margins
inside 250 kHz +-30%.

```
 VIN --[opamp]--> pass NMOS --+-- R 200k --> VSS          (vi_converter)
          ^-------------------+
               pass drain --> cascoded LVT PMOS reference (REFP)
                               |
             current_source: cascoded PMOS source, NMOS sink, steering switches
                               |  DN (discharge) / DNB
   divider VHI -> comparator_hi -> RESET --+--> latch --> OUT (clock, to a flip-flop)
   divider VLO -> comparator_lo -> SET  ---+      |
                               RAMP <------------- timing_cap (r in series with the MIM units)
 IBIAS 10 uA --> bias --> NB, PB, NCAS, PCAS      EN --> every block
```

## Ports

| Port | Direction | Range | Description |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | Shared with the bridge amplifier |
| VSS | ground | 0 V | |
| VIN | analog input | VDD/150 to VDD/3 | Bridge amplifier output, a gate |
| IBIAS | analog input | 10 uA into the pin | Bias current into an NMOS diode that stays connected while EN is low |
| EN | digital input | 0 or VDD | High runs the converter, low powers it down |
| OUT | digital output | 0 or VDD | Rail-to-rail clock, high while the capacitor discharges |

While EN is low the ramp is clamped to VSS, the latch is held in its charge state, OUT is low and
only the IBIAS diode and a quarter-microamp hold bias in the opamp draw current. The first rising
edge of OUT comes within three nominal periods of EN rising, because the V-I loop settles before
the ramp reaches 2*VDD/3.

## Results

comparator_hi, comparator_lo and the divider are drawn in Magic and extracted. The other blocks
(bias, opamp, V-I converter, current source, latch and timing capacitor) are simulated from their
schematics with junction areas and estimated wire loads, and the ramp net carries a 75 fF wire
estimate in the top level. The sign-off tool labels a run "schematic" while any block of it lacks
a layout, so the extracted column below is the converter with its three drawn blocks extracted.

The extracted figures come from `signoff run signoff/vfc.toml` on 2026-12-23 (the run that
`make test` makes). The schematic figures come from `signoff sim signoff/vfc.toml function
linearity ratiometric supply fullscale jitter startup --schematic` on the same day, in which the
drawn blocks' schematics carry no wire estimates, because extraction now brings their wiring.
Headroom and stability involve no drawn block, so one run gives both columns.

| Row | Limit | tt, schematic / extracted | slow, schematic / extracted | fast, schematic / extracted |
|---|---|---|---|---|
| function_typical, VIN/VDD = 1/6 | 112.5 to 137.5 kHz | 118.2 / 117.6 kHz | | |
| function, VIN/VDD = 1/6 | 75 to 175 kHz | 118.2 / 117.6 kHz | 160.0 / 159.1 kHz | 89.4 / 89.1 kHz |
| nonlinearity, endpoint fit | at most 1% | 0.10 / 0.03% | 0.15 / 0.24% | 0.32 / 0.25% |
| nonlinearity_stretch | at most 0.3% (stretch), extracted | 0.10 / 0.03% | 0.15 / 0.24% | 0.32 / 0.25% |
| ratiometric_error, VIN/VDD = 1/4 | at most 1% | 0.035 / 0.037% | 0.076 / 0.080% | 0.015 / 0.010% |
| fullscale_frequency, VIN/VDD = 1/3 | 175 to 325 kHz | 236.8 / 235.3 kHz | 319.1 / 316.6 kHz | 180.0 / 179.0 kHz |
| fullscale_mismatch, 30 samples | sigma/mean at most 2% | 0.74 / 0.81% | | |
| period_jitter, estimated from .noise | at most 4 ns | 2.16 / 1.99 ns | | |
| first_edge, worst of full scale and VDD/150 | at most 5 periods | 1.78 / 1.78 | 1.27 / 1.27 | 2.53 / 2.53 |
| supply_current, full scale | at most 170 uA | 81.8 / 81.8 uA | | |
| pass_saturation, VDS - VDSAT | at least 0 mV | 417 mV | 181 mV | 672 mV |
| vi_loop_phase_margin | at least 45 deg | 71.1 deg | 66.5 deg | 74.7 deg |
| model_agreement, model against transistors at full scale | at most 2% | 0.25% | 0.39% | 0.23% |

The delay compensation is sized on the extracted blocks, whose comparators are slower than
their schematics, so on the schematic it over-corrects at fast (0.32%). The stretch row is judged
extracted and is met at every corner. The attempt and its sizing are recorded under "Attempts
at the stretch nonlinearity" in the design failures.

The corners are those of the specification's sign-off: tt (1.8 V, 27 C), slow (ss, 1.62 V, 0 C,
res and cap low) and fast (ff, 1.98 V, 70 C, res and cap high). Rows that the specification sets at
the typical corner alone were run there alone. The same run's startup bench reads 10.3 uA of
supply current with EN low at tt, 10.2 uA at slow and 11.8 uA at fast, where leakage adds to the
IBIAS diode's 10 uA.

### Full-scale margins

The delay compensation raises every full scale by about 2%, so full scale was re-centred with it
in place by sizing the eight MIM units at 25.19 um (24.94 um without it). The slow and fast
corners then sit the same number of mismatch sigmas inside the window. Extracted, the slow
corner's 316.6 kHz is 2.58% under 325 kHz and the fast corner's 179.0 kHz is 2.30% over
175 kHz. `make mismatch-corners` runs fullscale with 30 mismatch samples at the slow and fast
corners (fixed seeds, drawn blocks extracted). The figures below come from the same bench and
samples in `signoff sim signoff/vfc.toml linearity fullscale --corner tt,slow,fast -j 3` on
2026-12-23:

| Corner | Nominal | 30 samples | Sigma | Margin to the limit |
|---|---|---|---|---|
| slow | 316.6 kHz | 310.1 to 322.4 kHz | 2.79 kHz (0.88%) | 8.4 kHz under 325 kHz, 3.0 sigma |
| fast | 179.0 kHz | 176.0 to 181.7 kHz | 1.33 kHz (0.74%) | 4.0 kHz over 175 kHz, 3.0 sigma |

Every sample of both corners is inside the window. Centred in percent instead, the slow corner
would keep fewer sigmas, because its spread is the wider.

### Drawn blocks

Each drawn block has a configuration of its own, `signoff/NAME.toml`, with zero DRC errors in the
kit's KLayout deck and in Magic's full rules, an LVS match, and one row on the block alone. The
comparators' delay is timed from the threshold crossing to the output at the full-scale slope of
0.3 mV/ns, with the divider's 40 kOhm on the threshold input and the latch's NOR input as the
load. Its 30 ns limit is the loop's delay budget at the slow corner. The figures come from
`signoff run signoff/NAME.toml` (extracted) and `signoff sim signoff/NAME.toml NAME --schematic`
on 2026-12-23.

| Block | Row | Limit | tt, schematic / extracted | slow | fast | Area | Wiring |
|---|---|---|---|---|---|---|---|
| comparator_hi | comparator_hi_delay | at most 30 ns | 14.7 / 20.0 ns | 16.9 / 22.2 ns | 9.4 / 14.3 ns | 714 um2 | 85 fF |
| comparator_lo | comparator_lo_delay | at most 30 ns | 21.8 / 24.2 ns | 25.2 / 27.7 ns | 16.2 / 18.8 ns | 1202 um2 | 138 fF |
| divider | divider_tap_error | at most 0.25% | 0.070 / 0.071% | 0.094 / 0.097% | 0.063 / 0.057% | 927 um2 | 18 fF |

comparator_hi's NMOS pair is one row of eight 4 um fingers (INN, INP, INP, INN, INN, INP, INP, INN)
with a dummy at each end, over an interdigitated LVT mirror load. comparator_lo's LVT PMOS pair sits
in its own n-well on TAIL, as two cross-coupled rows of eight 7.5 um fingers with dummies. The
divider's nine units stand in one row with a dummy at each end, placed so that each segment's
centroid falls on the row's centre, with the enable switch beside it. The pictures are drawn by
`make pictures` from the built GDS.

| comparator_hi | comparator_lo | divider |
|---|---|---|
| ![comparator_hi](doc/layout_comparator_hi.png) | ![comparator_lo](doc/layout_comparator_lo.png) | ![divider](doc/layout_divider.png) |

### Crossings

`make crossings` runs the headroom, stability, comparator, current-source, fullscale and startup
benches at the locked corners and at the crossings that the specification's ranges allow (ss and
ff at each supply and temperature extreme against the passives, sf and fs at 1.62 V, and tt with
each passive extreme), and writes the generated table doc/crossings.rst. Every row that those
benches carry is met at every crossing. The highest full scale is 317.5 kHz at ss, 1.98 V, 0 C,
passives low, and the lowest phase margin is 58.4 degrees at fs, 1.62 V, 70 C. Every pair, tail,
cascode and the pass device keeps at least 50 mV over VDSAT except one, which stays in
`signoff/pending`: the current source's PMOS unit keeps 32 mV at the ramp's top at ss, 1.98 V,
0 C, passives low. The comparators' margins there are read from the schematic, because extracted
devices lose their names.

### Period jitter

ngspice devices make no noise in a transient, so the period jitter is an estimate from .noise. The
jitter bench refers each comparator's noise to its input and weights it by a window as long as its
delay at full-scale slope (a noise bandwidth of 1/(2*td)). It takes the ramp current's noise from
10 Hz in both DN states and sums each state's noise over its own half period. The estimate is
sqrt(2*sigma_H^2 + 4*sigma_L^2)/slope, with the current term added in quadrature. The two ramps'
current noise is taken as uncorrelated, which the estimate cannot check.

`make jitter-check` runs the converter with seeded Gaussian noise in series with each divider tap
(trrandom, 1 mV rms held for 100 ns) and compares the measured period spread with the estimator's
formula at the measured slope:

| Injected rms, VHI / VLO | Slope | Measured period spread | Predicted | Error |
|---|---|---|---|---|
| 0 / 0 mV | 0.283 mV/ns | 0.007 ns | 0 ns | numerical floor |
| 1.00 / 0.99 mV | 0.283 mV/ns | 8.05 ns | 8.64 ns | 6.8% |

The estimate reads 6.8% high, inside the 20% that the design review asks of it. The run covers
about 117 periods at full scale, tt, with the drawn blocks extracted (`make jitter-check`
on 2026-12-23). The check covers the estimate's threshold terms and their weighting. It does not
cover the noise bandwidth of the comparators or the current term, which the estimate takes from
.noise alone.

### Errors-and-noise model

`vfc/model.py` predicts the converter from the physics of its loop. Each comparator trips at
V_high = tap_high*VDD + Vos_high or V_low = tap_low*VDD - Vos_low, the ramp currents are
k(I_ref)*I_ref with I_ref = (VIN - e(VIN))/R, and the period is

    T = C_ramp*integral(dV/I_charge) + C_ramp*integral(dV/I_discharge)
        + td_high*(1 + Ic/Id) + td_low*(1 + Id/Ic)

where each integral runs from V_low to V_high over the current's change with the ramp level, and
td is the comparator's delay at its own ramp slope plus the latch and switches' reversal, less
the compensation r*C. The model bench (`model` in `signoff/vfc.toml`) runs these block decks at
each corner through the sign-off's header and netlist, so the drawn blocks are extracted, and
types in no parameter:

| Deck | Gives |
|---|---|
| `benches/model/currents.sp` | R, the V-I error against VIN, and the source and sink mirror ratios against current at VDD/3, VDD/2 and 2*VDD/3 |
| `benches/model/ramp_load.sp` | the ramp capacitance with every ramp load in both switch states, the divider taps, the timing capacitor and its series resistance |
| `benches/model/comparators.sp` | each comparator's offset, and its delay from its trip point at the ramp slopes of seven inputs |
| `benches/model/reversal.sp` | the latch and switches' reversal at two currents, timed from the ramp's fitted lines with both comparators tripping as in the loop, and FB's step |
| `benches/jitter.sp` | each comparator's input noise and the ramp current's noise, for the jitter |
| `benches/fullscale.sp` | the whole converter on transistors at full scale, for the agreement row |

The model then predicts 101 inputs from VDD/150 to VDD/3 and writes them to `model_curve.csv`
in its run folder. The figures below are model figures from the model bench in the same
`signoff run` as the results table (2026-12-23), except the transistors' full scale:

| Figure | tt | slow | fast |
|---|---|---|---|
| Full scale, model | 235.87 kHz | 317.88 kHz | 179.45 kHz |
| Full scale, transistors | 235.28 kHz | 316.63 kHz | 179.04 kHz |
| Agreement, model_agreement | 0.25% | 0.39% | 0.23% |
| Nonlinearity, 101 inputs / the specification's 5 | 0.065 / 0.061% | 0.210 / 0.209% | 0.287 / 0.284% |
| Ratiometric error, VIN/VDD = 1/4 | 0.028% | 0.022% | 0.024% |
| Period jitter, estimated from .noise | 1.99 ns | 1.40 ns | 3.12 ns |
| Ramp capacitance | 10.61 pF | 9.40 pF | 11.88 pF |
| Comparator delay at full-scale slope, high / low | 21.6 / 25.3 ns | 21.5 / 26.9 ns | 18.3 / 21.3 ns |
| Latch and switch reversal, top / bottom | 1.9 / -0.8 ns | 1.8 / -0.5 ns | 2.2 / -0.2 ns |
| Compensation r*C | 23.2 ns | 17.1 ns | 30.7 ns |
| FB step at each reversal | 5.6 mV | 7.6 mV | 4.1 mV |

The model reads the compensated bow within 0.04% of the transistors at each corner (0.03%,
0.24% and 0.25% on the linearity bench). Its ratiometric error holds the delays and offsets in
seconds and volts while VDD moves, so it is an estimate of that row, not a simulation of it.
`make model-sweep` runs the same bench at the crossings
as well and writes `doc/model_sweep.rst`, misses included. Its run of 2026-12-23 over all 14
corners found the agreement at most 0.39% and the model's nonlinearity at most 0.29%, with no
miss.

## Getting started

You need these on the machine:

| Tool | Use |
|---|---|
| ngspice 45 | every bench |
| SKY130 kit (sky130A under `$PDK_ROOT`) | device models, Magic's device generators and the standard cells the benches load |
| Magic 8.3 | draws the comparators and the divider from `layout/` in batch, and extracts them |
| Netgen and KLayout | LVS and DRC inside the sign-off |
| `signoff` | the project's sign-off command, which draws nothing itself: it checks the layouts, runs the benches at each corner and judges every row |
| Python 3.11 with numpy, scipy, matplotlib and pytest | measurement scripts and their tests (`requirements.txt`) |

Two commands do the work:

    make sim     # the converter at the typical corner: VIN/VDD = 1/6 and full scale
    make test    # the layouts, the measurement tests, then signoff run on every configuration in signoff/

`make test` is what CI runs, through `.ci/run`, which checks the tools, builds the Python
environment in `build/venv` and prints `signoff/pending`. A whole run takes about 4 minutes on
8 cores.

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on
the pending list, and `make test` passes on it. `SIGNOFF FAIL` and `SIGNOFF ERROR` fail the build.
Every configuration in `signoff/` now ends `SIGNOFF PASS`.

These make targets run outside CI and record their results:

| Target | Runs | Result |
|---|---|---|
| `make layout` | each `layout/NAME.tcl` in batch Magic | `build/gds/NAME.gds` |
| `make pictures` | KLayout on the built GDS | `doc/layout_NAME.png` |
| `make crossings` | the block benches at the locked corners and the crossings | `doc/crossings.rst` |
| `make mismatch-corners` | fullscale with 30 mismatch samples at slow and fast | `build/mismatch-corners.log`, quoted above |
| `make jitter-check` | the converter with seeded threshold noise | `build/jitter-check.log`, quoted above |
| `make model-sweep` | the model bench at the locked corners and the crossings | `doc/model_sweep.rst` |
| `make datasheet` | the datasheet's runs, then its plots and characteristics table (needs a `make test` first) | `doc/datasheet_*.png`, `doc/characteristics.rst` |

While you work on one bench, run it alone at one corner:

    signoff sim signoff/vfc.toml linearity --corner tt

## Layout of the repository

| Path | Contents |
|---|---|
| `circuit/` | one SPICE subcircuit a block, and the top level `vfc.spice` that connects them and carries the ramp's wire estimate |
| `layout/` | one Magic Tcl script a drawn block |
| `benches/` | ngspice decks, one a row family, plus the block benches |
| `benches/model/` | the block decks that the model bench runs at each corner |
| `benches/fixture.spice` | the converter with its bench drive: VIN through 1 kOhm, EN from a kit inverter, IBIAS from 10 uA at VDD, OUT clocking a toggle flip-flop and 20 fF |
| `vfc/` | measurement code that the benches call after each run (`python3 -m vfc.post BENCH`), the errors-and-noise model (`model.py`) and its bench (`model_bench.py`), and the generators of the crossings table, the model sweep, the datasheet's plots and the layout pictures |
| `tests/` | pytest tests of the measurement code; `tests/cases/` holds the inputs they read, and `tests/faults/` the planted faults |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `sweeps/` | configurations that only make targets run (crossings, jitter check) |
| `doc/` | the datasheet (`datasheet.rst`), the design review table, the design failures, the generated crossings, model sweep and characteristics tables, the plots and the layout pictures |

Three faults are planted. `tests/faults/source_unit_narrow.patch` leaves the current source's PMOS
unit at half the width of the other REFP mirror units, and the converter's sign-off checks that
function_typical fails. `tests/faults/timing_cap_unit_typo.patch` types one MIM unit 15.19 um
square in place of 25.19 um. It moves the model's ramp capacitance from 10.61 to 9.79 pF at tt
(9.40 to 8.68 pF at slow) and the slow corner's full scale on transistors from 316.6 to
342.0 kHz, and the converter's sign-off checks that fullscale_frequency fails. `tests/faults/divider_short_unit.patch` draws one unit of the divider's
upper segment 30 um long in place of 41.35 um, and the divider's sign-off checks that both LVS and
divider_tap_error fail. This IP has no synthesised logic, so no logic fault applies.
