# kolclapp

kolclapp is a trimmed 2.5 GHz series-tuned Clapp LC oscillator hard macro on SKY130, the clock
source of the transmit PLL of a 2.5 Gb/s serial link. One nfet_01v8 gets its negative resistance
from a MIM capacitor in its source, and a series tank of a DC-block capacitor, an inversion-mode
pfet_01v8 varactor, a 4-bit MIM band bank and an off-macro coil sets the frequency. After one
production trim at 27 C and 1.8 V, the PLL holds 2.50 GHz with the control voltage inside 0.7 to
1.1 V from -40 to 125 C and 1.62 to 1.98 V.

The core (M1, Ce, the varactor and its well decoupling) and the band bank are drawn by klayout.db
scripts, signed off in configurations of their own, and every row simulates their extracted
netlists. The bias, the buffer, the amplitude detector and the top cell are transistor schematics
with junction areas and estimated wire loads. A Python model of the tank, built from block
simulations at each corner, gives frequency, tuning gain, drift and a phase-noise estimate, and the
production trim runs on it as well as on the transistors. doc/datasheet.rst is the user guide.

```
 vdd ─────────────────────────┬───────────────────────────────────────┐
                              │ d                                     │
 iref ─► kolclapp_bias ─ vg ─ Rg ─┤ g  M1 (nfet_01v8, 480/0.5 um)     │
 amp[2:0] ─►  (cascoded mirror,   │ s ──► Cc ──► kolclapp_buf ──► clk ──► divider
 en ───────►   DAC, vg, vb, vw) ──┤ isink            (self-biased, on)
                                  Ce
 g ── Cb ── coil_a ═══ coil (off-macro) ═══ coil_b = B ──┬── Cv (pfet_01v8) ── vctrl
                                                         ├── kolclapp_bank ── vss  (band[3:0])
                                          vb ── Rb ──────┘   Cv's well on vw
```

## Results

Figures from the `spec` stage of the CI run of commit 5aad006 (`.ci/run` on a fresh clone with an
empty HOME and ../shared beside it), which gave every row the same figure as the CI runs of commits
b779965 and bc3db96. Transistor rows simulate the extracted core and bank, with the bias, the buffer, the
detector and the top cell as schematics ("extracted" below). Model rows come from the Python model,
built from block simulations at the same corner. The worst value is over the row's corners, its trim
points or its ten mismatch samples. The datasheet (doc/datasheet.rst) gives every row with its range.

| Row | Specification's limit | Result, worst over its corners | Source |
|---|---|---|---|
| osc_typical | 2.45 to 2.55 GHz at typical | 2.4885 GHz | extracted |
| osc_swing | at least 90% of vdd, held levels | 95.4% (ss, 125 C) | extracted |
| trim_lock_* | 0.7 to 1.1 V after trim | 0.795 to 0.958 V over 12 points | extracted, trim on transistors |
| drift_* | within 1.5% | -1.12% to +0.67% over 12 points | extracted, trim on transistors |
| tune_band0 | at least 4% | 12.2% (ss, -40 C) | extracted |
| tune_band7 | at least 4% | 7.4% (ss, 125 C) | extracted |
| tune_band8 | at least 4% | 6.9% (ss, 125 C) | extracted |
| tune_band15 | at least 4% | 4.7% (ss, 125 C) | extracted |
| band_overlap | at least 30% | 97.1% (ss, 125 C) | extracted |
| startup | at most 100 ns | 39.7 ns (ss, 125 C) | extracted |
| duty | 45 to 55% | 47.5% to 49.0% | extracted |
| duty_mismatch | 45 to 55% over 10 samples | 48.1% to 48.4% | extracted, mismatch |
| supply_current | at most 8 mA at typical, code 7 | 5.11 mA | extracted core and bank, schematic bias and buffer |
| phase_noise | at most -100 dBc/Hz at 1 MHz | -104.7 dBc/Hz (ff, 125 C) | model, estimate, every port counted |
| phase_noise_typical (stretch) | at most -106 dBc/Hz at 1 MHz | -107.55 dBc/Hz | model, estimate |
| phase_noise_budget (own) | at most -103 dBc/Hz at 1 MHz at every corner, the design plan's total | -104.7 dBc/Hz (ff, 125 C) | model, estimate, every port counted |
| port_noise_node_b (own) | at most 18 nV/rtHz at 1 MHz, 8 Hz/rtHz over the largest node-B pushing | 9.4 nV/rtHz (ff, 125 C) | extracted, .noise at the operating point |
| port_noise_vw (own) | at most 80 nV/rtHz at 1 MHz, 8 Hz/rtHz over the largest vw pushing | 28.5 nV/rtHz (ff, 125 C) | extracted, .noise at the operating point |
| model_agreement | within 1% | 0.54% | model against transistors |
| model_trim_lock, model_lock_* (own) | 0.7 to 1.1 V | 0.829 to 0.962 V over 5 corners and 12 points | model |
| model_drift, model_drift_* (own) | within 1.5% | -1.01% to +0.58% | model |
| clk_low_without_iref (own) | clk within 10% of vss | 0.02% (ff, 125 C) | extracted |
| tune_monotonic (own) | no rising 0.1 V step | 0 rising steps | extracted |
| lock_tracking_* (own) | lock shift within 150 mV | -117 to +40 mV over 12 points | extracted, trim on transistors |
| bank_stress (own) | at most 1.98 V across any bank device | 1.980 V, the pin level at 1.98 V (ff, -40 C) | extracted |
| core_stress (own) | at most 1.98 V across any core device | 2.08 to 2.28 V, open | extracted |
| well_forward_bias (own) | at most 0.2 V at vctrl 1.6 V, 1.62 V | 0.180 V (ff, -40 C) | extracted |
| powerup_* (own) | full swing within 5 us, within 0.1% of the settled frequency by 20 us, no stay at mid-rail over 300 ps, last 1 us within 0.02% | 1.96 us, 3.08 us, 182 ps, +0.016% (ss, -40 C) | extracted |
| powerup_late_* (own) | the same from en raised at 3 us | 0.038 us, 0.162 us, 55 ps, +0.005% (ss, -40 C) | extracted |
| detector_monotonic (own) | reading never falls with swing | 0 falling steps | detector schematic |
| detector_settle (own) | at most 20 ns | 14.4 ns (ss, 125 C) | detector schematic |
| buffer_least_input (own) | at most 0.18 Vpp | 0.173 Vpp (ss, -40 C) | buffer schematic |
| core_cv_ratio (core's own) | at least 3.5 | 3.89 to 4.02 (CI run of commit 8b9093e; the core has not changed since) | extracted core |
| bank_step_error (bank's own) | at most 25% | 6.5% to 7.9% (CI run of commit 8b9093e; the bank has not changed since) | extracted bank |

In the same run signoff/kolclapp.toml ended SIGNOFF OPEN (core_stress alone, listed) and
signoff/kolclapp_core.toml and signoff/kolclapp_bank.toml SIGNOFF PASS. The planted circuit faults
are each caught by a row of a short bench: bank_rail_on_vdd (the bank's logic rail tied to vdd) by
bank_stress, and vb_filter_bypassed (the varactor replica driving vb ahead of its filter),
precharge_polarity (the filters' bypass switches closed for good once the precharge has run) and
pbias_filter_skipped (every pmos feed's gate taken ahead of pbias's filter) by the own row
port_noise_node_b. The core's and the bank's configurations pass DRC in KLayout and Magic, LVS and
extraction, and the core's planted layout fault (the vctrl spine too close to Ce's MIM) is caught
by DRC. The core is 5587 um2 and the bank 4994 um2.

The own row core_stress (at most 1.98 V across any two terminals of any core device at amplitude
code 7, bands 0 and 15, control 0.2 and 1.6 V) is open. M1's gate reaches 2.08 to 2.28 V against
vss over the five corners in this run. signoff/pending lists it, and the design notes record six
attempts. The last two, M1 in a deep n-well with its body on node s, met the row at 1.54 to 1.80 V
(signoff sim on commits 2939b90 and c7e7a43, extracted core and bank) but were taken back out: the
first for the trim's drift and the simulation time that it cost, the second, whose faster junction
card ran at the old speed, because the trim at ff went to band 9, with its lock at 125 C, 1.62 V at
0.660 V, below the specification's 0.7 V.

## Use

| Command | What it does |
|---|---|
| `make sim` | runs the whole circuit at typical and prints frequency, swing, duty and supply current |
| `make test` | runs pytest, draws and extracts the core and the bank, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make layout` | draws the core and the bank into build/gds |
| `make pex` | extracts them and folds their fingers onto the schematic's slices, into build/pex |
| `make layout-plots` | plots of both layouts, into doc/img |
| `make settle` | the trim's conditions run for 200 ns against the judged 40 ns, twice (the second from the first run's slow levels), at three corners |
| `make tones` | a 2 MHz tone on each noise port's feed in turn at typical, against the model's weighted sum of the ports |
| `make bandstep` | the frequency's settling after a band change from 7 to 8 at typical |
| `make powerup` | power-up from zero supply with en high, and with en raised later, at every corner |
| `make crossings` | the shortest benches at the corner crossings, and one trim at each passive crossing |
| `make mismatch` | the trim over ten mismatch samples, read at its worst point (125 C, 1.62 V) |
| `make cv` | varactor C-V at -40, 27 and 125 C for tt, ss and ff, into doc/cv_table.rst and doc/img/varactor_cv.png |
| `make tuning-ratio` | tuning ratio against Ce, into doc/img/tuning_ratio.png |
| `make sizing` | sizing tables from the last sign-off run, into doc/sizing_tables.rst |
| `make model-tables` | the model's tables from the last sign-off run, into doc/model_tables.rst |
| `make datasheet-plots` | the model's tuning sweep at typical, then the datasheet's curves from the last sign-off run, into doc/img |

`make sim` and `make test` create the pinned Python environment in .venv on first use. Only
`SIGNOFF PASS`, the last line of `signoff run`, means signed off. `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`. CI is `.ci/run`, which checks the tools,
calls `make test` and then prints its cost: its wall time, its core-minutes (the CPU time of
everything that it ran), the osc deck at typical timed alone, the osc deck of commit 6b5dc98 rebuilt
and timed alone, and a table of run time by bench and corner, each scaled to the slower 8-core host
on which that deck of 6b5dc98 took 42.3 s alone.

The last CI run on 8 cores, of commit bc3db96 on a fresh clone with an empty HOME and ../shared
beside it, alone on this machine, ended as above in 35 min 52 s, with 180 core-minutes; the
osc deck took 14.5 s alone and that of 6b5dc98 15.9 s, a scale of 2.66. Scaled, the longest deck
is the power-up at 48% of its 90 minutes and no other deck passes 41% of its time-out. Against CI's
aims: 35 min 52 s against the specification's 30 minutes on 8 cores, and about 95 minutes (the
whole run scaled by 2.66) against 60 minutes on the slower host, both missed. The last CI run
pinned to two cores (`taskset -c 0,1 bash .ci/run`), of commit ea13860 (5aad006 with two signoff
runs at once on hosts of up to four cores) on a fresh clone with an empty HOME and nothing beside
it, ended the same way, with the lock check not applicable, in 96 min 51 s with 190 core-minutes,
within the aim of 120 minutes; there four ngspice processes shared two cores at times, and scaled by
that run's 2.63 the bands decks took 57 to 70% and the trim at ff, -40 C 78% of their time-outs.
signoff/pending (ci_time) gives the floor that the rows' simulated time sets.

## Pins

| Pin | Type | Range | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | single supply |
| vctrl | analog input | 0.2 to 1.6 V | varactor control from the loop filter. Frequency falls as vctrl rises |
| iref | analog input | 50 uA into the macro | reference current. Without it clk is held low |
| en | digital input | vdd level | high runs the macro. Low stops the core current and the buffer and holds clk low, while vg and vb stay biased |
| band[3:0] | digital inputs | vdd level | band code. Code 15 adds the most capacitance and gives the lowest frequency |
| amp[2:0] | digital inputs | vdd level | amplitude code. The core current is (10 + code) units of 0.2 mA |
| coil_a, coil_b | analog | | the coil, 6.25 nH with Q of 10, in series between Cb and node B |
| clk | digital output | full swing | clock into the divider input |
| amp_det, amp_ref | analog outputs | 0 to 1 V | amplitude detector for the analog test bus. The trim takes the lowest amp code at which amp_det - amp_ref reaches 150 mV |

## Tools

The project needs ngspice (45 was used), Magic, netgen and KLayout, and `signoff`, the sign-off
command installed on the machine, whose last line decides: only SIGNOFF PASS is signed off. The kit
is SKY130 under `$PDK_ROOT` (sky130A, models from libs.tech/combined). The layouts are drawn with
the klayout module of `$PYTHON_EXE`. Python 3.11 with numpy, matplotlib and pytest, pinned in
requirements.txt, runs the measurements, the trim and the reports.

## Documents

- doc/datasheet.rst: the user guide, with every figure, its source and its run
- doc/design.rst: the design, the tank sizing, the varactor bias, the detector, the trim and the model
- doc/design_review.rst: faults found in the plan, with their fixes and the runs that cover them
- doc/design_notes.rst: design failures met, with cause and fix
