kolclapp datasheet
==================

kolclapp is a 2.5 GHz series-tuned Clapp LC oscillator hard macro on SKY130, the clock source of
the transmit PLL of a 2.5 Gb/s serial link. One nfet_01v8 (M1) takes its negative resistance from a
MIM capacitor Ce in its source. The series tank runs from M1's gate through a 20 pF DC block, the
off-macro coil and node B, which carries an inversion-mode pfet_01v8 varactor and a 4-bit MIM band
bank. A cascoded sink with a 3-bit amplitude DAC sets the core current from iref, a self-biased
buffer drives a full-swing clock into the first divider stage, and an amplitude detector reports
the swing to the analog test bus. After one production trim at 27 C and 1.8 V, the PLL holds
2.50 GHz with the control voltage inside 0.7 to 1.1 V from -40 to 125 C and 1.62 to 1.98 V.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 14 18 54

   * - Pin
     - Type
     - Range
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
     - single supply and ground
   * - vctrl
     - analog input
     - 0.2 to 1.6 V
     - varactor control from the loop filter. Frequency falls as vctrl rises. Decoupled by 10 pF
       inside the macro
   * - iref
     - analog input
     - 50 uA into the macro
     - reference current into an nmos diode. Without it clk is held low
   * - en
     - digital input
     - vdd level
     - high runs the core and the buffer. Low stops the core current and holds clk low, while the
       tank's bias stays
   * - band[3:0]
     - digital inputs
     - vdd level
     - band code. Each step adds about 67 fF at node B; code 15 gives the lowest frequency
   * - amp[2:0]
     - digital inputs
     - vdd level
     - amplitude code. The core current is (10 + code) units of 0.2 mA
   * - coil_a, coil_b
     - analog
     -
     - the coil, 6.25 nH with Q of 10 at 2.5 GHz and self-resonance near 10 GHz, in series between
       the DC block and node B
   * - clk
     - digital output
     - full swing
     - clock into the divider, which loads it as one TSPC stage
   * - amp_det, amp_ref
     - analog outputs
     - 0 to 1 V
     - amplitude detector, for the analog test bus (2 pF each). amp_det - amp_ref rises with the
       swing of M1's source; both are held low when en is low

Operating conditions and absolute limits
----------------------------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
     - Note
   * - Supply vdd
     - 1.62 to 1.98 V
     - every device is a 1.8 V device; do not exceed 1.98 V
   * - Junction temperature
     - -40 to 125 C
     -
   * - vctrl
     - 0.2 to 1.6 V
     - the varactor's well sits on an internal bias near 1.42 V (ff) to 1.50 V (ss). Above 1.6 V
       its p+ junctions forward-bias into the well by more than 0.2 V and draw current from the
       loop filter
   * - iref
     - 50 uA, from a source of at least 1 Mohm
     - below about 24 uA the macro holds clk low
   * - Coil
     - 6.25 nH, Q of 10
     - off-macro. Its series loss sets the amplitude and the phase noise

Using the macro
---------------

Apply vdd and iref, with en high or raised later. The macro precharges its filtered bias lines
for about 3 us after the enable path comes up (on rises once en is high and iref is present), and
holds clk low until the tank runs, so clk never rests between the rails. From a supply and iref
ramped from zero in 1 us with en high, clk reaches full swing 1.61 to 1.96 us after the ramp starts
and the frequency lies within 0.1% of its settled value 2.34 to 3.08 us after it; the precharge
ends 3.46 to 4.03 us after it (powerup bench at the five corners on the extracted core and bank,
make powerup, signoff sim on the tree of commit 31c4ca2). With en raised 2 us or more after vdd and
iref reach their levels (powerup_late in the same run, en at 3 us), clk reaches full swing 19 to
40 ns after en and the frequency lies within 0.1% within 0.17 us. The 100 ns start-up holds after
that wait: the startup row raises en with the bias lines settled, and there the tank starts
within 100 ns at band 0 and code 0, the slowest case. An en raised sooner, for example 100 ns after
vdd and iref reach their levels, misses it, because the bias lines are still coming up with en high
or low alike; clk then reaches full swing on the time scale of the power-up above, counted from the
start of the ramp.

A change of any band pin restarts the precharge for about 2.4 us. After a step from band 7 to
band 8 at typical the frequency lies within 0.1% of its settled value 0.38 us after the pin changes
(make bandstep on the extracted core and bank, signoff sim on the tree of commit 31c4ca2), so a
band search waits about 0.4 us a step.

Trim once at 27 C and 1.8 V, with vctrl held at 0.9 V:

1. Find the highest band code whose frequency at 0.9 V is above 2.50 GHz.
2. Find the lowest amplitude code at which amp_det - amp_ref reaches 150 mV.
3. Store both codes. The PLL then sets vctrl.

The production trim program (kolclapp/trim.py) does this in at most 12 measurements, by secant
steps on 1/f^2. The 150 mV reading corresponds to 0.54 Vpp at M1's source at typical, three times
the least swing that the buffer needs at its worst corner.

Performance
-----------

Every figure below comes from the CI run of commit 5aad006 (``.ci/run`` on a fresh clone with
an empty HOME and ../shared beside it, ``signoff run`` on every configuration; its spec stage
ended OPEN on core_stress alone, and every row's figure equals that of the CI run of commit
b779965, on the same circuit).
Transistor rows simulate the extracted netlists of the drawn core and band bank, with the bias,
the buffer, the detector and the top cell as schematics. Model rows come from the Python model,
whose parameters come from block simulations at the same corner. Phase noise is an estimate:
ngspice has no periodic noise analysis, so the model takes the device noise of one ``.noise`` of
the whole macro at the operating point, on every port that moves the frequency, each weighted by
its pushing figure (section Model of the design document). The model tables below give each
port's pushing and share at every corner. The corners are tt at 27 C and 1.8 V, ss
at -40 C and 125 C with 1.62 V and high resistance and capacitance, and ff at -40 C and 125 C with
1.98 V and low resistance and capacitance. Trim rows run at the four temperature and supply
extremes of one corner of each process.

.. include:: performance_table.rst

Area
----

.. list-table::
   :header-rows: 1

   * - Block
     - Area (um2)
     - Source
   * - kolclapp_core (M1, Ce, the varactor and its well decoupling)
     - 5587
     - signoff/kolclapp_core.toml, drawn, DRC and LVS clean
   * - kolclapp_bank (band bank)
     - 4994
     - signoff/kolclapp_bank.toml, drawn, DRC and LVS clean

The bias, the buffer, the detector, Cb and the decoupling are not drawn yet. Their MIM capacitors
alone take about 45,000 um2 of footprint with every metal 3_2 capacitor stacked on a metal 3_1 one,
counted from the schematics: in the top cell Cb's 20 pF stacked, 10 pF on vctrl and 20 pF on vdd
(about 20,100 um2), and in the bias the filters (10 pF on pbias, 6 pF on wpb, 10 pF on the sink's
line, 40 pF stacked on vb, 10 pF across vw's top resistors), the 4 pF timer, the band edge
detectors' delays, the 0.5 pF on each band pin and the bias's own decoupling (about 24,800 um2).

Curves
------

These curves were drawn by the plots step of make datasheet-plots (kolclapp/datasheet.py) from the
CI run of commit 63505ac (fresh clone, empty HOME, without ../shared beside it). They were not
redrawn for the circuit that the performance table gives, whose bias has its parallel devices
merged and a 4 pF precharge timer (design notes, CI over its time-outs); its rows moved by at most
0.3 dB in phase noise, 0.05% in drift and 8 mV in the lock against that run.

Frequency against control for every band at typical, at amplitude code 4. The lines are the
model (the tuning sweep of make datasheet-plots, run by signoff sim at tt on a clone of commit
63505ac, beside that CI run at the lowest scheduling priority) and the dots the transistors' bands
bench of the CI run.

.. image:: img/tuning_bands.png

Tuning ratio of band 0 against Ce, from the kit's varactor C-V and M1's gate capacitance at
typical, in the reference procedure's first-order form (Kao and Chien, Frequency Control in a Low
Voltage, Wide Tuning VCO Design at 2.4 GHz, section Tuning Range; make tuning-ratio).

.. image:: img/tuning_ratio.png

Phase noise against offset at each corner, model estimate at the trimmed and locked condition.

.. image:: img/phase_noise.png

Frozen frequency against temperature after the trim at 27 C and 1.8 V, with the codes and the
control voltage held.

.. image:: img/drift_temperature.png

The two drawn blocks, core (top) and band bank.

.. image:: img/kolclapp_core.png

.. image:: img/kolclapp_bank.png

Model
-----

The model solves the series loop at its first harmonic from block simulations at each corner:
the gate port under sine current drives, node B's C-V averaged over a sinusoidal charge, the
coil's impedance, the detector on the loop's own node-s waveform, and ``.noise``. It runs the
production trim at every corner, and its frequency lies within the specification's 1% of the
transistors at bands 0, 7, 8 and 15.

.. include:: model_tables.rst

Limitations
-----------

- Phase noise is an estimate. ngspice has no periodic noise analysis, so the device noise is that
  of the DC operating point, which overstates M1's noise. The frequency-noise term comes from one
  ``.noise`` of the whole macro on the ports that move the frequency (node B against vctrl, vw, g
  and the sink current), each weighted by the model's pushing figure; the loop filter's 1 kohm and
  iref's 1 Mohm belong to the PLL and are printed apart. A tone on each port's feed at typical
  agreed with the weighted sum within 0.3 dB for vctrl, vg and vw, and read 3.0 dB above it for
  the sink, outside the 2 dB aim (design document, section Noise paths into the tank).
- The model's node-s swing runs a few percent above the transistors', so a band whose frequency at
  0.9 V lies within about 0.3% of 2.50 GHz can trim to the neighbouring band on the model.
- The detector's mismatch was not simulated. Its offset sigma is estimated at about 6 mV against
  the 150 mV target.
- The bias, the buffer, the detector and the top cell are schematics with estimated wire loads,
  and wire resistance is not extracted.
- M1's gate exceeds the specification's 1.98 V against vss at band 15 and control 1.6 V. At code 7
  it peaks at 2.08 to 2.28 V over the five corners (core_stress row, CI runs of commits 6f28b49 and 8020f48). The trim takes
  codes 4 and 5 at the locked corners and code 7 at ss with low passives (make crossings); at code
  4 the gate peaked at 2.06 to 2.19 V on commit fdcec78, before the bias filters, and was not run
  again. At the 1.98 V corners the chip's supply peaks at about 2.01 V on its ripple. The row
  core_stress is open, with six attempts recorded in the design notes.
- The trim rows are judged at the locked corners. At the crossing of ss with low resistance and
  capacitance, which no locked corner holds, the trim takes code 7, the frozen frequency falls
  1.44% at 125 C and 1.62 V, and the lock there is an estimated 0.711 V, inside the specification's
  1.5% and 0.7 V by small margins, while the lock shift of -217 mV misses the own row's 150 mV
  (make crossings on commit 2623a83).
