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
td*f_FS. To cancel most of it, the timing capacitor block places a 2.22 kOhm res_high_po resistor
r between RAMP, which the comparators, the switches and the clamp see, and the MIM units. RAMP
leads the capacitor by the capacitor's share of I*r, I*r*C/C_ramp, while it moves at I/C_ramp,
so each crossing comes r*C early, and the period is

    T = 2*C_ramp*(VHI - VLO)/I + 4*td - 4*r*C

where C is the MIM units' capacitance and C_ramp adds RAMP's own capacitance to it. Because r
tracks R, the compensation removes the same fraction of bow, about 0.5% of full scale, at every
corner. R*C is centred on the extracted macro with the compensation in place, so the
typical full scale sits near 235 kHz and the fast corner and the highest full scales keep about
the same margin, in mismatch sigmas, inside 250 kHz +-30%.

```
 VIN --[opamp]--> pass NMOS --+-- R 200k --> VSS          (vi_converter)
          ^-------------------+
               pass drain REFP
                               |
             current_source: cascoded LVT PMOS reference, source and copy in one row,
                             NMOS sink, steering switches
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
edge of OUT comes about three nominal periods after EN rises (3.0 at the fast corner), because
the V-I loop settles before the ramp reaches 2*VDD/3.

## Results

Every block of the converter is drawn in Magic, and `layout/vfc.tcl` draws the whole converter as
one macro, vfc, with its top-level wiring (see "The macro" below). `signoff/vfc.toml` lists vfc
with its layout, so every row whose bench holds the whole converter is simulated on the macro's
extracted netlist: function, nonlinearity, ratiometric error, full scale and its mismatch, first
edge, supply current and model agreement. The sign-off tool labels these rows "schematic"
because the benches' two standard cells have no layout. Three rows come from benches that take
the loop apart, which the macro's six pins do not allow: the jitter bench drives each comparator
alone, and the headroom and stability benches hold the ramp and open the V-I loop at FB. They run
on the nine extracted blocks joined by the bench, without the macro's top-level wiring, which
adds 7.9 fF to GATE, 5.4 fF to FB, 6.9 fF to REFP and 19.8 fF to RAMP; that stays listed in
`signoff/pending` (macro-block-benches).

The macro figures come from `signoff run signoff/vfc.toml` on 2026-12-24, with the layout as
committed, and equal those of the run of 2026-12-23. The schematic figures come from `signoff sim
signoff/vfc.toml function linearity ratiometric supply fullscale jitter startup headroom stability
model --schematic --corner tt,slow,fast` on 2026-12-23, with every block and the top level as
schematics and no wiring.
The shift is the extracted figure less the schematic's; the three rows marked extracted blocks
ran on the blocks, as said above.

| Row | Limit | tt: schematic / macro (shift) | slow | fast |
|---|---|---|---|---|
| function_typical, VIN/VDD = 1/6, tt | 112.5 to 137.5 kHz | 119.31 / 117.56 kHz (-1.75 kHz, -1.47%) |  |  |
| function, VIN/VDD = 1/6 | 75 to 175 kHz | 119.31 / 117.56 kHz (-1.75 kHz, -1.47%) | 161.73 / 159.00 kHz (-2.72 kHz, -1.68%) | 90.28 / 89.13 kHz (-1.14 kHz, -1.27%) |
| nonlinearity, endpoint fit | at most 1% | 0.108 / 0.022 % (-0.086 %) | 0.123 / 0.238 % (+0.115 %) | 0.307 / 0.220 % (-0.087 %) |
| nonlinearity_stretch, stretch | at most 0.3% | 0.108 / 0.022 % (-0.086 %) | 0.123 / 0.238 % (+0.115 %) | 0.307 / 0.220 % (-0.087 %) |
| ratiometric_error, VIN/VDD = 1/4 | at most 1% | 0.037 / 0.031 % (-0.007 %) | 0.072 / 0.071 % (-0.001 %) | 0.020 / 0.014 % (-0.006 %) |
| fullscale_frequency, VIN/VDD = 1/3 | 175 to 325 kHz | 239.15 / 235.18 kHz (-3.97 kHz, -1.66%) | 322.63 / 316.43 kHz (-6.20 kHz, -1.92%) | 181.66 / 179.03 kHz (-2.63 kHz, -1.45%) |
| fullscale_mismatch, 30 samples, sigma/mean | at most 2% | 0.84 / 0.98 % (+0.14 %) |  |  |
| period_jitter, estimated from .noise, extracted blocks | at most 4 ns | 2.25 / 2.03 ns (-0.21 ns) |  |  |
| first_edge, worst of full scale and VDD/150 | at most 5 periods | 1.85 / 2.10 (+0.24) | 1.29 / 1.51 (+0.22) | 2.64 / 3.01 (+0.37) |
| supply_current, full scale | at most 170 uA | 91.8 / 91.6 uA (-0.2 uA, -0.23%) |  |  |
| pass_saturation, VDS - VDSAT, extracted blocks | at least 0 mV | 418 / 417 mV (-1 mV) | 182 / 180 mV (-2 mV) | 671 / 671 mV (-0 mV) |
| vi_loop_phase_margin, extracted blocks | at least 45 deg | 72.1 / 69.2 deg (-2.9 deg) | 66.7 / 63.8 deg (-2.8 deg) | 76.1 / 73.1 deg (-3.0 deg) |
| model_agreement, model against transistors at full scale | at most 2% | 0.25 / 0.31 % (+0.06 %) | 0.39 / 0.48 % (+0.09 %) | 0.22 / 0.28 % (+0.06 %) |

Every row is met at every corner, the stretch row too without mismatch (with mismatch it fails
in some samples at the slow and fast corners), on the macro or, for the three rows marked, on
the extracted blocks. R*C and the compensation resistor are sized on the extracted macro, so the schematic runs 1.3 to 1.9% faster: it lacks
0.13 pF of wiring on RAMP at tt (63 fF in the timing capacitor, 20 fF between the blocks and the
rest in the blocks on RAMP) and 4 to 5 ns of each comparator's delay at full-scale slope (from
the model bench in both runs). Its slow full scale (322.6 kHz) sits close under the limit and
its fast bow (0.31%) just over the stretch row, which the specification judges on extracted
transistors only. The comparators' extracted delay lengthens the first edge, and the op-amp's
and V-I converter's own extracted wiring takes about 3 degrees of phase margin.

The corners are those of the specification's sign-off: tt (1.8 V, 27 C), slow (ss, 1.62 V, 0 C,
res and cap low) and fast (ff, 1.98 V, 70 C, res and cap high). Rows that the specification sets
at the typical corner alone were run there alone. The same run's supply bench reads 10.40 uA
at tt with EN low after running. That is almost all the IBIAS diode's 10 uA, which the bench feeds
from VDD, and the datasheet gives it at every corner.

Magic's extraction counts the metal 4 over each MIM top plate against the metal 3 bottom plate,
which the MIM layer shields in silicon. Each top plate is contacted by one 0.32 um strip, the
generator's smallest contact (ccov +1), which cuts the metal 4 over the MIM layer from 1454 to
68.0 um2 in the block. `signoff extract signoff/timing_cap.toml timing_cap` on 2026-12-23, with
the block drawn at both coverages, gave:

| Top-plate contact | Metal 4 over the MIM layer | Plate to BOT, extracted |
|---|---|---|
| inner 30% (ccov +30) | 1454.3 um2 | 180.1 fF |
| one 0.32 um strip (ccov +1) | 68.0 um2 | 61.0 fF |

The difference is 85.9 aF/um2 of metal 4, within 2.3% of the 84.03 aF/um2 that the kit's Magic
tech file gives metal 4 over metal 3. About 5.8 fF of the count remains (85.9 aF/um2 over
68.0 um2), 0.06% of the ramp capacitance. The strips' long edges also fringe onto the bottom
plate through the MIM layer, which the two extractions do not separate; read from the 2.3%
excess, that adds up to about 9 fF. The model bench gives full scale with the 5.8 fF taken off
its ramp capacitance, and the model sweep table prints it at every corner. The remainder stays
listed in `signoff/pending` (mim-plate-extraction).

### Full-scale margins

The eight MIM units are 25.18 um square and the compensation resistor is 2.22 kOhm (l=3.59 um),
sized on the extracted macro. The resistor balances the bows at slow and fast (+0.24% and
-0.22%). `make mismatch-corners` runs fullscale with 30 fixed-seed mismatch samples at the slow
and fast corners and at the highest crossing (ss, 1.98 V, 0 C, passives low), on the extracted
macro. The column without the MIM count moves each nominal by the model's shift at that corner
(+0.062% at slow and at ss, 1.98 V, 0 C, passives low, and +0.049% at fast, from the model
bench in `signoff run signoff/vfc.toml` and `make model-sweep`), since the count changes no
sample's spread. Its run on 2026-12-23 gave:

| Corner | Nominal, macro | 30 samples | Sigma | Margin, macro | Nominal without the MIM count | Margin without the count |
|---|---|---|---|---|---|---|
| slow | 316.43 kHz | 309.19 to 322.25 kHz | 3.41 kHz (1.08%) | 8.57 kHz under 325 kHz, 2.52 sigma | 316.63 kHz | 2.46 sigma |
| ss, 1.98 V, 0 C, passives low | 317.13 kHz | 310.69 to 322.22 kHz | 2.99 kHz (0.94%) | 7.87 kHz under 325 kHz, 2.63 sigma | 317.33 kHz | 2.56 sigma |
| fast | 179.03 kHz | 175.67 to 181.70 kHz | 1.59 kHz (0.89%) | 4.03 kHz over 175 kHz, 2.54 sigma | 179.12 kHz | 2.59 sigma |

Every one of the 90 samples is inside the window. Measured from the samples' mean instead of
the nominal run, the margins on the macro are 2.43, 2.54 and 2.63 sigma.

Every margin is under the design review's 3 sigma, and no centring reaches it at both ends with
these sigmas: the slow and fast corners stand 1.767 apart in a window of 325/175 = 1.857, so
3 sigma at both ends needs the slow and fast sigmas to add up to at most 1.69% of full scale,
against 1.96% here. The MIM units sit where the slow and fast margins balance. The sigmas are
estimates from 30 samples, whose standard error is about 13%: each new netlist draws new
samples, and the same runs on the macro with 25.17 um units gave 0.95, 0.83 and 0.81%, and on
the blocks under the schematic top level 0.82, 0.72 and 0.68% (see "Full-scale margins under 3
sigma on the macro" in the design failures). The margins stay listed in `signoff/pending`
(fullscale-margins).

The largest contributor to the spread is the signal mirror. The current source's own bench with
30 samples at slow (`signoff sim signoff/current_source.toml current_source_block --corner slow
--samples 30`, 2026-12-23) gives a sigma of 0.77% for the source against REFP and 1.13% for the
sink, and of 0.82% for their mean, which is what full scale follows. The same kind of run gives
1.55 mV and 1.90 mV of offset sigma for comparator_hi and comparator_lo (0.29% and 0.35% of the
0.54 V window), 1.24 mV for the op-amp in its loop (0.23% of full-scale VIN) and 0.19% for the
divider's window, about 0.54% together. These runs each draw their own samples, so they do not
add exactly to the converter's 1.08%. Bringing the slow and fast sigmas under 1.69% together
needs about 1.7 times the mirror's matched area, an estimated 2,000 um2 or more in the current
source, which the macro's 0.03 mm2 target does not leave. Halving the mirror's share needs four
times the gate area in each of the five matched units, and puts four times the capacitance on
REFP, which slows the reference at the minimum input's 60 nA and lengthens the first edge there.

### The macro

`layout/vfc.tcl` places the nine drawn cells and wires them with straps that the script draws,
with no router, and `make layout` builds the blocks first, then the macro. The macro is
210.02 x 141.50 um, 29,718 um2, under the 0.03 mm2 target (`signoff run
signoff/vfc_macro.toml`, figure vfc.area_um2, 2026-12-23).

![vfc macro](doc/layout_vfc.png)

- The op-amp runs along the bottom, with the current source and the V-I converter over it and
  the bias block at the left. The timing capacitor sits at the top between the two
  comparators, with the divider under its bottom-plate sheet, and the latch with the OUT
  buffer takes the top right corner.
- VSS and VDD form a ring round the blocks, on metal 4 at the sides (1.6 um, VSS outside) and
  metal 3 along the top and bottom. Each block's supply ring is strapped to it; the latch has
  its own VSS strap to the ring's right side.
- RAMP is one star from the capacitor's TOP: down on metal 2 to a metal 3 line under the
  current source's top ring, with branches to the switches and, on metal 2, to both
  comparators' inputs.
- VHI and VLO run straight from the divider's taps to the comparators on metal 2, under the
  capacitor's sheet, between VSS shields tied to the sheet, and neither runs beside DN, DNB,
  SET or RESET. VHI's shields run the 60 um between the blocks. VLO's 9 um run has its upper
  shield up to the comparator's pin, and its lower one up to the ramp's riser, which then runs
  beside VLO for the last 6 um into comparator_lo's input pair, whose two inputs lie 0.9 um
  apart inside the block.
- NB, PB, NCAS and PCAS leave the bias block as one metal 3 bus, with metal 4 drops to each
  block.

Pins, in um from the macro's lower left corner, as in the LEF:

| Pin | Layer | Position | Use |
|---|---|---|---|
| VDD | metal 4 | x 2.00 to 3.60 and 206.42 to 208.02, full height | power |
| VSS | metal 4 | x 0 to 1.60 and 208.42 to 210.02, y 1.20 to 140.30 | ground |
| VIN | metal 3 | right edge, y 25.93 to 26.27 | input |
| IBIAS | metal 3 | right edge, y 11.53 to 11.87 | input |
| EN | metal 3 | right edge, y 18.73 to 19.07 | input |
| OUT | metal 3 | right edge, y 129.22 to 129.62 | output |

`make layout` writes the LEF to `build/lef/vfc.lef` with Magic's `lef write -pinonly`, and
signoff's lef check passes it. What a chip must give the macro:

- supply decoupling on VDD beside the macro, which holds none of its own;
- IBIAS, 10 uA into the pin from the chip's reference;
- keep-out over the whole macro for the chip's routing: the macro uses metal 1 to 4 and the
  timing capacitor's metal 5, RAMP runs on metal 2 and 3 partly outside the capacitor's
  bottom-plate sheet, and the capacitor's metal 5 strap carries its top plates, so a chip wire
  over RAMP, VHI or VLO would couple straight into the ramp or a threshold;
- EN from a standard-cell output, low until VDD and IBIAS have settled.

The macro's own row is its standby current from VDD with EN low, while IBIAS is fed at 10 uA
from a source on its own supply, so that the figure is the macro's draw alone. The
specification sets no standby figure; the limit, 2 uA, keeps it under a fifth of the
reference's 10 uA, so that the reference sets the duty-cycled average at every corner. The
bench `benches/standby.sp` gives the same figure with IBIAS at 0 too, as a chip that powers
its reference down would see it. On the extracted macro (`signoff run signoff/vfc_macro.toml`,
2026-12-23):

| Standby current from VDD, EN low | tt | slow | fast |
|---|---|---|---|
| IBIAS fed at 10 uA (standby_current, at most 2 uA) | 0.275 uA | 0.214 uA | 1.78 uA |
| IBIAS at 0 | 0.021 uA | 0.0003 uA | 1.48 uA |

The top-level wiring on each net, from the macro's extraction in `signoff run signoff/vfc.toml`
(2026-12-23) less each block's own capacitance on the port that the net joins, read with the
model bench's netlist reader, is:

| Net | RAMP | VHI | VLO | GATE | FB | REFP | NB | PB | NCAS | PCAS | DN | DNB | SET | RESET | EN |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| fF | 19.8 | 13.8 | 1.8 | 7.9 | 5.4 | 6.9 | 20.2 | 29.3 | 23.1 | 17.4 | 17.1 | 16.0 | 4.5 | 34.8 | 74.8 |

Magic's antenna check, which the sign-off does not run, is `make antenna` (outside CI). On the
first wired macro it found one gate over the ratio: the op-amp's STAGE1 hold switch on the ENB
metal 3 track, which ran the block's whole length. The op-amp and the bias block now end
their inner tracks at their last device, and the check on the macro as built finds no
violation (`make antenna`, 2026-12-24).

### Drawn blocks

Each drawn block has a configuration of its own, `signoff/NAME.toml`, with zero DRC errors in the
kit's KLayout deck and in Magic's full rules, an LVS match, and one row on the block alone,
simulated on the extracted netlist at every corner. The extracted figures, area and wiring come
from `signoff run signoff/NAME.toml` in `make test` on 2026-12-23, and the schematic figures from
`signoff sim signoff/NAME.toml BENCH --schematic` on the same day. The op-amp, bias and
timing_cap rows were run again after the op-amp's and bias block's inner tracks were cut back
to their last device and the MIM units re-centred to 25.18 um, with `signoff run
signoff/NAME.toml` and `signoff sim signoff/timing_cap.toml timing_cap --schematic --corner
tt,slow,fast` on 2026-12-23.

| Block | Row | Limit | tt, schematic / extracted | slow | fast | Area | Wiring |
|---|---|---|---|---|---|---|---|
| opamp | opamp_loop_offset | at most 0.2 mV | 0.033 / 0.027 mV | 0.042 / 0.030 mV | 0.050 / 0.058 mV | 8920 um2 | 666 fF |
| bias | bias_line_error | at most 5% | 1.84 / 1.84% | 2.31 / 2.31% | 3.63 / 3.63% | 1067 um2 | 112 fF |
| current_source | current_source_mismatch | at most 0.5% | 0.084 / 0.082% | 0.095 / 0.098% | 0.162 / 0.161% | 5612 um2 | 609 fF |
| vi_converter | vi_converter_gain_error | at most 1% | 0.224 / 0.218% | 0.281 / 0.277% | 0.336 / 0.331% | 1013 um2 | 21 fF |
| divider | divider_tap_error | at most 0.25% | 0.070 / 0.071% | 0.094 / 0.097% | 0.063 / 0.057% | 927 um2 | 18 fF |
| comparator_hi | comparator_hi_delay | at most 30 ns | 14.7 / 19.9 ns | 16.9 / 22.2 ns | 9.4 / 14.3 ns | 714 um2 | 85 fF |
| comparator_lo | comparator_lo_delay | at most 30 ns | 21.3 / 23.6 ns | 24.1 / 26.3 ns | 16.6 / 19.1 ns | 1202 um2 | 138 fF |
| latch | latch_delay | at most 2 ns | 0.43 / 0.62 ns | 0.54 / 0.82 ns | 0.37 / 0.52 ns | 250 um2 | 47 fF |
| timing_cap | timing_cap_capacitance | 8.73 to 11.81 pF | 10.27 / 10.33 pF | 9.07 / 9.13 pF | 11.53 / 11.60 pF | 6036 um2 | 63 fF |

The op-amp's block row is VIN - FB in the V-I loop at VDD/150 and VDD/3, and its limit is a tenth
of the 2 mV random offset budget. The bias row compares each line's current (NB, PB, NCAS and
PCAS, each read through a copy of the unit that hangs on it) with its design value, and the
current source's row compares the source and sink with the REFP reference at 3 uA with the ramp at
VDD/3, VDD/2 and 2*VDD/3. The V-I converter's row is the change of I/VIN between VDD/150 and
VDD/3, the op-amp's offset included. The latch's row is the delay from SET or RESET to DN with
the switches' gates as its load, against the latch's 2 ns share of the loop's delay budget, and
the timing capacitor's row is its capacitance through the compensation resistor, within 15% of
10.27 pF. The comparators' delay is timed from the threshold crossing to the output at the
full-scale slope of 0.3 mV/ns, with the divider's 40 kOhm on the threshold input and the latch's
NOR input as the load, against the loop's 30 ns delay budget at the slow corner.

The matched devices stand in common-centroid or interdigitated rows with dummies at the ends
and guard rings:

| Block | Arrangement |
|---|---|
| opamp | input pair as eight 8 um fingers in ABBA ABBA between dummies; folded sinks and mirror load in ABBA between dummies; Miller capacitor as four 20 um MIM units and its resistor as four res_high_po segments in their own ring |
| bias | IBIAS diode and its PB copy in one NMOS row of w=4 l=2 units with a dummy at each end; the two NCAS diode units with the PCAS copy between them; the two PB diode units with the NCAS copy between them in their own n-well, with dummies |
| current_source | REFP reference, source unit and copy as two 10 um fingers each in one A B C C B A row under their cascodes, dummies at both ends, in one n-well; NMOS reference and sink in an A B B A row with dummies |
| vi_converter | the 200 kOhm resistor as ten 20 kOhm res_high_po units in one row with a dummy strip at each end; the pass device as four fingers beside its FB end |
| divider | nine units in one row with a dummy at each end, placed so that each segment's centroid falls on the row's centre |
| comparator_hi | NMOS pair as one row of eight 4 um fingers (INN, INP, INP, INN, INN, INP, INP, INN) with a dummy at each end, over an interdigitated LVT mirror load |
| comparator_lo | LVT PMOS pair in its own n-well on TAIL, as two cross-coupled rows of eight 7.5 um fingers with dummies |
| latch | one PMOS row over one NMOS row in its own p-tap ring, routed in a four-track channel |
| timing_cap | eight MIM units in a 2 x 4 array on one metal 3 sheet, each top plate contacted by one 0.32 um strip on its bridge side, facing pairs bridged on metal 4 and joined by a metal 5 H-tree rooted at the array's centre, so every unit sees the same wiring; the compensation resistor between two dummy strips in its own p-tap ring under the sheet, in the gap between the middle columns, reached through a hole in the sheet; below metal 3 every shape lies within 5 um of the centre line and 14 um of the bottom edge, apart from TOP's metal 2 stub 0.5 um past that edge, so the rest of the area under the sheet is free for routing on metal 2 and below |

The nine blocks add up to 25,741 um2, and the macro that holds them to 29,718 um2. The pictures
are drawn by `make pictures` from the built GDS.

| opamp | bias | current_source |
|---|---|---|
| ![opamp](doc/layout_opamp.png) | ![bias](doc/layout_bias.png) | ![current_source](doc/layout_current_source.png) |

| vi_converter | divider | comparator_hi |
|---|---|---|
| ![vi_converter](doc/layout_vi_converter.png) | ![divider](doc/layout_divider.png) | ![comparator_hi](doc/layout_comparator_hi.png) |

| comparator_lo | latch | timing_cap |
|---|---|---|
| ![comparator_lo](doc/layout_comparator_lo.png) | ![latch](doc/layout_latch.png) | ![timing_cap](doc/layout_timing_cap.png) |

### Crossings

`make crossings` runs the headroom, comparator headroom, stability, comparator, current-source,
fullscale and startup benches at the locked corners and at the crossings that the
specification's ranges allow (ss and ff at each supply and temperature extreme against the
passives, sf and fs at 1.62 V, and tt with each passive extreme), and writes the generated table
doc/crossings.rst. The fullscale and startup benches run on the extracted macro; the others on
the extracted blocks that they join. The margins come from net voltages and measuring replicas
in the benches, since extraction renames the devices. Its run on 2026-12-24 met every row that
those benches carry at every crossing, and every pair, tail, cascode and the pass device kept at
least 50 mV over VDSAT. The thinnest are the source cascode (58.5 mV at fs, 1.62 V, 70 C,
passives low) and the source unit (65.6 mV at ss, 1.98 V, 0 C, passives low), whose split is set
by the PCAS diode's width. The highest full scale is 317.1 kHz at ss, 1.98 V, 0 C, passives low,
and the lowest phase margin is 54.0 degrees at fs, 1.62 V, 70 C, passives low.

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
| 0 / 0 mV | 0.281 mV/ns | 0.006 ns | 0 ns | numerical floor |
| 1.00 / 1.00 mV | 0.281 mV/ns | 8.46 ns | 8.73 ns | 3.1% |

The estimate reads 3.1% high, inside the 20% that the design review asks of it. The run covers
about 117 periods at full scale, tt, built from the nine extracted blocks, since the noise
sources sit in series with the divider's taps inside the converter (`make jitter-check` on
2026-12-24). The check covers the estimate's threshold terms and their weighting. It does not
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
in its run folder. The model bench lists vfc in its cells, so its transistor run is the extracted
macro, and it adds the ramp's top-level wiring from the macro's extraction: the capacitance on
RAMP less each block's own on the port that joins it. The figures below are model figures from
the model bench in the same `signoff run` as the results table's macro column (2026-12-23),
except the transistors' full scale:

| Figure | tt | slow | fast |
|---|---|---|---|
| Full scale, model | 235.91 kHz | 317.96 kHz | 179.53 kHz |
| Full scale, model, without the MIM count | 236.04 kHz | 318.16 kHz | 179.62 kHz |
| Full scale, transistors (macro) | 235.18 kHz | 316.45 kHz | 179.04 kHz |
| Agreement, model_agreement | 0.31% | 0.48% | 0.28% |
| Nonlinearity, 101 inputs / the specification's 5 | 0.057 / 0.053% | 0.204 / 0.203% | 0.265 / 0.263% |
| Ratiometric error, VIN/VDD = 1/4 | 0.024% | 0.016% | 0.020% |
| Period jitter, estimated from .noise | 2.01 ns | 1.41 ns | 3.09 ns |
| Ramp capacitance | 10.60 pF | 9.39 pF | 11.87 pF |
| Ramp's top-level wiring, from the macro | 19.8 fF | 19.8 fF | 19.8 fF |
| Comparator delay at full-scale slope, high / low | 21.7 / 24.6 ns | 21.7 / 25.2 ns | 17.8 / 22.2 ns |
| Latch and switch reversal, top / bottom | 2.0 / -1.1 ns | 1.9 / -0.6 ns | 2.2 / -0.4 ns |
| Compensation r*C | 22.9 ns | 16.9 ns | 30.2 ns |
| FB step at each reversal | 4.6 mV | 6.2 mV | 3.3 mV |

The model reads the compensated bow within 0.05% of the transistors at each corner (0.022%,
0.238% and 0.220% on the linearity bench against 0.053%, 0.203% and 0.263% at the same five
inputs). Its ratiometric error holds the delays and offsets in seconds and volts while VDD
moves, so it is an estimate of that row, not a simulation of it. `make model-sweep` runs the
same bench at the crossings as well and writes `doc/model_sweep.rst`, misses included. Its run
of 2026-12-24 over all 14 corners, on the extracted macro, found the agreement at most 0.48%
and the model's nonlinearity at most 0.26%, with no miss; the full scale without the MIM count
is at most 318.4 kHz, at ss, 1.98 V, 0 C, passives low.

## The respiration code

A gated counter, `rtl/counter.sv`, turns OUT into a respiration code: the number of OUT edges in
a gate of 2^gate_log2 cycles of the chip's 32.768 kHz reference. It is synthesisable
SystemVerilog and is placed in the chip's own logic beside the macro.

| Port | Direction | Description |
|---|---|---|
| clk_ref | in | The chip's 32.768 kHz reference |
| rst_n | in | Asynchronous reset, active low |
| vfc_clk | in | The converter's OUT |
| gate_log2[3:0] | in | Gate of 2^gate_log2 reference cycles, clamped to 4..12 (0.49 ms to 125 ms) |
| duty | in | 0: the converter runs continuously; 1: the counter powers it only around each gate |
| vfc_en | out | Drives the converter's EN |
| code[15:0] | out | OUT edges in the last gate |
| valid | out | High for one reference cycle when code is renewed |

A 16-bit Gray count runs on vfc_clk and is held in a register, so the word that clk_ref samples
through a two-flop synchroniser changes by one bit per edge. The code is the difference of two
samples one gate apart, modulo 2^16. In continuous mode the gates follow each other, so no edge
is lost and each gate's quantisation error carries into the next. In duty-cycled mode a frame is
two gates long: vfc_en rises 42 reference cycles before the gate (40 to settle, the first edge at
minimum input taking about 1 ms, and 2 for the synchroniser) and falls with the strobe at its
end. A gate shorter than 42 cycles (gate_log2 below 6) leaves no time to settle, so vfc_en then
stays high and the counter works as in continuous mode. rst_n is asserted asynchronously and
released through two flip-flops on clk_ref, and vfc_en stays low until two cycles after the
release, so the Gray register leaves reset while vfc_clk is still.

Connect the counter to the macro with two wires:

- OUT to vfc_clk. OUT is characterised into one dfxtp_1 clock pin and 20 fF, 21.8 fF in all. In
  the routed counter vfc_clk is the input of one clkbuf_16 (7.4 fF), so keep the wire from OUT
  under about 14 fF.
- vfc_en to EN. vfc_en is a standard-cell output, as EN needs.

Feed clk_ref from the chip's reference and give rst_n a low pulse at power-up, after VDD and
IBIAS have settled. Read code when valid is high.

`signoff/vfc.toml` judges the counter by three benches, whose rows are locked in
`signoff/counter.limits.toml`:

- `counter` (`python3 -m vfc.counter_bench`, no process corner): a self-checking testbench in
  Icarus around `rtl/vfc_model.sv`, a real-number model of the converter whose frequency, start-up
  and period jitter come from a table that `python3 -m vfc.model_table` writes from the
  errors-and-noise model at tt. It runs on the RTL and on the flow's synthesised netlist with the
  kit's functional cell models, from random phases of the two clocks, and checks each code
  against the model's edges, the sum of the codes exactly, both wrap-arounds, gate_log2 at 3, 4,
  12 and 15, both modes, duty and reset toggled mid-gate, and that the word entering the
  synchroniser changes by at most one bit per vfc_clk edge. The kit's functional models give
  combinational cells no delay, so the netlist is also read to check that every first-stage
  input comes from a vfc_clk flip-flop. A reset test fails on any unknown output after reset.
- `counter_flow` (`flow/counter_flow.sh`, no process corner): the kit's stock OpenROAD flow for
  sky130hd in `build/counter_flow`, with clk_ref constrained at 1 MHz and vfc_clk at 500 kHz, no
  clock groups, a 10 ns set_max_delay on the Gray bus into the synchroniser, and slack read at
  the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a 5% derate.
- `counter_cosim` (every corner): ngspice's d_cosim runs the RTL in Icarus, clocked by the
  extracted macro's OUT, and the post script compares each code with OUT's rising edges counted
  in the same gate. To keep a corner within a few minutes it runs in continuous mode at full
  scale with a 16-cycle gate of a 524.288 kHz reference, sixteen times the chip's, with the same
  RTL.

The counter's rows from `signoff run signoff/vfc.toml` on 2026-12-24 (the co-simulation on the
extracted macro):

| Row | Limit | Figure |
|---|---|---|
| counter_bench, failed checks, RTL (2 seeds) and synthesised netlist (6 seeds) | at most 0 | 0 |
| counter_reset, outputs unknown after reset, RTL and netlist | at most 0 | 0 |
| counter_setup_slack_slow, 5% derate, Gray-bus bound included | at least 0 ns | 8.457 ns |
| counter_setup_slack_fast | at least 0 ns | 9.511 ns |
| counter_hold_slack_slow | at least 0 ns | 0.403 ns |
| counter_hold_slack_fast | at least 0 ns | 0.146 ns |
| counter_route_violations | at most 0 | 0 |
| counter_cosim, largest code error, tt / slow / fast | at most 1 count | 0 / 0 / 0 |

The worst setup path at both corners is the Gray-bus bound itself, from gray_q[2] into
sync_meta[2], and the next worst path has 796 ns to spare. The co-simulation's three gates
read 8, 7 and 7 edges at tt, 9, 10 and 10 at slow and 5, 6 and 5 at fast, and the codes equal
them. Its duty-cycled case, `make cosim-duty` (VDD/30 at tt, 64-cycle gates of the same
524.288 kHz reference), read codes of 3, 3 and 3 against 3, 3 and 3 edges on 2026-12-24, with
vfc_en falling after each gate and rising 42 cycles before the next.

The converter's model for the bench reads the errors-and-noise model at tt. Its start-up, from
the first ramp out of the clamp to the upper threshold, is 1.06 periods at full scale, where the
startup bench reads 2.10, because the V-I loop's own settling after EN is not in the blocks'
figures. The counter's 40 settling cycles (1.22 ms) cover both.

The counter on sky130hd takes a 96 x 96 um die (0.0092 mm2), with 6,106 um2 of cells (646 in all,
100 of them flip-flops) in a core of 8,217 um2, from the same flow run. The datasheet's
respiration code section gives the code against the input, the resolution of each gate and the
duty-cycled supply current.

## Getting started

You need these on the machine:

| Tool | Use |
|---|---|
| ngspice 45 | every bench |
| SKY130 kit (sky130A under `$PDK_ROOT`) | device models, Magic's device generators and the standard cells the benches load |
| Magic 8.3 | draws the nine blocks and the macro from `layout/` in batch, writes the macro's LEF and runs its antenna check |
| Netgen and KLayout | LVS and DRC inside the sign-off |
| `signoff` | the project's sign-off command, which draws nothing itself: it checks the layouts, runs the benches at each corner and judges every row |
| Python 3.11 with numpy, scipy, matplotlib and pytest | measurement scripts and their tests (`requirements.txt`) |
| Icarus Verilog 13 | the counter's testbenches, and its co-simulation through ngspice's d_cosim (`ivlng`) |
| OpenROAD-flow-scripts at `$FLOW_HOME`, with Yosys and OpenROAD | the counter through the stock sky130hd flow |

Two commands do the work:

    make sim     # the converter at the typical corner: VIN/VDD = 1/6 and full scale
    make test    # the layouts, the counter's flow, the measurement tests, then signoff run on every configuration

Both build the Python environment in `build/venv` from `requirements.txt` when it is missing,
and `make sim` draws the layouts that it simulates first. `make test` is what CI runs, through
`.ci/run`, which checks the tools and prints `signoff/pending`. On 2026-12-24 `.ci/run` took 24.0 minutes
on 8 cores in a fresh clone with an empty HOME, with the whole converter simulated on its
extracted macro, the counter's flow and its co-simulation at three corners.

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on
the pending list, and `make test` passes on it. `SIGNOFF FAIL` and `SIGNOFF ERROR` fail the build.
Every configuration in `signoff/` now ends `SIGNOFF PASS`.

These make targets run outside CI and record their results:

| Target | Runs | Result |
|---|---|---|
| `make layout` | each `layout/NAME.tcl` in batch Magic, the blocks first, then the macro and its LEF | `build/gds/NAME.gds`, `build/lef/vfc.lef` |
| `make antenna` | Magic's antenna check on the built macro | `build/layout/vfc/antenna.log`, quoted above |
| `make pictures` | KLayout on the built GDS, with the macro's blocks named | `doc/layout_NAME.png` |
| `make crossings` | the block benches at the locked corners and the crossings | `doc/crossings.rst` |
| `make mismatch-corners` | fullscale with 30 mismatch samples at slow, fast and ss, 1.98 V, 0 C, passives low | `build/mismatch-corners.log`, quoted above |
| `make jitter-check` | the converter with seeded threshold noise | `build/jitter-check.log`, quoted above |
| `make model-sweep` | the model bench at the locked corners and the crossings | `doc/model_sweep.rst` |
| `make cosim-duty` | the counter co-simulated in duty-cycled mode at VDD/30 at tt | `build/cosim-duty.log`, in the datasheet |
| `make datasheet` | the datasheet's runs, then its plots and tables (needs a `make test` first) | `doc/datasheet_*.png`, `doc/characteristics.rst`, `doc/code_characteristics.rst` |

While you work on one bench, run it alone at one corner:

    signoff sim signoff/vfc.toml linearity --corner tt

## Layout of the repository

| Path | Contents |
|---|---|
| `circuit/` | one SPICE subcircuit a block, and the top level `vfc.spice` that connects them |
| `rtl/` | the gated counter (`counter.sv`) and the converter's SystemVerilog model with its generated table |
| `flow/` | the counter's configuration and SDC for the stock flow, and `counter_flow.sh`, which runs it |
| `layout/` | one Magic Tcl script a drawn block, `vfc.tcl` for the macro, in `layout/common/` the drawing helpers that they share, and in `layout/checks/` the macro's antenna check |
| `benches/` | ngspice decks, one a row family, plus the block benches, and the counter's Icarus testbenches and co-simulation top |
| `benches/model/` | the block decks that the model bench runs at each corner |
| `benches/fixture.spice` | the converter with its bench drive: VIN through 1 kOhm, EN from a kit inverter, IBIAS from 10 uA at VDD, OUT clocking a toggle flip-flop and 20 fF |
| `vfc/` | measurement code that the benches call after each run (`python3 -m vfc.post BENCH`), the errors-and-noise model (`model.py`) and its bench (`model_bench.py`), the counter's bench runner (`counter_bench.py`) and flow reader (`flow_report.py`), the model table's generator (`model_table.py`), and the generators of the crossings table, the model sweep, the datasheet's plots and tables and the layout pictures |
| `tests/` | pytest tests of the measurement code; `tests/cases/` holds the inputs they read, and `tests/faults/` the planted faults |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `sweeps/` | configurations that only make targets run (crossings, jitter check) |
| `doc/` | the datasheet (`datasheet.rst`), the design review table, the design failures, the generated crossings, model sweep and characteristics tables, the plots and the layout pictures |

Five faults are planted. `tests/faults/source_unit_narrow.patch` draws and lists the current
source's PMOS unit at half the width of the other REFP mirror units, in the schematic and the
layout script alike, so LVS still matches. The converter's sign-off checks that function_typical
fails (81.75 kHz on the macro at tt in `signoff run signoff/vfc.toml` on 2026-12-23), and the
current source's own sign-off that current_source_mismatch fails (about 48% at every corner).
`tests/faults/timing_cap_unit_typo.patch` types one MIM unit 15.18 um square in place of
25.18 um, again in both files; the converter's sign-off checks that fullscale_frequency fails,
and in the same run it read 341.8 kHz at slow and 193.7 kHz at fast on the macro.
`tests/faults/divider_short_unit.patch` draws one unit of the divider's upper segment 30 um
long in place of 41.35 um, and the divider's sign-off checks that both LVS and divider_tap_error
fail. `tests/faults/macro_ramp_via_missing.patch` leaves out of `layout/vfc.tcl` the via that
joins the current source's RAMP port to the ramp star, and the macro's sign-off checks that LVS
fails. No row catches it by value: the timing capacitor is never charged, so the converter gives
no clock, and the function bench on the patched macro found no OUT edge, which the sign-off
counts as a run that gave no value rather than a catch (`signoff run signoff/vfc.toml` with the
fault listed, 2026-12-23). Crossing VHI and VLO at the comparators was tried first on the
schematic, for a slip that a row could catch, but its function bench had not finished after
15 minutes, so it was not kept. `tests/faults/counter_gray_xor.patch` keeps the counter's count
in binary and forms the Gray word for the synchroniser as a XOR of it, the slip of design review
DR-17. The converter's sign-off checks that counter_bench fails, after the fault's build has
synthesised the patched RTL again with `flow/counter_flow.sh synth`. In the run above it gave
72,110 failed checks: 15 synchroniser inputs that the netlist check found fed by logic, and the
RTL runs' word monitor, which sees a zero-width intermediate word each time Icarus settles the
XOR. The gate-level runs gave none, because the kit's functional models give combinational cells
no delay.
