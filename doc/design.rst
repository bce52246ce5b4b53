kolclapp design
===============

kolclapp is a series-tuned Clapp oscillator. M1, an nfet_01v8 with its drain on vdd, gets a
negative resistance from the MIM capacitor Ce in its source. The series tank runs from the gate
through the DC block Cb and the off-macro coil to node B, which carries the inversion-mode varactor
Cv and the 4-bit band bank. A cascoded mirror sinks the core current from node s, and a
self-biased buffer, AC-coupled to node s, drives clk into the first divider stage. All figures in
this document are from the schematic (first cut, not drawn) with junction areas and estimated wire
loads. Each table names the run that made it. Figures in the text come from the CI run of commit
2c2314a (its sign-off run folder, and ``make sizing``, ``make cv`` and ``make tuning-ratio`` on
the same clone), except where the text names another run.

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
   is 0.52 pF of MIM. M1's source junction, the sink's output (0.36 pF) and the buffer's coupling
   (0.02 pF) bring Ce to about 1.0 pF. The sink's and the buffer's figures come from their block
   benches at tt (``signoff sim`` outside CI, block benches not kept in the project).
2. Cb = 20 pF, twenty times Ce, as ten stacks of cap_mim_m3_1 under cap_mim_m3_2. Metal 4, the
   top plate of the lower MIM, is on the gate.
3. Cv is 800 um of pfet_01v8 at L = 0.5 um. Its swing-averaged capacitance at 0.9 V is 1.09 pF,
   near Ce.
4. The bank's step is 71 fF (unit MIM 86 fF over a 42 um switch), 1.07 pF full scale, with
   0.22 pF at code 0, from the bank's AC block bench at tt (``signoff sim`` outside CI).
5. L last: 6.9 nH puts band 5 at 2.50 GHz at 0.9 V at typical.

With M1's Cgs + Cgb of 1.26 pF at code 4 (m1caps bench, in the sizing tables) and Ce of about
1.0 pF, Cser is 0.56 pF. Cp is about 0.24 pF: M1's Cgd of 0.12 pF, 0.03 pF of gate wiring and
Cb's 0.09 pF plate, both estimated. Cp/Cser is therefore 0.43, and Cp divides Rneg by about 2.0.

The tuning ratio of band 0 against Ce follows the reference's section Tuning Range, with the
kit's varactor C-V and M1's gate capacitance. At the design's Ce it is about 18%, against 17.0%
that the bands bench of the CI run measures for band 0 at typical.

.. image:: img/tuning_ratio.png

Varactor and its bias
---------------------

Cv's gate is node B, held at vb through Rb = 1.5 kohm. Its drain and source are vctrl, and its
n-well is vw, which is vg (about 1.33 V) through 100 kohm with 4 pF in the core. With the well on
vctrl, the device would pass through flat band at low control, and frequency would rise with
control there (design review, case C1). With the well on vdd, the body effect would follow the
supply. On vw the device never reaches accumulation, and the body bias at the lock point is only
about 0.4 V, so the transition sits near 1.12 V, closer to the 0.9 V trim point.

vb comes from a pfet_01v8 replica of the varactor at the same length, 100 um at about 0.09 uA/um,
with its well on its source, hung from vx, a gate-source multiplier near 1.1 V: vb = vx - |Vgs|.
At 0.9 V the varactor works on the foot of its C-V, in weak inversion, so the replica runs in weak
inversion too, and vb rises 2 mV/K (0.04 V at -40 C, 0.17 V at 27 C, 0.37 V at 125 C, at
typical). The cv bench measures the C-V at -40, 27 and 125 C, small-signal and averaged over a
node-B amplitude of 0.38 V, and finds where the averaged Cv regains its 27 C value at 0.9 V. That
amplitude is from the osc bench of the cut before the well moved to vw. The CI run's osc bench
shows 0.35 V at typical, so the averaging assumes a swing about 9% too large, and the cv figures
have not been run again with 0.35 V.

.. include:: cv_table.rst

.. image:: img/varactor_cv.png

Sizing
------

.. include:: sizing_tables.rst

The small-signal start-up ratio is below the plan's budget of 3 at typical and 1.6 in the start-up
case. The binding row is the start-up time, which the startup bench meets at every corner (within
31 ns of enable), because the coil's Q of 10 gives the tank a time constant of a few ns. M1 stays
saturated at the gate's peak at ss, -40 C, 1.62 V and code 7 (the gate rises 0.5 V above the
drain, well under M1's threshold there). Node s's trough reaches 0.32 V at typical and 0.37 V at
ss, -40 C at code 7, at or just below the 0.35 V edge of the sink's compliance, so the sink
current dips briefly at each trough.

Bias, buffer and enable
-----------------------

The bias takes iref into a plain diode and mirrors it through a pmos line at L = 2 um. The sink has
17 cascoded units of 0.2 mA (ten always on, then 1, 2 and 4 for amp[2:0]), each with an nmos switch
in series at its foot. vg is a replica of M1 on a 10 kohm resistor. en gates only the sink and the
buffer: vg, vb and Cb's charge stay while en is low. An iref detector holds the buffer's enable
low when the reference current is missing, so clk is held low.

The buffer couples node s through 0.2 pF into a self-biased inverter with a pfet bleeder (without
it the stage has no gain at ss, -40 C, 1.62 V), then through a second coupling into a second
self-biased stage and a NAND of the same size, whose trip point tracks it, and an output inverter.

Trim
----

``kolclapp/trim.py`` runs on transistors. It picks the band nearest 2.50 GHz at 0.9 V at 27 C and
1.8 V by secant steps on 1/f^2 (three or four runs in the CI run), then the lowest amplitude code whose
node-s swing reaches 0.58 V (the typical swing at band 5 and code 3, less 1%), then the lock voltage, again by secant
steps. With those frozen, it measures the drift at the point's temperature and supply and locks
again there. A run holds at most 12 simulations. Every simulation starts from its own operating
point with a kick and runs 16 ns, so that all searches compare runs of the same length: the bank's
gates settle in up to 100 ns and the tank's bias through Rg, Rb and Cb in about 130 ns, so a state
carried over from the last run would be wrong after any input change.

Limitations of these figures
----------------------------

Frequencies are measured over the last 20 cycles of runs of 16 to 30 ns. The tank's DC bias
relaxes through Rg, Rb and Cb with a time constant of about 130 ns, because the varactor and M1
rectify part of the swing at start-up. A 400 ns run of the osc deck at typical (``signoff sim``
outside CI, on commit 8dbf35a) gave 2.4988 GHz over 20 to 30 ns and 2.4861 GHz over 390 to 400 ns,
while node B's mean fell from 0.204 V to 0.174 V, which is vb. Absolute frequencies in the benches
are therefore about 0.5% above the settled ones, and lock voltages about 50 mV above. Both trim
conditions use runs of the same length, so the offset cancels in the drift to first order. The
difference that remains has not been measured.
