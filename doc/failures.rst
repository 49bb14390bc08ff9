Design failures
===============

Each entry is a failure met while the first cut was built, with its cause and the fix that
is now in the circuit or bench. Figures are schematic, from the block's own bench or from a
scratch deck where that is said.

Opamp folding sinks in triode
   The pair's drains sat at 0.126 V because the NMOS cascodes (w=1 l=2) were too narrow
   for NCAS. The cascodes were widened to w=8 l=2, and the folding nodes now sit near 0.25 V.

Opamp systematic offset
   VIN - FB read -0.17 to -0.30 mV because the top mirror ran at VSD close to VDSAT
   (-2 mV of margin at the slow corner) with 1.65 uA. Longer folding sinks (l=12) cut the
   mirror current to 0.75 uA, and the error is now +0.05 to +0.08 mV (headroom bench).

Opamp pair in triode at VIN = VDD/150
   With its bulk on its source, the W/L of 8 pair had a VSG of only 0.37 V at the fast
   corner and sat at VSD = VDSAT. The pair's bulks now go to VDD, which raises VSG by about
   0.25 V and gives 250 mV of margin.

Opamp PMOS cascode in triode at the fast corner
   The shared PCAS line sits about 0.1 V too low for the opamp's mirror (VSD 0.08 to 0.14 V
   against a VDSAT of 0.21 V). A local LVT diode on an NB copy now sets that cascode gate.

Opamp driver fighting the gate clamp in power-down
   With EN low the first-stage output floats, and the Miller capacitor couples it low when
   GATE is clamped, so the driver turned on. A PB-gated header now turns the second stage
   off, and the power-down current is 10.0 uA (the IBIAS diode alone).

REFP clamp leakage
   The REFP pull-up leaked 0.66 nA at the fast corner, 1.2% of the smallest signal current,
   with l=1. It is now l=4 and leaks 0.095 nA.

Narrow PMOS cascode in the current source
   Cascodes of w=1 to 4 at l=1 left the source unit at VSD of 0.2 to 0.3 V at the slow
   corner, 3 to 5% low and out of saturation near the ramp top. A w=20 l=1 cascode near weak
   inversion holds the ratio at 0.986 at the slow corner, flat up to 1.15 V.

Sink dump node out of the ramp window
   A PMOS diode set the sink's dump node at 0.536 V at the slow corner and 1.29 V at the
   fast one, outside VDD/3 to 2*VDD/3. An NMOS follower from VDD now holds it at 0.72 to
   1.14 V.

PMOS ramp switch drop
   At w=1 the charging switch dropped 56 mV at the slow ramp top, leaving the source
   cascode 39 mV of margin. At w=2 it drops 28 mV and the margin is 66 mV.

False current reversal in the current-source bench
   Trapezoidal ringing in the capacitor current crossed zero at each step, so the reversal
   time read wrong. The bench uses the gear method.

Toggle flip-flop flipping between clock edges
   The function bench's dfxtp_1 lost its state a few nanoseconds before OUT rose, at every
   corner, and the toggle check failed. The kit cell's internal nodes hold less charge than
   ngspice's default charge tolerance (1e-14 C), so their integration error went unchecked.
   Every bench now runs with chgtol=1e-16, and the flip-flop toggles once per period.

Comparators drawing current in power-down
   With EN low the comparators' tails and gain-stage loads are off, so the first-stage and
   gain-stage outputs floated and the output inverters could conduct (47 uA in comparator_lo
   at the fast corner, from a block bench). Each comparator now takes EN and holds both nodes
   at a rail while it is low. The startup bench reads 10.0 uA with EN low at tt and slow and
   11.5 uA at fast, where 1.5 uA is leakage.

Mirror ratio drifting with the signal current
   With a plain diode as the REFP reference, the reference unit ran at VSD = VSG while the
   current source's units sat at a cascode-set VSD, so the source-to-reference ratio moved
   from 1.006 at 60 nA to 0.991 at 3 uA. The linearity bench read 0.94% at the slow corner. A
   low-voltage cascode on PCAS in the reference matches the VSDs, and the figure is now 0.69%.

Slow DC sweeps in the jitter bench
   With the cascoded reference, every DC operating point of the V-I loop needs gmin stepping,
   so the bench's 50 uV trip-point sweeps took minutes. The bench now finds each trip point
   with a 1 mV sweep and then a 40 uV sweep across 2.4 mV around it. The transient benches
   are not affected.

Pass device short of headroom at sf, 1.62 V and 0 C
   With slow PMOS at 0 C the reference unit (w=10 l=10) needed VSG = 0.99 V, so REFP sat at
   0.628 V over FB's 0.540 V and the pass device kept only 40 mV over VDSAT (headroom bench,
   crossings). Every REFP mirror unit is now w=20 l=10. L, which sets the current mismatch,
   is unchanged, and the pass margin at that crossing is 137 mV.

comparator_lo pair near triode at fs, 1.62 V and 70 C
   The LVT load (w=6 l=6) sat D at 0.679 V with the pair's tail at 0.822 V, so the pair kept
   35 mV over VDSAT. A load of w=7.5 l=5, with the gain stage widened to w=1.65 to keep its
   current, lowers D and leaves 84 mV. The delay at full-scale slope rose from 21.4 to
   23.5 ns at tt on the schematic.

Source cascode out of saturation at the ramp top
   Once the headroom bench held the ramp at VHI plus 20 mV, the PMOS source's cascode read
   -70 mV of margin at ff, 1.62 V and 70 C, while its unit kept 209 mV. A PCAS diode of w=2
   in place of w=1 moves that headroom to the cascode (54 mV there), and a 4 um switch in
   place of 2 um cuts its drop to under 20 mV. The cost is the source unit at ss, 1.98 V,
   0 C and low passives, which keeps 32 mV. No split of the 0.52 V left at 1.62 V gives both
   devices 50 mV at every crossing, because PCAS sits a fixed voltage below VDD while the
   ramp top moves with VDD and the unit's VDSAT with the signal current.

Sink unit short of headroom at 1.98 V and 0 C
   At VLO less 20 mV the NMOS sink unit kept 42 mV over VDSAT at ff and ss, 1.98 V, 0 C,
   with 300 mV spare on its cascode. An NCAS diode of l=6 in place of l=4 raises NCAS, and
   the unit now keeps 95 mV with the cascode at 90 mV or more.

Opamp first stage floating high in power-down
   STAGE1 rose to VDD with EN low, so after enable GATE waited about 3 us for the first stage
   to pull STAGE1 back before it slewed. A switch now ties STAGE1 to a small replica of the
   driver, biased by a quarter-microamp copy of IBIAS, while EN is low. The first edge came
   at 2.07, 1.46 and 2.87 nominal periods (tt, slow, fast) and now comes at 1.77, 1.26 and
   2.52, with 0.3 uA more in power-down.

Jitter-check transient stalled at the enable edge
   The seeded noise sources stepped every 100 ns from time zero, so a step fell on the
   enable edge at 1 us and the time step collapsed there. A 37 ns delay on both sources
   moves their steps off it.

Opamp offset from the STAGE1 hold switch
   The first hold switch was an LVT PMOS of l=0.35. While off, with its gate at VDD and the
   replica node 0.16 V below, it leaked 4.4 nA into STAGE1 at the fast corner, and VIN - FB
   at VDD/150 rose from 0.05 to 0.27 mV (headroom bench). A standard-threshold PMOS of l=1
   leaks far less, and the error is 0.053 mV again.

Attempts at the stretch nonlinearity
------------------------------------

The specification's stretch row asks for an endpoint-fit nonlinearity of at most 0.3% at every
corner, extracted. Each attempt below is recorded whether it was kept or not. Its figures have
comparator_hi, comparator_lo and the divider extracted and the other blocks schematic, which the
sign-off tool labels "schematic".

Loop delay bowing the transfer curve
   The comparators take 14 to 28 ns (extracted, over the corners) from a threshold crossing to
   the current reversal. Each reversal overshoots by I*td/C and costs 2*td, which bows the
   transfer curve by about td*f_FS. Without compensation the linearity bench read 0.48% at tt,
   0.75% at slow and 0.26% at fast, and full scale was 235.3, 316.8 and 179.0 kHz, with
   30-sample sigmas of 2.74 kHz at slow and 1.31 kHz at fast (3.0 and 3.1 sigma inside the
   window). Measured with `signoff sim signoff/vfc.toml linearity fullscale --corner
   tt,slow,fast -j 3` on 2026-12-23.

Attempt 1, a resistor in series with the timing capacitor (kept, meets the stretch row)
   A res_high_po resistor of 2.26 kOhm at 27 C (w=0.69 l=3.68) now sits inside the timing
   capacitor block, between its TOP port and the eight MIM units. The comparators, the
   switches and the clamp see TOP, which leads the capacitor by I*r, so each crossing comes
   about r*C early. Because r tracks R, the compensation removes the same fraction of bow at
   every corner, about 0.50%. r was sized from the slow and fast bows so that their residuals
   are equal and opposite. A first size of 2.1 kOhm removed 0.47% everywhere and left +0.28%
   at slow and -0.21% at fast.

   The compensation shortens every period by about 4*r*C, about 2% of full scale, so the MIM
   units went from 24.94 to 25.19 um square in the same change. That holds the slow and fast
   full scales the same number of mismatch sigmas from their limits. The stretch row is met at
   every corner, and every mismatch sample of both corners stays inside 175 to 325 kHz.

   ======  ==========  ============  ==========  ===============  ============  =============
   Corner  Bow before  Residual bow  Full scale  Sigma, 30        Margin        Margin in
                                                 samples                        sigmas
   ======  ==========  ============  ==========  ===============  ============  =============
   tt      0.48%       -0.029%       235.3 kHz   1.91 kHz
   slow    0.75%       +0.243%       316.6 kHz   2.79 kHz         8.4 kHz       3.01 under
                                                 (0.88%)          (2.58%)       325 kHz
   fast    0.26%       -0.246%       179.0 kHz   1.33 kHz         4.0 kHz       3.03 over
                                                 (0.74%)          (2.30%)       175 kHz
   ======  ==========  ============  ==========  ===============  ============  =============

   Measured with `signoff sim signoff/vfc.toml linearity fullscale --corner tt,slow,fast -j 3`
   on 2026-12-23. The residual's sign is that of the largest deviation from the end-point line,
   so slow is still under-compensated and fast over-compensated. The compensation removes the
   same fraction at every corner, so the 0.49% between the slow and fast bows, which comes from
   the comparators' delay spread over the corners, remains. No single r leaves less than half
   of it (about 0.245%) at both ends.

   Every binding row is still met at tt, slow and fast with the compensation in place, and
   `make crossings` finds no new miss. Before the model bench landed, `signoff run
   signoff/vfc.toml -j 3` ended SIGNOFF OPEN with the model's agreement row as its only open
   item. With the model in place, `signoff run signoff/vfc.toml` on 2026-12-23 ends SIGNOFF PASS.

Supply bench too short at the fast corner
   The supply bench averaged i(vdd) between OUT's second and sixth rising edges within 36 us,
   and at the fast corner's 179 kHz the sixth edge comes at about 38.6 us, so the bench gave no
   value there. It now runs for 44 us. The row is set at the typical corner, where the figure
   stays 81.8 uA; the bench reads 80.5 uA at slow and 87.0 uA at fast (`signoff sim
   signoff/vfc.toml supply --corner tt,slow,fast`, 2026-12-23).

Errors-and-noise model
----------------------

Reversal bench with idle comparators
   The first reversal deck turned the ramp inside the window, so neither comparator tripped,
   and FB moved by only 0.05 mV at each reversal against 5 to 10 mV in the converter. The
   comparators' switching on the shared bias lines is what kicks the V-I loop. The deck now
   turns the ramp one measured comparator delay after each crossing, so both comparators trip
   as they do in the loop, and FB steps by 5.6, 7.6 and 4.1 mV (tt, slow, fast). The model's
   agreement moved by at most 0.03%.

Compensation read as a negative reversal
   With the series resistor in place the reversal deck read the latch and switches at -21 to
   -31 ns, because RAMP's fitted lines meet r*C early. The model now takes r and C from the
   timing capacitor alone and keeps the compensation as its own term, and the latch and
   switches read 1.8 to 2.2 ns at the top turn.

Comparator faults that no row caught by value
   Two slips in comparator_hi were tried as the fault that moves a model figure: the gain-stage
   load drawn at w=4 (10 uA in place of 5 uA) and the gain device at twice its length. In the
   converter the first raised the model's upper comparator delay at tt only from 21.5 to
   22.2 ns and its offset by 2.3 mV, and the linearity bench read 0.50, 0.84 and 0.29%
   (tt, slow, fast), inside 1%. At the slow corner the comparator then had no DC trip point
   within 20 mV, so the block row and the model bench failed there for want of a value rather
   than on a figure. The planted fault is a typed MIM unit instead, which fullscale_frequency
   catches by value. Both comparator runs were `signoff sim` on a patched copy on 2026-12-23.

Drawing every block
-------------------

These failures were met while the op-amp, bias, V-I converter, current source, latch and
timing capacitor were drawn. Figures are from each block's own configuration unless another
run is named.

Bias copies in other model bins
   The PB line's half-width NMOS copy (w=2) and the PCAS line's quarter-width copy (w=1)
   fall in other model bins than the w=4 unit, so on the schematic the line currents ran 4 to
   13% and 8 to 24% low, and bias_line_error read 14.6, 24.1 and 8.3% (tt, slow, fast). Each
   ratio is now made of whole units: a full NB unit feeds two PB diode units, a full PB unit
   feeds two NCAS diode units, and a copy of one NCAS unit feeds the PCAS diode. The row now
   reads 1.8, 2.3 and 3.6%. The bias draws 27.5 uA in place of 20 uA, and the converter's
   supply current at tt rose from 81.8 to 91.8 uA. Series stacks of units were tried first and
   ran 6 to 20% low through body effect.

Source cascode short of headroom after the bias correction
   With PCAS fed its full 2.5 uA, the source cascode kept 43.7 mV over VDSAT at ff, 1.62 V,
   70 C and 42.7 mV at fs, 1.62 V, 70 C, passives low, under the design review's 50 mV, while
   the source unit rose to 76 mV at ss, 1.98 V, 0 C, passives low (headroom bench, schematic).
   The PCAS diode's width moves about 7 mV from one to the other for each 0.1 um: at 3 um the
   unit fell to 15 mV, at 2.4 um it kept 48 mV and the cascode 73 mV. It is now 2.25 um.
   The current source's dump keeper and the bias bench's replica are copies of that diode, so
   they were widened with it, after bias_line_error read 9.0 to 12.6% with the copies left at
   2 um.

Headroom probes lost on extracted blocks
   The headroom bench read VDS and VDSAT of named devices, which extraction renames. It now
   takes VDS from the schematic's net names, which the extracted netlist keeps, and VDSAT from
   a replica kit device in the bench, driven at the same terminal voltages by unity-gain
   sources. At tt, slow and fast on the schematic every margin agreed with the old probes
   within 1 mV.

Resistors extracted as generic poly
   The op-amp's GDS was written after Magic's full DRC check, which dropped the resistors'
   implant, so they extracted as res_generic_po. The GDS is now written before the check.

MIM plates shorted or split in the op-amp
   Metal 3 painted over the Miller capacitor's units replaced their top plates, which share
   that plane, and a metal 4 bar crossed the bottom-plate contacts. The joints are now on
   metal 3 only in the gaps, and one metal 4 bar above the array joins the two columns, which
   the generator had left as two top-plate nets.

Routing shorts and spacing in the op-amp and bias
   Metal 2 risers from the NMOS and PMOS rows shared a column and shorted EN to NB and PB to
   PCAS, so the PMOS row is offset by 0.6 um and the script reports risers that come too
   close. Via landings stuck 15 nm out of 0.3 um metal 3 tracks (m3.2), and resistor units at
   1.5 um pitch left narrow RPM gaps (rpm.1a). The tracks are 0.34 um wide and the resistors
   stand at the divider's 1.17 um pitch.

Current-source stacks split in LVS
   Each finger's unit-to-cascode node was a net of its own, so the stacks did not match the
   schematic, and a via1 under a cascode's source bar shorted it to the drain. A metal 2 track
   now joins each unit's drain nodes, and that point has a via2 only.

False operating point in the current-source benches
   An ideal 3 uA sink on REFP gave an operating point with REFP at -930 kV at the slow corner,
   and benches/current_source.sp read 0.08 uA there. Both benches now set a nodeset of VDD/2
   on REFP. With the source extracted, the SET reversal was timed from the wrong zero crossing
   (about -200 ns), so it is now sought after 300 ns.

MIM top plate reached from above
   Via4 and metal 4 drawn on a generated unit's top plate failed Magic's rules between
   subcells. Facing plates are now bridged on metal 4 in the gap between them, with the via
   there.

Timing capacitor read high by extraction
   With the generator's full top-plate contact, the extracted capacitance at the fast corner
   was 12.03 pF against the block row's 11.81 pF. Magic's tech file puts the MIM layer in a
   plane of its own and counts the metal 4 contact over each plate against the metal 3 bottom
   plate (84 aF/um2), which the MIM plate shields in silicon. Contacting each top plate over
   its inner 30% left 184 fF of wiring, about 150 fF of it the same count. Each top plate is
   now contacted by one 0.32 um strip, the generator's smallest contact coverage (ccov +1):
   the plate net's extracted wiring fell from 180.1 to 61.0 fF (`signoff extract
   signoff/timing_cap.toml timing_cap` at both coverages), of which about 6 fF is still the
   count. That remainder is listed in `signoff/pending` (mim-plate-extraction).

Latch metal spacing
   Notches between two via2 pads on one riser and between via1 and via2 pads on drain jogs
   broke the metal 2 and metal 3 spacing rules. Risers and jogs are now as wide as their
   pads.

Comparator bench without a trip at the slowest slope under mismatch
   With 30 mismatch samples at the slow corner (`signoff sim signoff/vfc.toml comparator
   --corner slow --samples 30`), one sample gave no value: comparator_hi's offset there was
   +4.3 mV, and the slowest ramp ran only 3 mV past its threshold, so the output never rose.
   The slowest ramp now runs 10 mV past the threshold, over 4 us.

Drawing the macro
-----------------

These failures were met while `layout/vfc.tcl` placed and wired the nine drawn cells. Figures
are from `signoff run signoff/vfc_macro.toml` and from Magic on the built macro.

Blocks placed off their floorplan
   getcell placed a child by the outline stored in the cell, which Magic had not brought up
   to date for a cell read back from disk, so blocks landed several microns from their
   places and straps missed their ports. Each block is now placed by its origin, with the
   offset worked out from the outline read from the saved cell, and every strap end is read
   from the child's port label in the macro's coordinates.

Antenna ratio on the op-amp's hold switch
   Magic's antenna check on the built macro (extraction with every parasitic left out, then
   `antennacheck`) found one violation: the gate of the op-amp's STAGE1 hold switch on the
   ENB metal 3 track, at a ratio of 3655 against the rule's 2738, because the track ran the
   whole length of the block's row. The op-amp and the bias block now run only their port
   tracks to the cell's edge and end each inner track at its last device, and the check
   finds no violation.

Full-scale margins under 3 sigma on the macro
   The design review asks each of the three full-scale margins to keep at least 3 sigma of 30
   mismatch samples, on the extracted macro and with the remaining MIM count removed: slow and
   ss at 1.98 V, 0 C, passives low under 325 kHz, and fast over 175 kHz. Three centrings were
   run with `make mismatch-corners`, all on 2026-12-23, each giving slow, ss and fast:

   1. 24.97 um MIM units, the nine blocks extracted under the schematic top level, before the
      timing capacitor's top plates were cut to one strip: 3.57, 3.80 and 3.53 sigma (sigma
      0.82, 0.72 and 0.68% of full scale).
   2. 25.17 um units on the extracted macro: 2.77, 2.89 and 2.87 sigma (sigma 0.95, 0.83 and
      0.81%).
   3. 25.18 um units, the best balance of the second run's margins: 2.52, 2.63 and 2.54 sigma
      (sigma 1.08, 0.94 and 0.89%).

   The nominal full scales moved by less than 0.3% from one run to the next, but each new
   netlist draws new samples, and the sigmas moved by 10 to 14% between the last two, about
   the standard error of a sigma from 30 samples. The window then leaves no centring with
   3 sigma at both ends: the slow and fast corners stand 1.767 apart, the window 325/175 =
   1.857, so 3 sigma at both needs the slow and fast sigmas to add up to at most 1.69% of
   full scale, against 1.96%. The signal mirror gives most of the sigma; taking the rest
   (comparators, op-amp and divider, about 0.54%) as it is, the mirror's matched area would
   have to grow about 1.7 times, an estimated 2,000 um2 or more, which the macro's 0.03 mm2 target
   does not leave. The centring stays at the third run's balance, and the margins stay
   listed in `signoff/pending` (fullscale-margins).


Counter's state freed before vfc_en
   The first counter took rst_n straight to every clk_ref register. A release close to a
   clk_ref edge can free the state register a cycle before vfc_en, and the sequencer then
   waits in its settling state with the converter off, for good, reading every code as 0.
   The hazard was found by reading the RTL against the flow's reset timing, not by a failing
   run. rst_n is now released to the clk_ref registers through two flip-flops, and the SDC
   leaves the pin untimed.

XOR-combined Gray word silent at gate level
   The logic fault that forms the Gray word as a XOR of a binary count gave no failure in the
   gate-level runs, because the kit's functional models put the unit delay on flip-flops
   alone, so the XOR never glitches. The kit's timing models with an SDF from OpenSTA apply
   the delays, but the XOR's pulses are narrower than the gates' own delays and Icarus filters
   them. The counter bench now also reads the synthesised netlist and fails each
   synchroniser input that does not come from a vfc_clk flip-flop (15 of 16 under the
   fault). The RTL runs catch the fault too, because Icarus settles the XOR in more than one
   step and the word monitor sees a zero-width intermediate word.

Co-simulation cut short by the reset synchroniser
   The reset synchroniser delays vfc_en by two reference cycles, so the third strobe of the
   co-simulation came 0.5 us after its 175 us stop, and the tt run gave two gates. The deck
   now stops at 180 us.
