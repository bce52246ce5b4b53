kolclapp design
===============

kolclapp is a series-tuned Clapp oscillator. M1, an nfet_01v8 with its drain on vdd, gets a
negative resistance from the MIM capacitor Ce in its source. The series tank runs from the gate
through the DC block Cb and the off-macro coil to node B, which carries the inversion-mode varactor
Cv and the 4-bit band bank. A cascoded mirror sinks the core current from node s, a
self-biased buffer, AC-coupled to node s, drives clk into the first divider stage, and an
amplitude detector on node s reports the swing to the analog test bus.

The core (M1, Ce, Cv and the well decoupling) and the band bank are drawn, and every row of the
specification simulates their extracted netlists. The bias, the buffer and the top cell (Cb, Rg,
Rb and the decoupling) and the detector are schematics with junction areas and estimated wire
loads. A Python model of the tank gives frequency, tuning gain, drift and a phase-noise estimate
from block simulations at each corner. Each table
names the run that made it. Figures in the text come from the CI run named in the README, except
where the text names another run.

Tank
----

The loop capacitance is Ceff = 1 / (1/Cs + 1/Cb + 1/CB), where Cs is the gate port's capacitance
and CB = Cv + Cbank + wiring at node B, and f = 1 / (2 pi sqrt(L Ceff)). M1 alone shows
Rneg = gm / (w^2 Cgs Ce) in series with Cser = Cgs Ce / (Cgs + Ce). The gate's capacitance to AC
ground, Cp (M1's Cgd, the gate wiring and, through Cb, Cb's metal 3 plate at coil_a), sits in
parallel with that branch, so Cs = Cser + Cp and the effective Rneg falls by (1 + Cp/Cser)^2.

The tank was sized by the series-feedback procedure (Kao and Chien, Frequency Control in a Low
Voltage, Wide Tuning VCO Design at 2.4 GHz, section Design Procedure and Results), in this order.

1. Ce first. Simulated port impedance, not the hand formula, set the choice, because the kit's
   body resistors and gmb load node s. M1 is 480 um at L = 0.5 um in eight 60 um slices, and Ce
   is 0.52 pF of MIM. M1's source junction, the sink's output (0.37 pF), the buffer's coupling
   (0.02 pF) and the drawn core's 0.04 pF at node s bring Ce to about 1.05 pF.
2. Cb = 20 pF, about twenty times Ce, as ten stacks of cap_mim_m3_1 under cap_mim_m3_2. Metal 4,
   the top plate of the lower MIM, is on the gate.
3. Cv is 800 um of pfet_01v8 at L = 0.5 um. Its swing-averaged capacitance at 0.9 V is near Ce
   (table below).
4. The bank's step is 67 fF on the extraction at tt (unit MIM 86 fF over a 42 um switch), with
   0.36 pF at code 0 and 1.36 pF at code 15 (bank_steps bench of the CI run).
5. L last: 6.25 nH puts band 5 at 2.50 GHz at 0.9 V at typical on the extracted core and bank.

The drawn blocks add capacitance that the schematic did not have. The core adds about 0.2 pF at
node B, from the varactor's gate poly over its well and beside the vctrl straps, and about
0.1 pF at the gate. Each bank plate gains about 11 fF to vss, which raises code 0 by 0.13 pF.
Together they lowered band 5 by about 5%, and the coil was retuned from 6.9 to 6.25 nH.

The tuning ratio of band 0 against Ce follows the reference's section Tuning Range, with the
kit's varactor C-V and M1's gate capacitance (``make tuning-ratio``).

.. image:: img/tuning_ratio.png

Varactor and its bias
---------------------

Cv's gate is node B, held at vb through Rb = 1.5 kohm. Its drain and source are vctrl, and its
n-well is vw. With the well on vctrl, the device would pass through flat band at low control, and
frequency would rise with control there (design review, case C1). On vw, well above node B, the
device never reaches accumulation.

vw comes from a gate-source multiplier of its own, four nmos of 3.6 um at L = 4 um near their zero
temperature coefficient density with a 14.9/9 divider, fed at 0.1 uA/um so that the feed stays in
saturation with 0.1 V across it. vw lies near 1.45 V at ff, -40 C, 1.50 V at typical and 1.52 V at
ss, 125 C (operating points of the macro at band 5, 0.9 V, scratch decks on the tree of commit
7d3b055). It must stay within 0.2 V of vctrl's 1.6 V top, or the varactor's p+
junctions conduct into the well (case S5), and it must not follow vdd, because the varactor's body
effect would turn that into supply pushing (4.5%/V of frequency per volt of vw at band 5).

vb comes from a pfet_01v8 replica of the varactor at the same length, four units of 100 um at about
0.09 uA/um, with its well on its source, hung from vx: vb = vx - \|Vgs\|. At 0.9 V the varactor
works on the foot of its C-V, in weak inversion, so the replica runs in weak inversion too. vx is a
6.2/6 gate-source multiplier whose nmos runs at about 30 uA/um, twice its zero temperature
coefficient density, so that vx rises 0.5 mV/K. vb then rises about 2.5 mV/K (0.06 V at -40 C,
0.23 V at 27 C, 0.47 V at 125 C, at typical), which cancels the varactor's own threshold drift and
part of the drift of M1 and node s (section Drift by cause). The short top resistor keeps vb above
0 V at -40 C, where the pull-down would leave saturation.

The cv bench measures the C-V at -40, 27 and 125 C, small-signal and averaged over a node-B
amplitude of 0.33 V, half the swing that the osc bench shows at typical (``make cv``).

.. include:: cv_table.rst

.. image:: img/varactor_cv.png

Band bank
---------

Each bit is 2^k copies of one unit, a 6.4 um MIM from node B to the bit's plate over a 42 um
switch to vss. The switch's gate is fed through a resistor of 200 kohm over the bit's weight, and
an off plate returns through 400 kohm over the weight, so that every bit settles alike and the off
plate's Q stays near 90.

The bank's logic runs on vw through an RC filter (29 kohm and 1 pF) and never on vdd. An off
plate returns to ret, the output of an inverter of its own, which sits at vw, so the plate swings
about 1.48 V with node B and stays below 1.98 V. Returned to vdd, it peaked at vdd plus the
coupled swing, 2.4 V at ff (case S2). A return on band_n instead of ret closed a loop through the
switch that could latch a bit on with its pin low (design notes). band_n carries a 0.5 pF MIM,
because it faces the full pin level in the first inverter and node B couples into it.

The bank stress bench runs bands 0 and 15 at amplitude code 7 and reads, from the bank's own
schematic, every device and its nets, then reports the largest voltage between any two terminals.
The largest is the pin level itself, 1.98 V at the 1.98 V corners, which the input devices see
between their gate and vss. The figure is given to the nearest mV, because node B couples up to
0.15 mV into band0_n. The off plates reach 1.85 V at ss, 125 C.

Core stress
-----------

The core stress bench runs amplitude code 7 at bands 0 and 15, each at control 0.2 and 1.6 V, and
reads the core's devices and their nets from the core's schematic, as the bank stress bench does.
It reports the largest voltage between any two terminals of any device after the first 10 ns of
the four runs, with the device, its terminals and the run, and the largest of each kind.

.. list-table:: Core stress at code 7, signoff sim on commit fdcec78 (extracted core and bank)
   :header-rows: 1

   * - Corner
     - Largest, V
     - M1, V
     - Varactor, V
     - MIM, V
   * - tt_027C_1v80
     - 2.269
     - 2.269
     - 1.664
     - 1.534
   * - ss_n40C_1v62
     - 2.264
     - 2.264
     - 1.826
     - 1.541
   * - ss_125C_1v62
     - 2.329
     - 2.329
     - 1.437
     - 1.550
   * - ff_n40C_1v98
     - 2.189
     - 2.189
     - 1.772
     - 1.496
   * - ff_125C_1v98
     - 2.230
     - 2.230
     - 1.365
     - 1.512

At every corner the largest is M1's gate against its body (vss) at band 15 and 1.6 V, where node
B's capacitance is largest and the gate port takes its largest share of the loop voltage. The
varactor's largest is node B's trough under the well at band 0 and 0.2 V, and the MIMs' is the well
decoupling. At the 1.98 V corners M1's drain and body also see the chip's supply, which peaks at
2.010 and 2.011 V. The row core_stress (at most 1.98 V) is open. The design notes give the cause and
six attempts. The fifth, M1 in a deep n-well with its body on node s (commit 2939b90), read 1.54 to
1.80 V at the five corners (signoff sim on its tree, extracted core and bank), but in its CI run,
ended after 76 minutes, the frozen trim drifted -1.34% at typical, 125 C, 1.62 V, and the kit's
p-well junction made the transients 2.3 times slower, so it was taken back out (commit 93fdb83).
The sixth (commit c7e7a43) gave the junction a model card without the kit's series resistance,
which brought the transients back to their old speed and kept the row met (1.54 to 1.80 V), but
with the body on node s the trim at ff went to band 9, where the lock at 125 C, 1.62 V fell to
0.660 V, below the specification's 0.7 V (signoff sim trim on its tree, extracted core and bank);
it was taken back out as well (commit f9fe14c).

Bias, buffer and enable
-----------------------

The bias takes iref into a plain diode and mirrors it through a pmos line at L = 2 um. The sink has
17 cascoded units of 0.2 mA (ten always on, then 1, 2 and 4 for amp[2:0]), each with an nmos switch
between its cascode and its bottom, so that the bottoms' sources never leave vss. vg is four units
of an M1 replica, each 10.7 um at 50 uA on a 10.2 kohm resistor. en gates only the sink and the
buffer: vg, vb and Cb's charge stay while en is low. An iref detector holds the buffer's enable low
when the reference current is missing, so clk is held low.

Every bias line that can move the tank's frequency at low frequency is filtered, because its noise
at the offset becomes frequency noise (section Noise paths into the tank):

.. list-table:: Filters of the bias
   :header-rows: 1

   * - Line
     - Filter
     - Corner
     - What it keeps out
   * - pbias, the gates of every pmos feed
     - 2 Mohm, 10 pF to vdd
     - 8 kHz
     - the reference diode's, the pbias mirror's and the pmos diode's thermal noise, which vg's
       feed scaled up by eight
   * - wpb, the gates of vw's feed
     - 2 Mohm, 6 pF to vdd
     - 13 kHz
     - the same for vw's own mirror from iref
   * - nsinkf, the sink's gate line
     - 1 Mohm, 10 pF (and the bottoms' 5.7 pF of gate)
     - 10 kHz
     - the sink line's diode and feed, scaled up by the mirror's ratio of 28
   * - vb, node B's bias through Rb
     - 200 kohm, 40 pF
     - 20 kHz
     - the varactor replica's and its pull-down's noise; the capacitor also holds node B against
       g's low-frequency voltage, which Cb couples in

The filters' resistors would hold the lines for microseconds after power-up and after any charge
that the sink or the tank's start-up kicks into them, so a timer (1 uA from pbias into 4 pF)
bypasses all four with nmos switches while en is low and for about 3 us after on rises, and
again for about 3 us after any band pin changes. The time covers the tank's start-up and the
microsecond that vb's replica, with its weak pull-down, then takes to pull the start-up kick back
out of vb's 40 pF; a 2 pF timer ended the precharge with vb still about 50 mV high (design notes). The switches carry no current when open, since both
ends of a filter resistor then sit at the same level. The bottoms of the sink are 80 um at
L = 0.5 um a unit, four times the first cut's area, for a quarter of their flicker noise; their
larger turn-on charge is handed back to the sink line's diode while the filter is bypassed.

vw comes from a gate-source multiplier at four times the first cut's current (80 uA from a
filtered feed) with an nmos of sixteen times the area, and 10 pF across its top resistors, so that
above about 0.6 MHz it acts as a diode and neither the resistors' noise nor the ratio's gain reaches
vw. The cascode bias's diode is 6 um at L = 4 um for a twelfth of the first cut's flicker noise.

The buffer couples node s through 0.2 pF into a self-biased inverter with a pfet bleeder (without
it the stage has no gain at ss, -40 C, 1.62 V), then through a second coupling into a second
self-biased stage and a NAND of the same size, whose trip point tracks it, and an output inverter.
clk overshoots the rails by about 0.15 V, because the output inverter's gate-drain capacitance
couples its fast input edge into clk. A run with a 10 fF capacitor in place of the divider kept the
overshoot. The osc bench's swing figure reads the levels that clk holds in the middle half of each
phase, so overshoot cannot count.

With en high and no swing, the self-biased stages rest at their trip points, and the output inverter
would hold clk near mid-rail, an undefined level for the divider. The buffer therefore holds clk low
until the tank runs:

- For 21 to 41 ns after on rises (arm, an RC delay built from the coupling stages' own resistor and
  MIM), the NAND copy's pull-down is held open and c is held high. While the stages recover from
  their keepers' high levels, b swings from rail to rail for up to about 25 ns (ss, 125 C).
- After that, a pfet keeper driven by clk holds c up while clk is low, so the NAND copy and the output
  inverter form a Schmitt trigger on b. The window's top lies 35 mV (ff, -40 C) to 161 mV (ss, -40 C)
  above b's idle level. The first clk edge latches this keeper off, because at ss, -40 C it would
  cost the least input, and a minimum keeper stays on.
- If clk stays high for about 3.5 ns, the buffer is disarmed and armed again after the delay. A
  slope change at node s while the bias comes up can push b past the window with no swing, and in a
  first cut clk then stayed high and drifted through mid-rail for 40 ns (section Power-up).
- 200 kohm from clk to vss holds clk low while the supply ramps through the thresholds, where every
  stage leaks alike.

The arm delay adds to the start-up time, which the startup bench now gives as 19.4 ns (ff, -40 C) to
39.7 ns (ss, 125 C) against the specification's 100 ns, with a duty of 47.5 to 49.1%. The least
node-s swing for a full-swing clock, now started from enable, is 0.173 Vpp at ss, -40 C as before,
and the osc bench's swing is 95.4% (ss, 125 C) or more.
Supply current at typical is 5.11 mA. These runs were made by signoff sim on commit 2867d68 (supply
current on commit a85645e, the same circuit).

Amplitude detector
------------------

The detector couples node s through 150 fF into the gate of a 20 um nfet follower, whose 25 uA
sink holds it in weak inversion, so that its source (amp_det, 2 pF of test bus) follows the peaks
of node s. A replica at a fifth of the width and current, with its coupling capacitor on vss,
gives amp_ref at the same density and Vgs, so that thresholds and process cancel in the reading
amp_det - amp_ref. The gates are biased one Vgs above 0.35 V from a diode fed with 5 uA, through
50 kohm each. The detector draws 30 to 35 uA and loads node s with under 20 fF. With en low it
draws nothing and holds both outputs low.

The det bench drives node s with a sine through 50 ohm at every corner (detector schematic). In
signoff sim runs of the detector's first commit (572c2d9) the reading was zero within 2 mV without
swing and 118 mV at 0.5 Vpp at typical, and lay within -11.5% to +9.6% of typical over the
corners. In the CI run named in the README it rises monotonically (detector_monotonic) and settles
within 2% in 7.6 to 14.4 ns after the swing appears (detector_settle, det_settle bench). After en rises it
needs about 0.2 us to charge its coupling capacitors (det bench with en stepped, design-time run).

The trim takes the lowest amplitude code whose reading reaches 150 mV, which the oscillating macro
gives at 0.54 Vpp of node s at typical. The buffer needs at least 0.173 Vpp at its worst corner (ss,
-40 C, 1.62 V) for a full-swing clock with 45 to 55% duty (buffer_input bench, buffer_least_input),
so the target leaves a factor of three for the amplitude's fall over temperature and supply, the
detector's spread over the corners and its offset. The detector's mismatch was not simulated; its
offset sigma is estimated at about 6 mV from the follower's area, against a reading of 150 mV.

Layout
------

Both blocks are drawn by short klayout.db scripts (``make layout``) on the device functions of
layout/devices.py, and each has a configuration of kind analog that runs DRC in KLayout and Magic,
LVS and extraction at tt and two extremes.

============== ============ ============================================================
Block          Area (um2)   Floorplan
============== ============ ============================================================
kolclapp_core  5587         M1's eight slices in 4 rows by 2 columns, symmetric about the
                            gate and source buses; Ce beside M1's source; the varactor's
                            twenty slices in 4 rows by 5 columns in one well, symmetric
                            about node b's buses; the four well-decoupling MIMs below
kolclapp_bank  4994         15 units in a 3 by 5 array ordered 3 2 3 2 3 / 3 1 0 1 3 /
                            3 2 3 2 3, so every bit has its centroid on the middle unit;
                            the resistor field, the filter and the pin buffers beside it
============== ============ ============================================================

.. image:: img/kolclapp_core.png

.. image:: img/kolclapp_bank.png

Magic extracts one transistor a finger, 245 in the core against 28 slices in the schematic. The
kit's models give every instance fixed 50 ohm body resistors, so a netlist of fingers has ten
times the body conductance of the slices, and it runs twice as slowly. ``make pex`` folds each set
of parallel fingers back onto the schematic's slices (kolclapp/pex.py) and keeps every extracted
capacitor, and the configurations simulate that netlist. signoff checks it against the schematic
and Magic's capacitance. At typical the folded core gave band 5 at 0.09% above the netlist of
fingers (osc bench, signoff sim on the tree of commit ccf52d1).

Trim
----

``kolclapp/trim.py`` runs on transistors and on the model with the same search code. At 27 C and
1.8 V it picks the highest band whose frequency at 0.9 V is above 2.50 GHz, by secant steps on
1/f^2, then the lowest amplitude code whose detector reading reaches 150 mV (section Amplitude
detector), then the lock voltage, again by secant steps. The trim holds at most 12 simulations.

The trim bench trims once a corner and then freezes the band, the amplitude code and the control
voltage at -40 and 125 C with 1.62 and 1.98 V. At each of these four points it measures the drift
and locks again, within 3 simulations of the point's own (the frozen run and two secant steps).
Where the lock has not settled in them, the bench prints the last secant estimate and says that it
was not simulated.

The varactor's tuning gain below the trim point is about a third of that above it (section C-V and
the trim point), so the trim takes the band that locks at or above 0.9 V. With the nearest band,
ss at 125 C and 1.62 V locked at 0.69 V in a make test run of commit a59c700.

Every simulation starts from its own operating point with a 1 mA, 200 ps kick across the coil and
runs 40 ns. A state carried over from the last run would be wrong after any change of input,
because the bank's gates settle through their resistors in up to 100 ns.

Settling of the tank's bias
---------------------------

When the oscillation grows, the varactor and M1 rectify part of the swing, and the charge flows
through Rg and Rb into the decoupling of vg and vb, which their generators then hand back. With one
unit of each replica this took about 40 ns, and a kick into coil_a added 0.2 pC more, so the first
cut's judged frequencies sat 0.5 to 0.7% above the settled ones (case S1). The kick now goes across
the coil, vg and vb are four units of their replicas, and the bias settles with a time constant
near 14 ns.

``make settle`` runs the production trim at each corner, then the osc condition (band 5, code 4,
0.9 V), the trim condition and the four frozen points of the trim box for 200 ns, and compares
the frequency over the 20 cycles that end at 40 ns, which the benches judge, with the last 20
cycles. The bias filters' slow modes last microseconds (the vb filter's about 6.4 us with Cb
counted, design review, case N2), which a 200 ns run cannot show. So each condition runs a second
time with the filtered nets (vb, node B, g, vw, the sink's filtered gate line, pbiasf, wpbf and vbs)
started by .ic at the mean that the first run ended at, and the last 20 cycles of that second run
are taken as the settled frequency. The error columns compare the judged frequency of the first
run with it; the worst also counts the second run's own judged window.

.. list-table:: Judged against settled frequency, make settle (signoff sim settle on the tree of commit 31c4ca2, extracted core and bank)
   :header-rows: 1

   * - Corner
     - Trimmed
     - osc
     - trim condition
     - Frozen points, worst
     - Worst of all, either run
     - Drift at 125 C, 1.62 V, judged / settled
   * - tt_027C_1v80
     - band 4, code 4, 0.9101 V
     - +0.014%
     - +0.010%
     - +0.024%
     - 0.041%
     - -0.900% / -0.903%
   * - ss_125C_1v62
     - band 3, code 5, 0.9185 V
     - +0.018%
     - +0.004%
     - -0.011%
     - 0.057%
     - -0.925% / -0.925%
   * - ff_n40C_1v98
     - band 5, code 5, 0.9101 V
     - +0.014%
     - +0.030%
     - +0.047%
     - 0.056%
     - -1.115% / -1.106%

Every judged frequency lies within 0.057% of its settled value, against the 0.1% that case S1 asks,
and the judged drift within 0.018% of the settled drift (ff, -40 C, 1.98 V: 0.670% against
0.652%). The worst of all is the osc condition's second run at ss, 125 C, whose own judged window
at 40 ns lies 0.057% above its last 20 cycles. The precharge bypasses the filters for about 3 us
after on rises, so the runs start with the lines at their levels. This run is on the final
circuit, with the merged bias devices, the NAND gating of the amplitude bits and the 4 pF timer
(section Power-up); the run before it, on the tree of commit 13f2936, read 0.051% at worst.

A band change swings the bank's plates and moves node B's mean, which the vb filter would hand back
over its slow mode. Each band pin's edge therefore restarts the precharge. ``make bandstep`` runs
typical from band 7 to band 8 at 0.9 V for 3.6 us and reads the frequency in 20-cycle windows. The
settled frequency of band 8 comes from a second run at band 8 whose filtered nets start at their
generators' levels: 2.44971 GHz, against 2.46316 GHz for band 7 before the edge. The frequency stays
within 0.1% of it from 380.6 ns after the edge, the precharge ends 2.357 us after the edge, and the
run's last window lies 0.022% below the settled value (signoff sim bandstep on the tree of commit
31c4ca2). A band search on silicon waits about 0.4 us a step. Without the restart, the vb filter's
slow mode would hand the step back over about 10 us, an estimate from its time constant that was
not simulated.

Power-up
--------

The power-up benches ramp vdd, the divider's supply, the codes and iref from zero in 1 us, with
en ramped with them (powerup) or raised at 3 us (powerup_late), at band 5, code 4 and 0.9 V. Each is
one command (kolclapp/powerup.py) of up to three runs. powerup runs from zero to 5.1 us at a 10 ps
step. powerup_late runs to 2.9 us at a 100 ps step, while en is low and nothing oscillates, and then
from there to 6.5 us at 10 ps, with the slow nets (the filtered lines and their generators, the
timer, Cb's plates, vw, vx, the buffer's delay and run latch, iref) started by .ic where the coarse
run left them. A third run, 200 ns at 10 ps, starts every filtered net at its generator's level
(vb at vbs, pbiasf at pbias, the sink line at its diode, wpbf at wpb, node B at vb's level, the gate
at vg's) and gives the settled frequency. The benches print the time to a clock that crosses 10 and
90% of vdd in every cycle, the time after which every 20 cycles lie within 0.1% of the settled
frequency, the frequency change over the judged run's last 1 us, the last 20 cycles' distance from
the settled frequency, and the longest time that clk spends between 10 and 90% of vdd. Each judged
run ends about 1.1 us after the precharge at ss, -40 C, the slowest corner. A coarse part before the
ramp's end moved the clock's first edges in powerup (design notes), so that bench has none.

In the first cut the sink's filtered gate line took about 35 us to charge, node B and vb started
0.6 V high and fell through the vb filter's slow mode, the tank did not start in the first 4 us,
and clk sat at mid-rail meanwhile (design review, case S20). The precharge (section Bias, buffer and
enable) and the buffer's clock hold are the cure. With a 2 pF timer the precharge ended about
1.1 us after the tank started at ss, -40 C, while vb's replica was still pulling the start-up kick
back out of vb's 40 pF; vb kept about 50 mV and bled it through 200 kohm, and at 4 us the run still
lay 0.287% above the settled frequency (case T4). The 4 pF timer ends the precharge after the
replica has recovered.

.. list-table:: Power-up, make powerup (signoff sim on the tree of commit 31c4ca2); times from the start of the ramp, or from en rising for powerup_late
   :header-rows: 1

   * - Corner
     - Full swing (us)
     - Within 0.1% (us)
     - Precharge ends (us)
     - Last 1 us drift
     - End against settled
     - Longest mid-rail stay (ps)
     - en late: full swing / within 0.1% (us)
     - en late: mid-rail stay (ps)
   * - tt_027C_1v80
     - 1.71
     - 2.64
     - 3.73
     - -0.002%
     - -0.020%
     - 184
     - 0.027 / 0.027
     - 41
   * - ss_n40C_1v62
     - 1.96
     - 3.08
     - 4.01
     - +0.016%
     - -0.019%
     - 182
     - 0.038 / 0.162
     - 55
   * - ss_125C_1v62
     - 1.93
     - 2.85
     - 4.03
     - +0.014%
     - -0.002%
     - 203
     - 0.040 / 0.040
     - 52
   * - ff_n40C_1v98
     - 1.61
     - 2.34
     - 3.46
     - -0.010%
     - -0.035%
     - 226
     - 0.019 / 0.019
     - 36
   * - ff_125C_1v98
     - 1.66
     - 2.42
     - 3.55
     - -0.002%
     - +0.001%
     - 183
     - 0.023 / 0.082
     - 37

Every corner meets the aims of case S20: a full-swing clock within 5 us, within 0.1% of the settled
frequency by 20 us (at most 3.08 us), and no stay at mid-rail longer than an edge of the ramp (at
most 226 ps). Every run ends within 0.035% of its settled frequency, and the change over its last
1 us is at most 0.017% in magnitude (powerup_late at ff, -40 C), inside the ±0.02% of the own row
tail_drift at every corner.

ss, -40 C, 1.62 V is the slowest to a full swing and to 0.1%, so CI runs both benches there (own
rows powerup_* and powerup_late_*). With en raised late, the bias lines are up and only the sink
and the buffer start, and a full-swing clock follows within 40 ns.

Drift by cause
--------------

The breakdown holds one cause at a time and reruns the frozen drift at typical, band 5, code 3,
0.9 V, on the extracted core and bank. vb, vw and vg are held at their 27 C, 1.8 V values by ideal
sources, the varactor is replaced by a fixed 1.09 pF, the sink by an ideal 2.6 mA source and the
bank by a fixed 0.69 pF. These runs were made on scratch decks built from the project's cells and
its build/pex netlists on commit a59c700, outside the project, and their folders were not kept.

.. list-table:: Frozen drift at typical and its causes (%)
   :header-rows: 1

   * - Case
     - 125 C, 1.62 V
     - 125 C, 1.98 V
     - -40 C, 1.62 V
     - -40 C, 1.98 V
   * - whole circuit
     - -0.71
     - -0.34
     - +0.17
     - +0.54
   * - vb, vw and vg held
     - -2.76
     - -2.67
     - +1.20
     - +1.34
   * - vb held
     - -3.00
     - -2.64
     - +1.23
     - +1.51
   * - vw held
     - -0.72
     - -0.48
     - +0.29
     - +0.58
   * - vg held
     - -0.69
     - -0.42
     - +0.21
     - +0.49
   * - varactor fixed
     - -0.73
     - -0.49
     - +0.32
     - +0.59
   * - varactor fixed, ideal sink
     - -0.75
     - -0.59
     - +0.47
     - +0.62
   * - varactor and bank fixed
     - -0.74
     - -0.49
     - +0.31
     - +0.58

Read by cause:

- The varactor with vb held drifts by about -3.0% at 125 C and +1.5% at -40 C. vb's slope takes
  back +2.3% and -1.0%, so that the varactor and its bias together add only about +0.02% and
  -0.05% to the whole circuit.
- The rest of the tank (M1's gate and source, Ce, the buffer's input and the amplitude's effect on
  them) gives -0.73% at 125 C and +0.59% at -40 C. This is now the largest term. Of it the sink's
  junctions and the bank give less than 0.03% each.
- Supply pushing from 1.62 to 1.98 V is +0.37% at both temperatures. vw gives 0.13% of it (its
  feed compresses at 1.62 V), vg 0.10% (through node s's junctions) and the tank the rest.
- vw's and vg's temperature terms are below 0.05%.

The first cut's own row varactor_tracking judged only the varactor's lock shift. The
lock_tracking_* rows, on the trim bench, now judge the whole tank's. The aims of this step, drift
within 1.0% and a lock within 0.75 to 1.05 V at every trim point, are met in the CI run. The
largest remaining term, outside the varactor, could only be cut by more slope of vb, which vb's
floor at -40 C and the C-V's position (next section) both limit.

C-V and the trim point
----------------------

The varactor's C-V rises steeply where vctrl - vb passes the threshold of the body-biased pfet,
near 1.1 to 1.2 V, above the 0.9 V trim point. High bands therefore gain little below the lock.
On the extracted circuit, band 15 at ss, 125 C gains 0.17% from 0.2 to 0.7 V, 0.43% from 0.7 to
0.9 V and 1.12% from 0.9 to 1.1 V (bands bench, signoff sim on commit 24e5a41). The aim of
bringing the steep part near 0.9 V (case S4) was not reached in three attempts.

1. The first cut (vb 0.17 V at 27 C, well on vg near 1.33 V): band 15 at ss, 125 C gained 0.32%
   from 0.2 to 0.7 V (design review, case S4).
2. This circuit (vb 0.23 V, vw 1.48 V): 0.17% from 0.2 to 0.7 V. vb's larger slope (case S3) and
   the higher well (case S5) both raise the transition.
3. vx's top resistor shorted, so that vb is 0.19 V at 27 C and 34 mV at -40 C: 0.21% from 0.2 to
   0.7 V and 0.53% from 0.7 to 0.9 V, while the drift at -40 C, 1.98 V rose from +0.54% to +0.63%
   (scratch runs on the cells of commit a59c700).

The transition is vb plus the threshold, and vb cannot go below 0 V at -40 C without losing its
tracking. A shorter varactor lowers the threshold (about 70 mV at L = 0.25 um), but cuts the C-V
ratio from about 4.9 to 3.3, and band 15 keeps only 0.7% of margin over its 4% row at ss, 125 C.
The circuit of attempt 2 is kept, and the trim takes the band that locks at or above 0.9 V, on the
steep side.

The trim at the passive crossings that the locked corners never pair (ss with low passives, ff
with high passives) is run by ``make crossings`` from 27 C and 1.8 V to the four box points.

.. list-table:: Trim at the passive crossings, make crossings on commit 2623a83 (extracted core and bank)
   :header-rows: 1

   * - Corner at the trim
     - Trimmed
     - Lock, V (-40 C 1.62 V / 1.98 V / 125 C 1.62 V / 1.98 V)
     - Drift, %
     - Lock shift, mV
   * - ss, low res and cap
     - band 5, code 7, 0.928 V
     - 0.954 / 0.983* / 0.711* / 0.802*
     - +0.40 / +0.86 / -1.44 / -0.96
     - +26 / +55 / -217 / -126
   * - ff, high res and cap
     - band 2, code 4, 0.942 V
     - 0.938 / 0.964 / 0.901 / 0.939
     - -0.08 / +0.42 / -0.56 / -0.06
     - -5 / +21 / -41 / -3

\* the last secant estimate of the point's three simulations, not simulated.

ss with low passives is the hardest case of the whole box. It trims to code 7, the top amplitude
code, because the detector reading of 150 mV needs it there, and at 125 C, 1.62 V the frozen
frequency falls 1.44%, inside the specification's 1.5% by 0.06%, with the lock at an estimated
0.711 V against the specification's 0.7 V. The lock shift of -217 mV there misses the own row
lock_tracking's 150 mV, which CI judges at the locked corners only, and signoff/pending lists it.
On commit 796f655, before the bias filters and the detector's trim criterion of this circuit, the
same crossing trimmed to band 6, code 4 and drifted -0.98%. The ff crossing with high passives
meets every trim row.

Crossings
---------

``make crossings`` runs the shortest benches of the whole circuit, the core and the bank at the
crossings of process, passives, temperature and supply that the ranges allow and the locked
corners do not hold.

.. list-table:: Shortest benches at the crossings, make crossings on commit 2623a83 (extracted core and bank)
   :header-rows: 1

   * - Crossing
     - osc (GHz, swing %)
     - startup (ns, duty %)
     - bank stress (V)
     - well forward bias (V)
     - core C-V ratio
     - bank step error (%)
   * - ss, -40 C, 1.62 V, low res and cap
     - 2.5136, 95.4
     - 23.3, 48.6
     - 1.725
     - 0.137
     - 3.86
     - 7.9
   * - ff, 125 C, 1.62 V, low res and cap
     - 2.4736, 96.5
     - 23.7, 49.5
     - 1.665
     - 0.151
     - 4.04
     - 7.8
   * - ff, 125 C, 1.62 V, high res and cap
     - 2.4458, 96.9
     - 39.5, 49.5
     - 1.811
     - 0.123
     - 4.04
     - 6.5
   * - ff, -40 C, 1.98 V, high res and cap
     - 2.4833, 98.7
     - 32.3, 47.6
     - 1.980
     - 0.156
     - 3.89
     - 6.5

Every block works at every crossing, and every row that these benches carry is met except the
untrimmed frequency. The osc bench is untrimmed, and at ff, 125 C, 1.62 V with high passives it
gives 2.4458 GHz, below the 2.45 GHz that the specification states at the typical corner only; make
crossings reports it as a miss of osc_typical, and it is a record here, since the trim moves the
band. The longest start-up is 39.5 ns, at ff, 125 C, 1.62 V with high passives, and the largest
current into vctrl at 1.6 V is 224 nA, at ff, 125 C, 1.62 V with low passives. M1's gate peaks at
2.02 V above vss at ff, -40 C, 1.98 V with high passives in the untrimmed osc bench (band 5,
code 4), over the 1.98 V of the open core stress item (section Core stress).

Mismatch
--------

The duty row runs ten fixed-seed mismatch samples at typical in CI. ``make mismatch`` runs the
trim at typical over ten fixed seeds, which vary the varactor against its replica, the bank's
units and the sink, and lists each run's figures at its worst point (125 C, 1.62 V).

.. list-table:: Trim at typical over ten mismatch samples, make mismatch on commit 2623a83 (extracted core and bank)
   :header-rows: 1

   * - Figure
     - Without mismatch
     - Over the ten samples
   * - band, amplitude code
     - 4, 4
     - 4, 4 to 5
   * - trim's lock at 27 C, 1.8 V (V)
     - 0.907
     - 0.904 to 0.916 (sigma 0.004)
   * - lock at 125 C, 1.62 V (V)
     - 0.801
     - 0.797 to 0.807 (sigma 0.004)
   * - lock shift at 125 C, 1.62 V (mV)
     - -106
     - -115 to -106 (sigma 3)
   * - drift at 125 C, 1.62 V (%)
     - -0.92
     - -0.98 to -0.91 (sigma 0.025)
   * - drift at -40 C, 1.98 V (%)
     - +0.55
     - +0.53 to +0.58 (sigma 0.018)

Every sample trims to band 4, and three of the ten take amplitude code 5, whose larger swing shifts
the lock at 125 C, 1.62 V by about 5 mV more. No sample leaves the trim rows, and the drift stays
within 1.0%. The lock at 125 C, 1.62 V is, in every sample, the last secant estimate of the
point's three simulations. On commit 796f655, before the bias filters and with the nearest-band
trim, the samples spread over bands 4 and 5 and the lock over 0.787 to 0.879 V.

Model
-----

``kolclapp/model.py`` holds the equations and ``kolclapp/blocks.py`` the block simulations. The model solves the tank as one series loop at its first harmonic. The coil filters
the loop current, so each side of the coil is described by its impedance to vss under a sinusoidal
current I:

    Z_A(I, f) + Z_coil(f) + Z_B(I, f) = 0

The imaginary part is the series-tank equation, f = 1 / (2 pi sqrt(L_eff Ceff)) with
1/Ceff = 1/C_A + 1/C_B, where C_A is the gate port seen through Cb (Cser and Cp of M1, Ce and
Cb's plates), C_B is node B (the varactor at the control voltage, the bank at its code, Rb and the
wiring), and L_eff is the coil's reactance over omega, its shunt capacitance included. The real
part sets I, where the gate port's negative resistance, which falls as M1 limits, meets the loss of
the coil and of node B. The small-signal ratio of the two is the start-up ratio.

Every parameter comes from block simulations at the run's corner, on the netlists that signoff
gives, so the core and the bank are their extractions. The model's decks hold the bench fixture
without the divider.

- Gate port: the macro with the coil replaced by a sine current into coil_a at up to six
  amplitudes, at the loop's frequency (a new set when the frequency moves more than 1%). The first
  harmonic of coil_a against vss gives Z_A, so M1's gate is averaged over the swing that it really
  sees, and node s's waveform is kept for the detector. Each amplitude is a transient of its own
  from the operating point, and a solve runs only the two around its loop current, one more at a
  time where the loss balance does not change sign between them: a solution interpolates between
  the two amplitudes around its current, so the others do not move it.
- Node B: coil_b held at 49 voltages from -0.9 to 1.5 V, an operating point and a 2.5 GHz ac run at
  each, for C(V) and its loss. The loop current is sinusoidal, not node B's voltage, so the model
  averages node B over a sinusoidal charge, q(V) = integral of C dV, about a mean that Rb holds at
  vb. A transient check under a sine current (scratch deck at typical, folder not kept) agreed
  within 0.4% at bands 0, 5 and 15.
- Coil: an ac run of the coil alone.
- Detector: the detector with the bias block, its node s driven with the loop's own node-s
  waveform, one period repeated.
- Noise: ``.noise`` of the open loop across the coil pins at the loop's frequency, at the operating
  point, and one ``.noise`` of the whole macro at 1 MHz on the weighted sum of its low-frequency
  ports (section Noise paths into the tank).

The model's decks take the top cell with measurement sources on the bias block's outputs (a 0 V
sense in the sink's line, a current source beside it, and DC sources between the bias block and vg
and vw), all zero unless a pushing figure or a tone sets them. They are part of the bench, not of
the macro. The gate-port sets sit on a fixed grid of 1% steps in frequency, and every solve
interpolates between the two grid sets around its frequency, so that a solve does not depend on
the solves before it (design notes).

Phase noise is an estimate in Leeson's form,

    L(df) = 10 log10[ (2 F k T / Ps) (1 + (f0 / (2 QL df))^2) (1 + fc / df) ]

with Ps = I^2 (R_coil + R_B) / 2 the power that the tank loses, QL from the slope of the loop's
reactance over the tank's loss, and F the open loop's noise (all devices and the coil) over the
thermal noise of the tank's loss. ngspice has no periodic noise analysis and its devices are
silent in transient, so the device noise is that of the DC operating point. That overstates M1's
channel noise, because M1 conducts for only part of each cycle, so F (7 to 8) and the estimate are
pessimistic. The 1/f^3 corner fc is where the macro's frequency noise, L = S_f / (2 df^2), equals the
white part.

Noise paths into the tank
-------------------------

Every node whose low-frequency voltage moves the frequency is a noise port of the oscillator. The
model takes five: node B against vctrl, vctrl itself with node B held (its action through the
varactor's well, which the tuning gain holds besides node B's share), vw (the varactor's well and
the bank's off plates), g (M1's bias, with node B held) and the sink current. Each port's weight is
the model's own pushing figure, a re-solve of the loop with that port moved and the others held
(20 mV, or 1% more sink current), and one ``.noise`` of the whole macro at the locked condition and
1 MHz forms the weighted sum in a behavioural source of the bench, so that correlated paths add as
voltages. In the macro, vg's noise reaches node B through Cb (20 pF), which works against vb's
40 pF; a tone on vg moved node B by 0.40 mV for 1.03 mV at g (tone run below). The bench's loop
filter (1 kohm on vctrl) and iref's 1 Mohm belong to the PLL, so their share is printed apart and
left out of pn_1mhz_dbc.

.. list-table:: Ports at each corner's lock, model bench (signoff sim at the five corners on commit 50d22b5)
   :header-rows: 1

   * - Corner
     - Node B (MHz/V, nV/rtHz)
     - vctrl (MHz/V)
     - vw (MHz/V, nV/rtHz)
     - g (MHz/V, nV/rtHz)
     - Sink (MHz, ppb/rtHz)
     - Macro (Hz/rtHz)
     - Loop filter, apart (Hz/rtHz)
     - L(1 MHz), estimate (dBc/Hz)
   * - tt_027C_1v80
     - 297, 8.4
     - -55
     - 91, 22.2
     - 88, 18.9
     - 76, 39
     - 5.32
     - 1.42
     - -107.6
   * - ss_n40C_1v62
     - 353, 7.2
     - -32
     - 97, 14.8
     - 78, 15.2
     - 121, 41
     - 6.17
     - 1.37
     - -106.6
   * - ss_125C_1v62
     - 106, 8.7
     - -63
     - 78, 13.8
     - 92, 16.3
     - 66, 35
     - 3.38
     - 0.78
     - -110.0
   * - ff_n40C_1v98
     - 436, 7.5
     - -18
     - 99, 21.4
     - 131, 17.8
     - 103, 43
     - 7.30
     - 1.61
     - -105.4
   * - ff_125C_1v98
     - 183, 9.4
     - -77
     - 86, 28.5
     - 256, 21.4
     - 26, 37
     - 7.47
     - 1.20
     - -104.9

Without the pbias and vw filters, the same count gave about -93 dBc/Hz at typical and
-88 dBc/Hz at ff, -40 C (design review, case S10), where the model then printed -112.1 and -104.8
from the bias block alone. The largest terms were the reference's, the pbias mirror's and the pmos
diode's thermal noise, which vg's feed scales up by eight and Cb carries to node B, and vw's mirror
and multiplier. Every corner now meets the design aim of -103 dBc/Hz, 3 dB inside the
specification's -100 dBc/Hz. The worst corner is ff, 125 C, where g's port takes about half of the
macro's frequency noise; of it, Rg's own thermal noise (11%) and vg's pmos feed (45%) are the
largest. The white part lies between -113.3 and -116.5 dBc/Hz.

.. list-table:: Budget by port at 1 MHz, worst corner of each, model bench on commit 50d22b5
   :header-rows: 1

   * - Part
     - Budget
     - Now
   * - Total
     - -103 dBc/Hz
     - -104.9 dBc/Hz (ff, 125 C)
   * - White part
     - -111 dBc/Hz
     - -113.3 dBc/Hz (ff, 125 C)
   * - Node B against vctrl
     - 7 nV/rtHz at 739 MHz/V
     - 7.5 nV/rtHz at 436 MHz/V (ff, -40 C)
   * - vw
     - 20 nV/rtHz at up to 200 MHz/V
     - 28.5 nV/rtHz at 86 MHz/V (ff, 125 C)
   * - Sink current and everything else
     - 4 Hz/rtHz
     - sink 43 ppb/rtHz at 103 MHz, 4.5 Hz/rtHz (ff, -40 C)

The weights were checked once by tones (``make tones``, signoff sim at tt on commit ef1c8a1): at
band 5, amplitude code 4 and 0.9 V, a 2 MHz tone of 2 mV in series with vctrl's source, vg's feed
and vw's feed in turn, and 14 uA (0.5% of the sink current) drawn through the sink's sense, each in
a 580 ns transient that records every port, against the same run without a tone. The measured
frequency modulation is compared with the weighted sum over all five ports, because a tone on one
port moves the others too.

.. list-table:: Tone check at typical, make tones on commit ef1c8a1
   :header-rows: 1

   * - Tone on
     - Measured (kHz)
     - Weighted sum (kHz)
     - Error (dB)
   * - vctrl
     - 554.0
     - 571.0
     - +0.26
   * - vg
     - 184.3
     - 187.4
     - +0.15
   * - vw
     - 144.2
     - 145.6
     - +0.09
   * - sink current
     - 280.4
     - 397.5
     - +3.03

Three ports agree within 0.3 dB. The sink's weight misses the 2 dB aim: the static figure (1% more
current, 79 MHz at this condition) is 3 dB above what the 2 MHz tone shows (56 MHz), and a step of
one amplitude code, 7% more current, gave 41 MHz (the first tone run, with the model of commit
7d3b055 and its gate-port grid). The pushing by the sink current is therefore not linear in the current,
and the model's small-signal figure overstates the sink's share, so the estimate errs on the
pessimistic side. It is not corrected, because a fitted factor would not be the model's physics.

The agreement bench runs the transistors (extracted core and bank) as the trim does and the model
at bands 0, 7, 8 and 15 at 0.9 V and code 4 at typical. In the tables below, generated from the CI
run named in the README, the model's frequency error grows from band 0 to band 15 and its
node-s swing is 3 to 7% high, so a band whose frequency at 0.9 V lies within about 0.3% of
2.50 GHz can trim to the neighbouring band on the model. The model bench runs the production trim
on the model at every corner and prints the lock, the drift and the phase noise at the locked
control; the modeltrim bench freezes that trim at the twelve points of the locked trim rows.

.. include:: model_tables.rst

Sizing
------

.. include:: sizing_tables.rst

The small-signal start-up ratio is below the plan's budget of 3 at typical and 1.6 in the start-up
case. The binding row is the start-up time, which the startup bench meets at every corner,
because the coil's Q of 10 gives the tank a time constant of a few ns.

CI's cost
---------

A fresh clone of commit 6b5dc98 failed CI on a slower 8-core host by time-outs (design review, case
T1). .ci/run now prints its wall time, its core-minutes, the osc deck at typical timed alone, the osc
deck of 6b5dc98 rebuilt from git and timed alone on the same host, and a table of run time by bench
and corner, faults included. Each deck's time is scaled to the failing host by 42.3 s, that deck's
time alone there, over its time alone here, and judged against half of the bench's ``minutes``.
No ``minutes`` was raised.

.. list-table:: Longest deck of each bench on this machine, commit 6b5dc98 and the CI run of commit 5aad006
   :header-rows: 1

   * - Bench (minutes)
     - 6b5dc98, signoff run --only spec, s
     - Scaled by 2.25, share of minutes
     - CI run of 5aad006, s
     - Scaled by 2.49, share of minutes
   * - bands (60)
     - 1058 to 1200
     - 75%
     - 411 to 461
     - 32%
   * - model (30)
     - 602 to 1130
     - 141%
     - 132 to 223
     - 31%
   * - modeltrim (30)
     - 842 to 1301
     - 163%
     - 142 to 171
     - 24%
   * - agreement (30)
     - 440
     - 55%
     - 113
     - 16%
   * - trim (30)
     - 370 to 452
     - 57%
     - 209 to 228
     - 32%
   * - powerup (90)
     - 1411
     - 59%
     - 916
     - 42%
   * - powerup_late (90)
     - 1524
     - 63%
     - 815
     - 38%

The 6b5dc98 column is a ``signoff run --only spec`` of that commit on this machine, with design runs
beside it for part of the time; its osc deck took 18.8 s alone here. The CI run of 5aad006 (fresh
clone, empty HOME, ../shared beside it, nothing else running) took 35 min 36 s and 179
core-minutes, with the osc deck of 6b5dc98 at 17.0 s alone; its spec stage took 1947 s and its
four planted faults 116 s. The CI run of commit b779965, with six signoff runs at once and the model's
gate-port sets at every drive level, took 33 min 30 s, and there the model bench at ff, -40 C ran
381 s, 54% of its 30 minutes scaled by that run's 2.55: over half. The CI run of commit bc3db96,
the same benches, took 35 min 52 s; its osc deck of 6b5dc98 took 15.9 s alone, a scale of 2.66,
so its power-up, 964 s, reached 48% of its 90 minutes, the least margin of any deck. The design
notes list every step with its figures.

Side by side
~~~~~~~~~~~~

Every bench that measures differently was run beside the bench that it replaces, on the same
circuit, at every corner that its rows run at (case T6).

- bands: the bench of 6b5dc98, one ngspice process with its loop over the 60 runs, on today's
  circuit and fixture (signoff sim at the five corners, scratch clone), against the two processes of
  kolclapp/bands.py in the CI run of b779965: all 300 readings equal to the printed digit (0.00000%),
  where the smallest step between neighbouring readings is 0.0023% (ss, -40 C, 1.62 V); the same
  rising_steps count, 0, at every corner.
- model: the model code of 6b5dc98 (node-B sweeps from scratch, gate-port sets one at a time) on
  today's circuit, the fixture of commit 6b9d83c (signoff sim at the five corners, scratch clone),
  against the CI run of b779965: the same band and amplitude codes and lock at every corner, the
  phase noise within 0.009 dB (-107.559 against -107.550 dBc/Hz at typical) and the drift within
  0.0002%. The model trim at its three corners: the locks within 0.4 mV and the drifts within
  0.0002%; the agreement bench: the same error, 0.5425%.
- model drive levels: the CI run of 5aad006 against that of b779965: every one of the 43 figures of
  the model bench at each of the five corners, the 8 of the model trim at each of its three and the
  13 of the agreement bench equal to the printed digit.
- trim: the trim code of 6b5dc98 (its frozen points one at a time, no operating-point start), on
  today's circuit (signoff sim at its three corners, scratch clone), against the CI run of b779965:
  the same band and amplitude codes at every corner; the trim's lock at typical 0.9098 against
  0.9101 V, the drifts within 0.0047% and the locks within 0.3 mV, below half of the trim's
  0.02% lock tolerance. The operating-point start (.nodeset from benches/bias_start.spice) is the
  part that moved them; in the bands deck the same start moved readings by up to 0.0095%, over half
  of tune_monotonic's smallest step, so the plain decks do not take it.
- power-up, at ss, -40 C, 1.62 V, where its rows run: the decks of 6b5dc98 on today's circuit against
  kolclapp/powerup.py (signoff sim): full swing 1.959 against 1.95898 us and the longest mid-rail
  stay 181.51 against 181.515 ps; the settling time 3.0264 us against the run's own end and
  3.0824 us against the settled reference, the correction that case T4 asks for. With en raised
  late, whose new bench runs a 100 ps step to 2.9 us before the tank runs: full swing 0.037964
  against 0.03783 us, settling 0.1435 against 0.1618 us and the mid-rail stay 48.53 against
  54.69 ps, inside the row's 300 ps.

The floor
~~~~~~~~~

The rows of the CI run of 5aad006 simulate 32.4 us of transients: the bands bench 12.0 us (300
runs of 40 ns at 5 ps), the two power-up benches 12.0 us (9.1 us at 10 ps and 2.9 us at 100 ps),
the trim 2.36 us, the model, model trim and agreement benches 3.13 us of gate-port drives and
detector runs, the buffer bench 0.5 us at 1 ps, and the other decks 2.39 us at 5 ps (2 ps for the
detector alone). The osc deck,
40 ns of the whole macro at 5 ps, takes 14.0 s alone here, 0.35 s a simulated nanosecond. At that
rate, half of it at 10 ps, with the model benches' operating points, sweeps and .noise at their
measured time and the buffer bench at its own, the rows need about 163 core-minutes here; the run
used 179 with pytest, the layouts, the extractions and the faults. On 8 cores that is a floor of
about 20 minutes for the spec stage and 23 for the run, about 57 minutes on the slower host (times
2.49), and about 87 minutes on two cores. The longest single deck, the power-up at 916 s, starts
only after the locked rows' runs, since signoff starts runs in the order of the rows, the locked
ones first, so the run took 35 min 36 s against that floor. Pinned to two cores, the CI run of
commit ea13860 (the same benches, two signoff runs at once) took 96 min 51 s and 190 core-minutes,
against that floor's 87 minutes and the aim of 120. The 30-minute aim on 8 cores and the 60-minute
aim on the slower host stay in signoff/pending.

Limitations of these figures
----------------------------

The bias, the buffer and the top cell are schematics, with estimated loads for Cb's plate and the
routes between the blocks. Wire resistance is not extracted, as the kit notes advise, so the
gates' poly resistance (about 2.6 ohm at g and 1.3 ohm at b in a resistance extraction run outside
CI) is not in the tank's loss. ngspice's trapezoidal integration at a 5 ps step reads frequencies
about 0.04% low against a 2.5 ps step (2.49796 against 2.49890 GHz in standalone ngspice runs
of the trim bench's deck at typical, taken from the CI run of commit ec2dee7), nearly the same at
every condition, so it cancels in drift and tuning figures.
