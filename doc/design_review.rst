Design review
=============

The plan was reviewed before any circuit work, from the specification and the plan alone, by hand
calculation against the kit's model cards. A second reading of the plan added case C1. Cases D1 and
D2 came out of the first simulations of the tank and changed the architecture, so they are listed
here with the same treatment (their figures come from design-time port-impedance runs of the
schematic, whose folders were not kept). The circuit as built was then reviewed again, by reading its cells,
benches and documents and the waveforms of a clean CI run, and cases S1 to S8 follow. Case S9 came out of the model's first phase-noise estimate. The drawn core and the model were reviewed once more (cases S10 to S20), and the plan's next step was reviewed by reading (cases N1 to N5). A clean CI run that timed out on a slower host, and a reading of the plan for CI's cost and the deep n-well, gave cases T1 to T7 (T5 and T7 are listed as open). The table gives each
failing case, its severity, the fix or the reason for none, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - M1's gate-to-ground capacitance (Cgd, Cgb, Cb's plate) divides Rneg by (1 + Cp/Cser)^2. A
       wide, short M1 has so much Cp and source junction that the core does not start at ss, 125 C,
       band 0, code 0.
     - high
     - Cp enters Rneg and Ceff in the sizing. M1 uses L = 0.5 um and only 480 um. Cb is a stacked
       MIM, which halves its substrate load on coil_a (that load acts through Cb as Cp).
     - startup bench at every corner. The sizing section of the design document gives Cp, Cser and
       the start-up ratio at typical and at the start-up case.
   * - R2
     - At 1.33 mA the weakest amplitude code has a start-up ratio near 1.2 at ss, 125 C.
     - high
     - Code 0 sinks 2.0 mA and code 7 3.4 mA. The start-up row runs at band 0, code 0, 0.9 V.
     - startup and supply benches.
   * - R3
     - The varactor threshold drifts about -1.5 mV/K, so the lock voltage falls about 0.145 V at 125 C.
     - high
     - vb comes from a pfet_01v8 replica of Cv at the same length, in weak inversion like the
       varactor at 0.9 V, so that vb rises about 2.5 mV/K (case S3). Neither well is on vdd, and
       vw still moves 20 to 40 mV with the supply, about 0.13% of supply pushing.
     - make cv (the varactor's lock shift over -40 to 125 C at each process), and the trim bench
       (trim_lock, drift and, for the whole tank, lock_tracking).
   * - R4
     - The C-V transition sits above the 0.9 V trim point, where the slope is low.
     - high
     - The C-V was measured first, swing-averaged. The averaged curve spreads the transition over
       the lock window, and the slope at 0.9 V is stated for the sizing.
     - cv bench and bands bench. The design document states dCv/dvctrl at 0.9 V.
   * - R5
     - Band 15 cannot reach 2.50 GHz at ff with low MIM capacitance.
     - high
     - L is set for 2.50 GHz at band 5, with the bank's off-state capacitance counted.
     - trim bench at ff. The crossings are run outside CI in a later step.
   * - R6
     - If en dropped vg, Cb would recharge through Rg and Rb for over 100 ns.
     - high
     - en gates only the sink and the buffer. vg, vb and Cb's charge stay while en is low.
     - startup bench, whose operating point is taken with en low.
   * - R7
     - The core is current-limited, so the amplitude code never changes a 400 mVpp target.
     - medium
     - The swing target of the trim is the node-s swing that typical reaches at code 3.
     - trim bench at every corner. The design document gives node s and vg at each corner.
   * - R8
     - Without iref the self-biased buffer rests at mid-rail and the divider's state is undefined.
     - medium
     - kolclapp_bias detects iref and drives the buffer's enable low, which holds clk low.
     - noiref bench, own row clk_low_without_iref.
   * - R9
     - The trim bench fits the CI aim only on 8 cores.
     - medium
     - At most 12 simulations a trim run, secant steps on 1/f^2, each search bounded by count.
     - trim bench (it prints the count it used). The CI time is in the README.
   * - C1
     - With the varactor's n-well on vctrl, Cv is near flat band at 0.2 V and falls until about
       0.5 V before inversion raises it, so frequency first rises with control and a PLL can latch
       at the rail.
     - high
     - Cv's n-well is tied to vw (about 1.48 V, from a bias of its own), well above node B, so the
       device never reaches accumulation and Cv rises over the whole control range. A well on vdd
       was tried first and moved the transition about 0.15 V higher and added supply pushing.
     - bands bench steps control by 0.1 V in bands 0, 7, 8 and 15, and the own row tune_monotonic
       requires that frequency never rises.
   * - D1
     - With M1's body on vss, gmb and the source junction, behind the kit's per-instance body
       resistors, load node s. The gate port's Rneg at 2.5 GHz was a third lower than with the body
       tied, and the start-up ratio at ss, 125 C, code 0 fell to about 1.3.
     - high
     - M1 is built from 60 um slices, and a narrower 480 um at L = 0.5 um gives the most Rneg per
       mA. An isolated p-well with the body on the source gave a third more Rneg, but the kit's
       p-well junction model stalled ngspice (design notes), so the body stays on vss. The
       small-signal start-up ratio is 1.8 at typical and 1.4 in the start-up case, below the plan's
       budget, and the start-up row is met at every corner.
     - startup bench at every corner, port bench (make sizing).
   * - D2
     - Cb's metal 3 plate, about 0.18 pF for a single 20 pF MIM, sits at coil_a. Through Cb it acts
       on the tank like a shunt at the gate and raised the series loss by about 40%.
     - medium
     - Cb is built as cap_mim_m3_1 with cap_mim_m3_2 stacked on it, so its area and plate load
       halve. Its top plate (metal 4) stays on the gate.
     - osc and startup benches.
   * - S1
     - Frequencies were read before the tank's bias settled. A 400 ns osc run put the 20 to 30 ns
       frequency 0.52% above the settled one, and trim runs of 16 ns 0.64 to 0.71% above.
     - high
     - The kick now goes across the coil, so it leaves no charge on the tank's bias decoupling, vg
       and vb are four units of their replicas, so they hand back the charge that the tank
       rectifies at start-up within a few tens of ns, and every judged run lasts 40 ns. make settle
       on commit a59c700 put every judged frequency within 0.035% of its value after 200 ns (ten
       bias time constants) at tt, ss and ff, at the osc condition, the trim condition and the four
       frozen points.
     - make settle, recorded in the design document (section Settling of the tank's bias).
   * - S2
     - An off band switch saw vdd plus node B's coupled swing, 2.4 V at ff, and the pin buffers saw
       the supply's 37 mV ripple and the ground bounce on top of vdd.
     - high
     - The bank's logic runs on vw through an RC filter and never touches vdd. Each off plate
       returns through an inverter of its own to vw, about 1.48 V, and swings about it. band_n has
       a small MIM against ripple, and the register-file sources share the chip's ground. The
       largest voltage is the pin level itself, 1.98 V at the 1.98 V corners, and an off plate
       reaches 1.85 V at ss, 125 C (CI run of commit af18ba3).
     - bankstress bench, own row bank_stress (at most 1.98 V across any two terminals of any bank
       device at bands 0 and 15, code 7, every corner). The planted fault bank_rail_on_vdd must
       fail it.
   * - S3
     - The drift came mostly from outside the varactor, and supply pushing of 0.4 to 0.6% was
       claimed to be absent.
     - high
     - A breakdown by cause on the extracted core and bank is in the design document (section
       Drift by cause). The varactor's own drift, about -3% at 125 C, is cancelled by vb, whose
       slope is now 2.5 mV/K (vx runs above its zero temperature coefficient density), so that it
       also takes some of M1's and node s's drift. The rest of the tank gives -0.73% and +0.59%,
       the sink's junctions and the bank almost nothing. Supply pushing, +0.37% from 1.62 to
       1.98 V, comes from vw and vg (0.13% and 0.10%) and the tank. The aims of 1.0% and a lock
       within 0.75 to 1.05 V are met at all twelve points in the CI run of commit af18ba3 (drift
       -0.79% to +0.59%, lock 0.789 to 0.977 V). The own row lock_tracking
       judges the whole tank's lock shift and replaces varactor_tracking.
     - trim bench (drift, trim_lock, lock_tracking) at three corners and twelve points; the
       breakdown runs named in the design document.
   * - S4
     - The C-V's steep part sits above the trim point, so high bands gain little below the lock,
       and ss with low passives and ff with high passives were never trimmed.
     - medium
     - Not met as an aim after three attempts, recorded in the design document (section C-V and
       the trim point): the transition sits at vb plus the varactor's threshold, about 1.1 to
       1.2 V, and vb cannot go below 0 V at -40 C. A shorter varactor would cost tuning range that
       band 15 does not have. The trim at ss with low passives and at ff with high passives, at the
       four temperature and supply points, is run by make crossings and recorded.
     - make crossings (trim at ss_027C_1v80_lowrc and ff_027C_1v80_highrc), recorded in the design
       document.
   * - S5
     - vw, vg through 100 kohm, sat near 1.23 V at ff, 125 C, 1.62 V, so at vctrl = 1.6 V the
       varactor's p+ junctions were forward-biased by 0.35 V and drew microamps.
     - medium
     - vw comes from a 14.5/9 gate-source multiplier fed at low density, near 1.42 V at ff and
       1.50 V at ss, independent of vdd. In the CI run of commit af18ba3 the forward bias at ff,
       125 C, 1.62 V is 0.156 V with 248 nA into vctrl, and 0.173 V at most at any corner.
     - wellbias bench (operating point at vctrl = 1.6 V, printing vw, the forward bias and the
       current into vctrl), own row well_forward_bias, at most 0.2 V at every corner at 1.62 V.
   * - S6
     - The clock's swing figure counted overshoot, and vss had no package path.
     - medium
     - osc.swing_pct reads the levels that clk holds in the middle half of each phase. The
       overshoot is the output inverter's gate-drain capacitance coupling its input edge into clk
       (a run with a 10 fF load in place of the divider kept it). vss has 0.5 ohm and 0.5 nH, and
       the divider and the register-file sources share the chip's ground.
     - osc bench (osc_swing), tests of the held levels on an overshooting clock in
       tests/test_measure.py.
   * - S7
     - The amplitude trim reads node s, which no tester can see, against typical's own code-3
       swing.
     - medium
     - The macro gains an amplitude detector (kolclapp_det), a replica-referenced peak follower
       on node s with two outputs, amp_det and amp_ref, for the analog test bus. The trim takes
       the lowest code whose reading amp_det - amp_ref reaches 150 mV, the reading at 0.54 Vpp at
       typical. That swing is three times the buffer's least input at its worst corner (0.173 Vpp
       at ss, -40 C, 1.62 V, buffer_input bench), and the model's phase noise at the trimmed code
       is below the specification's limit at every corner. The trim on transistors and the trim on
       the model both judge the detector: the model runs the detector on its own node-s waveform.
     - trim and modeltrim benches; own rows detector_monotonic, detector_settle and
       buffer_least_input; the model bench prints the reading at every corner.
   * - S8
     - A fresh machine had no Python environment for make sim.
     - low
     - make sim and make test create the pinned environment in .venv themselves, and .ci/run
       calls make test.
     - a fresh clone with an empty HOME, in the CI run named in the README.
   * - S9
     - The bias's low-frequency noise reached the tank. The sink line's flicker noise, scaled by
       the mirror, and vb's noise gave the first phase-noise estimate a 1/f^3 corner near 78 MHz
       and -96.7 dBc/Hz at 1 MHz at typical, short of the specification's -100 dBc/Hz.
     - high
     - The sink legs take their gate through 1 Mohm and 10 pF, and vb reaches Rb through 200 kohm
       and 10 pF. The model's estimate counts the sink current's and vb's noise at 1 MHz through
       its own pushing figures.
     - model bench (phase_noise at every corner). The planted fault vb_filter_bypassed, written to
       fail phase_noise, moved it to -96.7 dBc/Hz at ss, -40 C on the first filters; on the final
       circuit it reaches only -100.08 dBc/Hz (ff, 125 C), inside the specification's limit, and
       was caught by the own row phase_noise_budget (the design plan's -103 dBc/Hz at every
       corner). It now fails the own row port_noise_node_b of the short port-noise bench, whose
       .noise of the whole macro reads node B's noise at 1 MHz (case T1).
   * - S10
     - The phase-noise estimate left out the noise that vg puts on node B through Cb, the largest
       term: about -93 dBc/Hz at 1 MHz at typical and -88 dBc/Hz at ff, -40 C with every path
       counted, where the model printed -112.1 and -104.8.
     - high
     - Every pmos feed takes its gate from pbias through 2 Mohm and 10 pF to vdd, vb's filter
       capacitor grew from 10 to 40 pF, so node B follows g at 0.4 and not 0.55, and the model takes
       its frequency noise from one .noise of the whole macro on five weighted ports. The estimate
       lies between -104.9 and -110.0 dBc/Hz at the five corners (design document, section Noise
       paths into the tank).
     - model bench (phase_noise at every corner, the ports' pushing and shares printed), make tones,
       planted fault pbias_filter_skipped (every pmos feed's gate taken ahead of pbias's filter),
       which must fail the own row port_noise_node_b (node B's noise at 1 MHz, four times over
       with the patch); vb_filter_bypassed must fail the same row (row S9).
   * - S11
     - vw's noise, 64 to 115 nV/rtHz at 1 MHz, was not counted either.
     - high
     - vw's feed takes its gate through 2 Mohm and 6 pF, the multiplier runs at four times the
       current with an nmos of sixteen times the area, and 10 pF across its top resistors. vw
       carries 14 to 29 nV/rtHz at 1 MHz, and its own pushing (78 to 99 MHz/V) is a port of the
       model.
     - model bench; make tones (vw's weight within 0.1 dB at typical).
   * - S16
     - make sim failed on a fresh clone, because it did not build the extraction that it
       simulates.
     - high
     - make sim, and every make target that runs signoff sim, depend on make pex.
     - a fresh clone with an empty HOME, make sim then make test, in the CI run named in the
       README.
   * - S17
     - M1's gate peaks above 1.98 V against its body at amplitude code 7.
     - medium
     - Not fixed. The own row core_stress judges every core device at code 7, bands 0 and 15,
       control 0.2 and 1.6 V; three attempts (vg lower, fewer units at the top codes, both) and three
       more (a gate-to-source MIM, and twice M1 in a deep n-well with its body on node s, which
       met the row; the first cost trim drift and simulation time, the second, with a faster
       junction card, sent the trim at ff to band 9 and its lock at 125 C, 1.62 V below 0.7 V;
       both were taken back out) are in the design notes, and the row stays open in signoff/pending with its best figure. The gate swings
       hardest at high control and high band, where node B's capacitance is largest.
     - corestress bench (own row core_stress, open).
   * - S18
     - A band change disturbed the tank for microseconds, through the vb filter's slow mode.
     - medium
     - Every band pin's edge restarts the precharge, so the filters are bypassed for about
       1.6 us and node B returns with the bias generators' own time constants.
     - make bandstep, recorded in the design document and the datasheet.
   * - S20
     - After power-up the filtered lines took tens of microseconds to charge, the tank did not
       start, and clk sat at mid-rail.
     - high
     - A timer bypasses the four filter resistors while en is low and for about 1.6 us after on
       rises. The buffer holds clk low until the tank runs.
     - powerup benches (own rows at the slowest corner), make powerup at every corner.
   * - N1
     - vw's pushing was read from a 5 MHz tone against its feed and had no budget line.
     - high
     - vw is a port of the model with its own pushing figure and budget line, and is quieted at
       its source.
     - model bench; make tones with a 2 MHz tone on vw's feed.
   * - N2
     - A filter on vg itself would hold the start-up charge for microseconds.
     - high
     - vg is not filtered; its feed's gate line is. The slow modes of the other filters are shown by
       make settle, whose second run starts the filtered nets at the levels the first run ended at.
     - make settle, recorded in the design document.
   * - N3
     - Halving CI's core-minutes was not reachable without easing a check.
     - high
     - The trim runs once a corner (N4). No gate was eased; CI's time stays listed in
       signoff/pending.
     - the time that .ci/run prints, in the CI run named in the README.
   * - N4
     - One trim a corner broke the trim's 12-simulation budget, and lock_tracking still ran twelve
       trims.
     - medium
     - The search keeps 12 simulations and every point has 3 of its own. lock_tracking became four
       rows of the same run, and no row sweeps the trim with at.
     - trim bench, which prints the simulations it used.
   * - N5
     - A tone on one port could not check that port's weight alone.
     - medium
     - Every tone run records all five ports, and the measured modulation is compared with the
       weighted sum over all of them.
     - make tones.
   * - T1
     - CI failed on a clean clone on a slower 8-core host by time-outs: the bands bench ran into
       its 60 minutes at every corner, the model, model trim and agreement benches into their 30.
       Eight decks side by side ran about 1.8 times slower than one alone there.
     - high
     - The work in each deck was cut (the model's node-B sweeps and gate-port drive levels, the
       bias's device count, the phase-noise faults, the power-up runs), the bands deck runs as two processes side by side,
       and signoff starts half as many runs as the host has cores. Every deck is judged against
       half of its time-out, scaled to that host by the osc deck of commit 6b5dc98 timed alone.
     - the table of run times by bench and corner that .ci/run prints, with the wall time, the
       core-minutes and both osc decks' times alone, for the CI run named in the README.
   * - T2
     - A staircase of control steps in one bands run drifts through the vb filter's slow mode.
     - high
     - Every reading stays a run of its own from its own operating point; the 60 runs are split
       between two ngspice processes, each running the same decks as before.
     - the bands side-by-side at every corner in the design document (section CI's cost).
   * - T3
     - The work that the rows keep needs more than CI's 30 minutes on 8 cores.
     - high
     - No row, corner, sample or search budget was cut. The floor of the work is computed from the
       simulated time that the rows need and recorded, and the aims that it puts out of reach stay
       in signoff/pending under ci_time.
     - ci_time in signoff/pending; the CI runs on 8 cores and pinned to two cores, named in the
       README.
   * - T4
     - The power-up's settled reference still drifted, because the precharge ended about 1.2 us
       after the tank started at ss, -40 C, while vb's replica was still pulling the start-up kick
       out of vb's 40 pF; vb kept about 50 mV and bled it through 200 kohm.
     - high
     - The precharge timer has 4 pF in place of 2 pF, so the precharge lasts about 3 us after on
       rises and after a band edge. The power-up benches take the settled frequency from a third run
       that starts every filtered net at its generator's level, and judge the time to 0.1% against it.
     - powerup benches at ss, -40 C in CI; make powerup at every corner and make bandstep, with the
       same reference, recorded in the design document.
   * - T5
     - Nothing judges the band and amplitude codes that the trim takes, and its searches return an
       end code that misses the target.
     - medium
     - Not yet fixed: it belongs with the deep n-well step, which re-centres the codes.
     - listed in signoff/pending (review_T5).
   * - T6
     - A side-by-side at one corner cleared a faster bench that failed at another.
     - medium
     - Each bench that now measures differently was run side by side with the bench it replaces at
       every corner that its rows run at, on the same circuit.
     - the side-by-sides in the design document (section CI's cost).
   * - T7
     - The datasheet's phase-noise curve is extrapolated from the model's frequency noise at
       1 MHz through a fitted corner, while the bias's filters shape that noise near 8 to 20 kHz.
     - medium
     - Not yet fixed: the weighted-sum .noise swept over the offsets belongs with the model's next
       step.
     - listed in signoff/pending (review_T7).
