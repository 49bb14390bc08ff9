Ratiometric voltage-to-frequency converter
==========================================

The converter turns a voltage that is a fraction of the supply into a clock whose frequency is
proportional to that fraction. You feed it VIN from VDD/150 to VDD/3, and OUT runs from about
5 kHz to about 250 kHz. It is meant for the bridge amplifier of a respiration belt, which runs
from the same supply, so a change of VDD moves VIN and the thresholds together and cancels. The
design is SKY130 at 1.8 V, for 1.62 to 1.98 V and 0 to 70 C, and it needs a 10 uA bias current
and an enable.

The core is the 555 timer's relaxation loop. A V-I converter makes I = VIN/R with a 200 kOhm
res_high_po resistor. Cascoded mirrors charge and discharge a cap_mim_m3_1 timing capacitor
with +I and -I, and two comparators reverse the current when the ramp reaches VDD/3 and
2*VDD/3 from a resistor divider. The period is 2*C*(VDD/3)/I, so

::

   f = 3*VIN / (2*R*C*VDD)

The comparators and the latch reverse the current some 20 to 28 ns after each threshold
crossing, which would bow the transfer curve by about 0.25% to 0.75% of full scale. A
2.22 kOhm res_high_po resistor in series with the MIM units, inside the timing capacitor
block, makes each crossing come r*C early and removes about 0.5% of that bow at every
corner, because r tracks R.

The converter is not trimmed. R*C is centred on the extracted macro with the compensation in
place, so that the fast corner and the highest full scales keep about the same margin, in
mismatch sigmas, inside the specification's 250 kHz +-30%: about 2.5 sigma of 30 samples at
both ends (``make mismatch-corners``, 2026-12-23).

Block diagram
-------------

::

   VIN --[opamp]--> pass NMOS --+-- R 200k --> VSS          (vi_converter)
            ^-------------------+
                 pass drain --> cascoded LVT PMOS reference (REFP)
                                 |
               current_source: cascoded PMOS source, NMOS sink, steering switches
                                 |  DN (discharge) / DNB
     divider VHI -> comparator_hi -> RESET --+--> latch --> OUT
     divider VLO -> comparator_lo -> SET  ---+      |
                                 RAMP <------------- timing_cap (r in series with the MIM units)
   IBIAS 10 uA --> bias --> NB, PB, NCAS, PCAS      EN --> every block

The opamp holds the pass device's source at VIN, so the current in R is VIN/R, and the pass
device's drain feeds the reference that the source and sink mirrors copy. The latch steers
the ramp current. The comparators are continuous-time, an NMOS-input pair for the upper
threshold and a PMOS-input pair for the lower one, each followed by a gain stage and an
inverter.

Ports
-----

====== ============== ================== ===========================================
Port   Direction      Range              Description
====== ============== ================== ===========================================
VDD    supply         1.62 to 1.98 V     Shared with the bridge amplifier
VSS    ground         0 V                Ground
VIN    analog input   VDD/150 to VDD/3   Bridge amplifier output, into a gate
IBIAS  analog input   10 uA into the pin Bias current into an NMOS diode to VSS
EN     digital input  0 or VDD           High runs the converter, low powers it down
OUT    digital output 0 or VDD           Rail-to-rail clock, high while the ramp falls
====== ============== ================== ===========================================

Electrical characteristics
--------------------------

.. include:: characteristics.rst

Application circuit
-------------------

Connect VIN to the bridge amplifier's output, and run the bridge and its amplifier from the
VDD that supplies the converter. The output frequency then depends on VIN/VDD alone, and the
ratiometric error in the table is what remains of a supply change. VIN drives the opamp's
input gate and draws no DC current. The characterisation drives it through 1 kOhm.

Feed IBIAS with 10 uA from the chip's reference into the pin. The pin is the drain and gate of
an NMOS diode to VSS, and every bias line of the converter copies it. The diode stays
connected while EN is low, so the reference always sees its load. The characterisation feeds
IBIAS from a 10 uA source at VDD.

Hold EN low until VDD and IBIAS have settled, then drive it high with a standard-cell output.
The characterisation drives EN from a sky130_fd_sc_hd__inv_1 and raises it 5 us after VDD and
IBIAS are applied.

OUT is sized to clock one sky130_fd_sc_hd__dfxtp_1 through 20 fF of wire, which is the load in
every testbench. The function testbench wires that flip-flop as a toggle and checks that its Q
changes exactly once in every OUT period, so you can count OUT directly with standard cells.
A count of OUT over a fixed gate time is proportional to VIN/VDD.

Power-down
----------

While EN is low, the ramp is clamped to VSS, the latch is held in its charge state and OUT is
low. Every bias line is switched off except the IBIAS diode and a small hold bias in the
opamp. The supply current in the table's power-down row is therefore almost all the 10 uA of
IBIAS, which the testbench feeds from the same VDD, and leakage adds to it at the fast corner.

Start-up
--------

When EN rises, the V-I loop settles while the ramp charges from 0 V to 2*VDD/3, which is twice
the normal swing, so the first rising edge of OUT comes at least one output period after EN.
The following periods are regular. The table gives the delay in nominal periods (4 us at full
scale, 200 us at VDD/150) at both inputs and every corner. It is longest at the fast corner,
whose output is the slowest.

.. figure:: datasheet_startup.png

   EN and OUT at full scale at the typical corner, from the startup testbench on the
   extracted macro. Run A of the table,
   ``signoff sim signoff/vfc.toml linearity model startup fullscale --corner tt,slow,fast --samples 0 -j 3``, made by ``make datasheet`` on 2026-12-24.

Transfer function and linearity
-------------------------------

The loop delay from a threshold crossing to the current reversal adds four delays to every
period, and the compensation takes off four times r*C. What remains is a bow with its peak
near the middle of the range, which follows the comparators' delay spread over the corners:
the slow corner is still under-compensated and the fast corner over-compensated, by about the
same amount. The transistors are simulated at the five
inputs that the specification names, and the errors-and-noise model fills in the curve between
them from block simulations at the same corner.

.. figure:: datasheet_transfer.png

   Output frequency against VIN/VDD at the three corners. The circles are the transistors
   (linearity testbench, extracted macro), and the
   lines are the errors-and-noise model at 101 inputs (model testbench). Run A,
   ``signoff sim signoff/vfc.toml linearity model startup fullscale --corner tt,slow,fast --samples 0 -j 3``, made by ``make datasheet`` on 2026-12-24.

.. figure:: datasheet_endpoint_error.png

   Deviation from the line through the end points, in percent of full scale, with the
   specification's 1% limit and the 0.3% stretch goal. The circles are the transistors
   (extracted macro) and the lines the model.
   Run A, ``signoff sim signoff/vfc.toml linearity model startup fullscale --corner tt,slow,fast --samples 0 -j 3``, made by ``make datasheet`` on 2026-12-24.

The stretch goal of 0.3% is met at every corner on the nominal netlist, with the least margin at
the fast corner. With mismatch it fails in some samples at the slow and fast corners.
The model's own sweep of 101 inputs at the locked corners and at the crossings of process,
supply, temperature and passives is in the model sweep table (`make model-sweep`), misses
included.

Full scale over temperature and supply
--------------------------------------

Nothing in the loop compensates R*C, so the full scale falls as the res_high_po resistor's
positive temperature coefficient raises R. The sweep's slope is close to the kit's +514 ppm/C
for that resistor. The supply sweep holds VIN at VDD/3, as the bridge does, and shows how
well the supply cancels at full scale. The ratiometric error row holds the same property at
VIN/VDD = 1/4 at every corner.

.. figure:: datasheet_fullscale.png

   Full-scale frequency at the typical process against temperature at 1.8 V (run B,
   ``signoff sim signoff/vfc.toml fullscale --corner tt --at temp=0,27,70 --samples 0 -j 3``)
   and against supply at 27 C with VIN = VDD/3 (run C, ``signoff sim signoff/vfc.toml
   fullscale --corner tt --at vdd=1.62,1.8,1.98 --samples 0 -j 3``), on the
   extracted macro. Made by ``make datasheet`` on 2026-12-24.

Period jitter
-------------

ngspice has no periodic noise analysis, and its devices make no noise in a transient, so the
period jitter is an estimate from .noise. The jitter testbench refers each comparator's noise
to its input and weights it by a window as long as the comparator's delay at the full-scale
slope, which gives a noise bandwidth of 1/(2*td). The ramp current's noise is taken from 10 Hz
in both states of the steering switches and summed over each half period. A period contains
the upper crossing twice and the lower one four times, because the lower turning point sets
both the falling and the next rising ramp, so

::

   sigma_T = sqrt(2*sigma_H^2 + 4*sigma_L^2) / slope

with the current term added in quadrature. The model repeats the sum with its own delays and
slope, from the same block spectra.

You should read the estimate with these limits in mind:

- The two ramps' current noise is taken as uncorrelated, which the estimate cannot check.
- ``make jitter-check`` runs the converter with seeded noise of 1 mV rms in series with each
  divider tap and compares the measured period spread with the formula. On 2026-12-24, with
  every block extracted, the formula read 3.1% high. That check covers the
  threshold terms and their weighting only.
- The comparators' noise bandwidth and the current term come from .noise alone, and no
  transient checks them.

The specification sets period jitter at the typical corner, so the jitter testbench runs
there alone. The model gives its estimate at every corner, and you can see in the table that
it is highest at the fast corner, still under the specification's limit.

.. figure:: datasheet_jitter.png

   Period jitter at full scale by source, estimated from .noise. The blue bars come from the
   jitter testbench (run D, ``signoff sim signoff/vfc.toml jitter --corner tt --samples 0``,
   every block extracted), and the orange bars from the
   model at the typical corner (run A, ``signoff sim signoff/vfc.toml linearity model startup fullscale --corner tt,slow,fast --samples 0 -j 3``). Made by ``make datasheet`` on 2026-12-24.

Respiration code
----------------

You can turn OUT into a respiration code with the gated counter ``rtl/counter.sv``, which is
placed in the chip's logic beside the macro. It counts OUT's rising edges in a gate of
2^gate_log2 cycles of the chip's 32.768 kHz reference and gives the count on code[15:0], with a
one-cycle strobe on valid. Connect OUT to vfc_clk and vfc_en to EN. The README gives the ports.

The count runs in Gray code on OUT, and the reference samples it through a two-flop
synchroniser, so a sample is never more than one edge out. The code is the difference of two
samples one gate apart, modulo 2^16. In continuous mode (duty low) the gates follow each other,
so an edge that one gate misses is counted in the next, and the codes of a run add up to every
edge. gate_log2 is clamped to 4..12, so the longest gate of 125 ms still fits 16 bits at the
slow corner's full scale.

In duty-cycled mode (duty high) the counter powers the converter only around each gate, in a
frame of two gates. vfc_en rises 42 reference cycles before the gate, which leaves 40 cycles
(1.22 ms) for the first edge at minimum input (about 1 ms) and 2 for the synchroniser, and
falls with the strobe that ends the gate. A gate shorter than 42 cycles leaves no time to
settle, so for gate_log2 of 4 and 5 vfc_en stays high and the counter runs as in continuous
mode.

.. figure:: datasheet_code_timing.png

   vfc_en, OUT's edges and the strobes with their codes, for a 64-cycle gate at full scale in
   both modes, from reset, with each gate shaded between its sampling edges. Run H, the
   counter's RTL with the converter's SystemVerilog model.

The model column of the figure below is the errors-and-noise model's frequency times the gate.
The co-simulation runs the RTL counter in Icarus, through ngspice's d_cosim, clocked by the
extracted macro's OUT. To keep each corner within a few minutes it uses a reference sixteen
times the chip's (524.288 kHz) with the same RTL, 16-cycle gates in continuous mode at full
scale, and 64-cycle gates in duty-cycled mode at VDD/30 at tt. Each code is compared with OUT's
rising edges counted between the same sampling edges.

.. figure:: datasheet_code.png

   Code against input for the longest gate, from the model at three corners (run A), and the
   co-simulation's codes against OUT's edges and the model (runs F and G).

The supply current in duty-cycled mode is the share of time with EN high times the enabled
current, plus the current that never turns off for the rest of the frame, because the IBIAS
diode stays connected while EN is low:

::

   I = I_off + duty * (I_on - I_off)

I_on and I_off come from the supply testbench, which runs the converter at full scale and then
holds EN low. The average is therefore at least I_off, about 10.4 uA, however short the gates.

.. include:: code_characteristics.rst

Layout
------

The converter is one macro, ``vfc``, 210.02 x 141.50 um (29,718 um2), drawn in Magic by
``layout/vfc.tcl`` from the nine blocks, each drawn from the kit's device generators. Every
figure in this datasheet marked macro is simulated on the macro's extracted netlist, with its
top-level wiring. Matched devices stand in common-centroid or interdigitated rows with dummies
at the ends and guard rings, and the README gives each block's arrangement, area and wiring,
the pins' layers and positions, and what a chip must give the macro.

.. figure:: layout_vfc.png

   The macro with its blocks named: the op-amp along the bottom, the current source, bias
   block and V-I converter over it, and the timing capacitor at the top between the two
   comparators, with the divider under its bottom-plate sheet and the latch in the top right
   corner. The supply ring runs round the outside, and every pin is on the right edge or the
   ring. Drawn by ``make pictures`` from the GDS that ``make layout`` builds (2026-12-24).

.. figure:: layout_timing_cap.png

   The timing capacitor, eight MIM units in a 2 x 4 array under a symmetric metal 5 strap,
   each top plate contacted by one narrow strip, with the compensation resistor under the
   array, drawn by ``make pictures`` (2026-12-24).

Power-down and standby
----------------------

With EN low, the macro draws from VDD 0.275 uA at tt, 0.214 uA at slow and 1.78 uA at fast
while IBIAS is fed at 10 uA from a source on its own supply, and 0.021, 0.0003 and 1.48 uA
with IBIAS at 0, as a chip that powers its reference down sees it. The IBIAS diode's 10 uA
flows from the reference's supply, not from VDD. These are from the standby testbench on the
extracted macro (``signoff run signoff/vfc_macro.toml``, 2026-12-23). The table's power-down
row feeds IBIAS from VDD, so it includes the 10 uA.

Regenerating this datasheet
---------------------------

The plots and the characteristics table are written by ``make datasheet``, which runs the
testbenches of runs A to D with ``signoff sim`` into ``build/datasheet-*`` and then
``vfc/datasheet.py``. The rows of run E come from the last full sign-off, so run ``make test``
first. Each plot carries two caption lines and a PNG text chunk that name the testbench, the
netlist and the date of the run. The script fails with a message, and writes nothing, when
any input is missing or does not agree with the figures that the run printed.
