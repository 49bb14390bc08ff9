Design review
=============

The plan was reviewed before any circuit was drawn. Each finding below was worked as a concrete
failing case, and the plan was changed to fix it. The last column names the bench or test that
now covers the case.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Slow corner, VIN = 0.54 V: a standard pfet_01v8 reference diode needs VSG of about 1.26 V,
       so the pass drain falls below its source and full scale drops to about 135 kHz.
     - Serious
     - Every PMOS in the analog path is pfet_01v8_lvt. The pass device is nfet_01v8_lvt.
     - headroom bench (row pass_saturation and the pair and tail margins) at every corner
   * - DR-2
     - ss transistors with low passives at 0 C reach about 328 kHz, over the 325 kHz limit, and
       the first locked corners missed that case.
     - Serious
     - R*C is centred at 2.08 us with the ramp's parasitics. The slow corner is ss, 1.62 V, 0 C,
       passives low and the fast corner ff, 1.98 V, 70 C, passives high.
     - fullscale and function benches at every corner
   * - DR-3
     - VIN = 10.8 mV: a PMOS pair over a plain mirror load is in triode, leaving about 10 mV of
       error at the opamp input.
     - Serious
     - The opamp's first stage is folded, with the pair's drains near 0.2 V.
     - headroom bench (vin_error_mv and the opamp pair margins), linearity bench
   * - DR-4
     - A jitter estimate of sqrt(2)*sigma/slope undercounts by sqrt(3), because the lower
       crossing sets two ramps of each period.
     - Serious
     - The estimate is sqrt(2*sigma_H^2 + 4*sigma_L^2)/slope plus the current-noise term.
     - unit tests of the estimator (tests/test_measure.py), jitter bench
   * - DR-5
     - pfet_01v8_lvt matches at 10.9 mV*um, not 5.9, and the signal path has three mirror
       pairings, so 50 um2 mirrors give about 1.5% each.
     - Serious
     - Mirror devices of 100 um2 or more, opamp offset target 2 mV, opamp unity-gain frequency
       near 0.5 MHz.
     - fullscale bench with 30 mismatch samples, stability bench at minimum input
   * - DR-6
     - The comparator's first stage swings about 0.4 V on 20 fF with 110 uS, which takes 22 ns,
       so td is about 30 ns and the stretch row is out of reach as planned.
     - Minor
     - td is budgeted at 30 ns, and the allowance is stated as 1%/f_FS at the fastest corner.
     - comparator bench (delay against ramp slope), linearity bench at every corner
   * - DR-7
     - A toggle flip-flop runs at half of OUT's frequency, so the function rows would read
       62.5 kHz.
     - Minor
     - The function bench prints twice the frequency at Q and checks that Q toggles once per
       OUT period.
     - unit tests of the toggle measurement, function bench
   * - DR-8
     - With the IBIAS diode switched off while EN is low, the bench's 10 uA source has no path
       and the operating point fails.
     - Minor
     - The IBIAS diode stays connected, and only the gate lines of its copies are switched.
     - startup bench prints ibias_off_v with EN low

Review at the first cut
-----------------------

The landed first cut was reviewed again, run on the schematic at the locked corners and at the
crossings of the specification's ranges. No row failed. The findings below are its thin places,
with the fixes that are now in the circuit and benches.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-9
     - tt, full scale: the jitter bench held DN low, so the sink path, whose noise density is
       4.3 times the source's, never entered the estimate. The current noise was taken from
       25 kHz, leaving out flicker, and the comparator noise was referred over its output
       pole (about 12 MHz) instead of the bandwidth that its delay sets. The bench printed
       1.17 ns.
     - Serious
     - The ramp current's noise is taken in both DN states, from 10 Hz, and each ramp sums its
       own state's noise over half a period. Each comparator's input-referred noise is weighted
       by a window of its measured delay at full-scale slope, a noise bandwidth of 1/(2*td).
       The estimate is now 2.02 ns at tt with every block extracted, and a transient with
       1 mV of seeded noise on each threshold measured 8.22 ns against 8.69 ns predicted.
     - unit tests of the weighting (a dropped ramp, a factor of 2 in the window), jitter bench,
       `make jitter-check`
   * - DR-10
     - Fast corner: no block and not the top level put a wire estimate on RAMP, so 0.24 pF of
       wiring and extraction would have failed fullscale_frequency.
     - Serious
     - The top level carries 75 fF on RAMP. R*C was re-centred on the extracted comparators
       and divider (MIM units of 24.94 um in place of 25.08 um).
     - fullscale at slow and fast, both margins printed in the README
   * - DR-11
     - Slow and fast full scale sat 2.5 and 3.1 mismatch sigma inside their limits.
     - Serious
     - Re-centred on the extracted blocks so that both ends sit the same number of sigmas
       inside the window. With 30 samples and the delay compensation in place the margins are
       3.01 sigma at slow (sigma 0.88%) and 3.03 sigma at fast (0.74%), and every sample is
       inside the window. No limit moved.
     - `make mismatch-corners` (fullscale, 30 samples at slow and fast)
   * - DR-12
     - sf, 1.62 V, 0 C, passives low left the pass device 40 mV, and fs, 1.62 V, 70 C left
       comparator_lo's pair 35 mV. The current source's cascodes and switches had no margin
       printed at the ramp's extremes.
     - Serious
     - The headroom bench holds the ramp at VHI plus and VLO less a 20 mV overshoot and prints
       the source's and sink's unit and cascode margins and switch drops. REFP mirror units of
       W/L 2, a comparator_lo load of W/L 1.5, a wider PCAS diode and a longer NCAS diode
       keep 50 mV on every pair, tail, cascode and the pass device at every crossing but one:
       the source unit kept 32 mV at ss, 1.98 V, 0 C, passives low. With the bias lines built
       from whole units and a PCAS diode of 2.25 um, every margin now keeps at least 58.5 mV
       at every crossing with all blocks extracted.
     - headroom bench at the crossings (`make crossings`, doc/crossings.rst)
   * - DR-13
     - Fast corner: STAGE1 floated to VDD in power-down, so GATE waited about 3 us after EN
       before slewing, and the first edge came at 2.87 nominal periods.
     - Minor
     - A switch ties STAGE1 to a biased replica of the opamp's driver while EN is low. The
       first edge now comes at 1.76, 1.26 and 2.51 periods (tt, slow, fast).
     - startup bench at every corner and at the crossings
   * - DR-14
     - The highest full scale over the crossings is ss, 1.98 V, 0 C, passives low, above the
       locked slow corner, and FB steps by several millivolts at each reversal.
     - Minor
     - Both are columns of the crossings table, and the fullscale bench prints FB's step.
     - `make crossings`, fullscale bench

Review of the revised plan
--------------------------

The revised plan (ramp wiring, re-centring, drawn blocks, crossings and delay compensation) was
reviewed again by arithmetic alone.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-15
     - Slow corner: a compensation td_c = r*C follows R*C, so it removes the same fraction of
       bow at every corner. Against bows of 0.69%, 0.44% and 0.22% (slow, tt, fast), a single
       size leaves about +-0.24%, and extraction widens the spread.
     - Serious (stretch row)
     - r is sized from the extracted slow and fast bows, and the residual bow is printed at
       every corner. With 2.26 kOhm the extracted residuals are +0.243% at slow, -0.029% at tt
       and -0.246% at fast, inside the stretch row's 0.3%.
     - linearity bench at every corner, attempts recorded in the design failures
   * - DR-16
     - Slow corner: the compensation shortens every period by 4*r*C, so full scale rises by
       about 2% everywhere and the slow margin falls to about one sigma.
     - Minor
     - The compensation lands with MIM units of 25.19 um in place of 24.94 um, which leaves
       3.0 sigma at both slow and fast.
     - fullscale with 30 samples at slow and fast, both margins printed in the README

Review of the drawn core and of the plan beyond the specification
-----------------------------------------------------------------

The landed design, with comparator_hi, comparator_lo and the divider extracted, was run again
from a clean clone and held against runs that the project does not make (full scale at twelve
corners, 30 mismatch samples at the highest crossing, eleven-point nonlinearity, recovery from
overrange and EN toggles). No new fault was found in the landed work. The plan for drawing
every block, the macro and the respiration code was then reviewed. DR-18 is closed by the
macro, and DR-17 and DR-19 to DR-21 by the counter and its benches.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-17
     - The Gray word is a combinational XOR of a binary count, or the timing constraints
       declare the two clocks asynchronous. At 0x7FFF to 0x8000 a glitch sampled by clk_ref
       flips Gray bit 14, and neither Icarus nor a zero-skew co-simulation shows it.
     - Serious
     - The Gray count is a register on vfc_clk feeding the two-flop synchroniser. The SDC has
       no clock groups and bounds the Gray bus at 10 ns with set_max_delay, and the flow's
       setup slack at both corners is that bound's (8.46 ns at slow and 9.51 ns at fast in
       `signoff run signoff/vfc.toml` on 2026-12-24).
     - counter bench: its word monitor on the RTL and on the synthesised netlist, and its
       check that every first synchroniser stage takes a vfc_clk flip-flop; the flow's slack
       rows; the logic fault counter_gray_xor, which the counter bench catches with 72,110
       failed checks in the same run
   * - DR-18
     - With vfc drawn, the model bench's own transistor run keeps the schematic top level and
       a ramp wire estimate that is gone, so the model and its reference agree while both
       miss the macro.
     - Serious
     - The model bench lists vfc in its cells, so its transistor run is the extracted macro,
       and takes the ramp's top-level wiring from the macro's extraction: the capacitance on
       RAMP less each block's own on the port that joins it, 19.8 fF. In `signoff run
       signoff/vfc.toml` on 2026-12-23, model_agreement read 0.31, 0.48 and 0.28% at tt,
       slow and fast.
     - model_agreement against the extracted macro at every corner, and the model sweep
       (`make model-sweep`) at the crossings
   * - DR-19
     - The duty-cycled supply figure left out the IBIAS diode, which stays on while EN is low
       (10.3 uA at tt), so it read about 44 uA against 48.8 uA.
     - Serious
     - The figure is I_off + duty*(I_on - I_off), with I_off from the supply bench run with EN
       low. For gate_log2 = 9, EN is high 554 of 1024 cycles, and the supply bench's 91.58 uA
       on and 10.40 uA off at tt give 54.3 uA (`signoff run signoff/vfc.toml`, 2026-12-24).
     - supply bench (idd_off_ua with EN low after running) and the datasheet's duty-mode table
   * - DR-20
     - gate_log2 = 13 at the slow corner counts 79,150 edges, which a 16-bit difference reads
       as 13,614. Gates of 16 and 32 cycles are too short for 40 settling cycles.
     - Minor
     - gate_log2 is clamped to 4..12, and vfc_en stays high when a gate is shorter than the 42
       cycles before it (40 to settle and 2 for the synchroniser).
     - counter bench at gate_log2 = 3, 4, 12 and 15, and in duty mode at 4
   * - DR-21
     - A 16-cycle gate of the 32.768 kHz reference is 488 us, so three gates take about
       15 minutes a corner in co-simulation.
     - Minor
     - counter_cosim runs the same RTL with a 524.288 kHz reference and a 16-cycle gate in
       continuous mode, and says so in its log. The duty case at VDD/30 is `make cosim-duty`.
       In `signoff run signoff/vfc.toml` on 2026-12-24 a corner took 5.8, 7.4 and 4.6 minutes
       at tt, slow and fast on the extracted macro, beside the other benches.
     - counter_cosim at every corner
   * - DR-22
     - The REFP diode sat in vi_converter and its copies in current_source, in another well and
       guard ring, so the ratio that sets full scale had no common centroid, and its gradient
       errors appear in no run.
     - Minor
     - The REFP unit, its cascode and its power-down clamp moved into current_source, in one
       common-centroid PMOS row with the source and copy units. Before the drawing,
       function and fullscale at tt read 117.59 and 235.28 kHz, the same as before the move.
     - current_source's own row (current_source_mismatch) on its extracted netlist at every
       corner

Review of every block drawn
---------------------------

The design review's "Review of every block drawn" held the nine extracted blocks against runs
that the project does not make, and reports one finding, taken up here.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-23
     - Magic's extraction counts the metal 4 over each MIM top plate against the bottom plate,
       which the plate shields in silicon: about 150 fF of the timing capacitor's 184 fF of
       wiring. R*C was centred on that netlist, so silicon would run about 1.4% faster than
       every signed-off full scale.
     - Serious
     - Each top plate is contacted by one 0.32 um strip, the generator's smallest contact
       (ccov +1). The plate net's extracted wiring fell from 180.1 to 61.0 fF, of which about
       5.8 fF is still the count (85.9 aF/um2 over 68.0 um2 of metal 4), listed in
       `signoff/pending` as mim-plate-extraction. The model gives full scale with the count
       removed, 0.05 to 0.06% higher. The MIM units were re-centred on the extracted macro at
       25.18 um. The three margins came out at 2.52, 2.63 and 2.54 sigma (slow, ss at 1.98 V,
       0 C, passives low, and fast) on the macro, and 2.46, 2.56 and 2.59 with the count
       removed, under the 3 sigma asked: the window leaves no centring with 3 sigma at both
       ends at these sigmas, and the best balance stands (see the design failures and
       `signoff/pending`, fullscale-margins).
     - `make mismatch-corners` on the extracted macro (2026-12-23), with the model bench's
       full scale without the count in the same sign-off and in `make model-sweep`

