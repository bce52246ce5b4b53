# kolclapp

kolclapp is a trimmed 2.5 GHz series-tuned Clapp LC oscillator hard macro on SKY130, the clock
source of the transmit PLL of a 2.5 Gb/s serial link. One nfet_01v8 gets its negative resistance
from a MIM capacitor in its source, and a series tank of a DC-block capacitor, an inversion-mode
pfet_01v8 varactor, a 4-bit MIM band bank and an off-macro coil sets the frequency. After one
production trim at 27 C and 1.8 V, the PLL holds 2.50 GHz with the control voltage inside 0.7 to
1.1 V from -40 to 125 C and 1.62 to 1.98 V.

This is the first cut: every block is a transistor schematic, simulated with junction areas and
estimated wire loads. The core and the band bank are not drawn yet, and the Python model is not
built yet.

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

Figures from the schematic, from the CI run named below the table (`signoff run
signoff/kolclapp.toml`, five corners, ten mismatch samples for the duty row).

| Row | Specification's limit | Result, worst over its corners | Source |
|---|---|---|---|
| osc_typical | 2.45 to 2.55 GHz at typical | 2.4988 GHz | schematic |
| osc_swing | at least 90% of vdd | 106.4% (ff, 125 C) | schematic |
| trim_lock | 0.7 to 1.1 V after trim | 0.805 to 0.978 V over 12 points | schematic, trim on transistors |
| drift | within 1.5% | -1.33% to +1.13% over 12 points | schematic, trim on transistors |
| tune_band0 | at least 4% | 16.2% (ss, -40 C) | schematic |
| tune_band7 | at least 4% | 8.8% (ss, -40 C) | schematic |
| tune_band8 | at least 4% | 8.1% (ss, -40 C) | schematic |
| tune_band15 | at least 4% | 5.2% (ss, 125 C) | schematic |
| band_overlap | at least 30% | 97.3% (ss, 125 C) | schematic |
| startup | at most 100 ns | 30.6 ns (ff, 125 C) | schematic |
| duty | 45 to 55% | 47.9% to 50.2% | schematic |
| duty_mismatch | 45 to 55% over 10 samples | 48.7% to 49.0% | schematic, mismatch |
| supply_current | at most 8 mA at typical, code 7 | 4.52 mA | schematic |
| phase_noise | at most -100 dBc/Hz | not built yet (model) | model |
| phase_noise_typical (stretch) | at most -106 dBc/Hz | not built yet (model) | model |
| model_agreement | within 1% | not built yet (model) | model |
| clk_low_without_iref (own) | clk within 10% of vss | 0.02% (ff, 125 C) | schematic |
| tune_monotonic (own) | no rising 0.1 V step | 0 rising steps | schematic |
| varactor_tracking (own) | lock shift within 50 mV | 8.7 mV (ff, -40 C process) | schematic |

CI run: `.ci/run` on a fresh clone of commit 2c2314a with ../shared beside it, ending SIGNOFF OPEN.
The drawn core and band bank, the model and the planted faults are not built yet, and they are
listed in `signoff/pending` with the two model rows.

## Use

| Command | What it does |
|---|---|
| `make sim` | runs the whole circuit at typical and prints frequency, swing, duty and supply current |
| `make test` | runs pytest, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make cv` | varactor C-V at -40, 27 and 125 C for tt, ss and ff, into doc/cv_table.rst and doc/img/varactor_cv.png |
| `make tuning-ratio` | tuning ratio against Ce, into doc/img/tuning_ratio.png |
| `make sizing` | sizing tables from the last sign-off run, into doc/sizing_tables.rst |

Only `SIGNOFF PASS`, the last line of `signoff run`, means signed off. `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`. CI is `.ci/run`, which installs the pinned
Python packages and calls `make test`. On this machine (8 cores) the CI run of commit 2c2314a took 6 min 42 s of wall time and
40 min of CPU time.

## Pins

| Pin | Type | Range | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | single supply |
| vctrl | analog input | 0.2 to 1.6 V | varactor control from the loop filter. Frequency falls as vctrl rises |
| iref | analog input | 50 uA into the macro | reference current. Without it clk is held low |
| en | digital input | vdd level | high runs the macro. Low stops the core current and the buffer and holds clk low, while vg and vb stay biased |
| band[3:0] | digital inputs | vdd level | band code. Code 15 adds the most capacitance and gives the lowest frequency |
| amp[2:0] | digital inputs | vdd level | amplitude code. The core current is (10 + code) units of 0.2 mA |
| coil_a, coil_b | analog | | the coil, 6.9 nH with Q of 10, in series between Cb and node B |
| clk | digital output | full swing | clock into the divider input |

## Tools

The project needs ngspice (45 was used) and `signoff`, the sign-off command installed on the
machine, whose last line decides: only SIGNOFF PASS is signed off. The kit is SKY130 under
`$PDK_ROOT` (sky130A, models from libs.tech/combined). Python 3.11 with numpy, matplotlib and
pytest, pinned in requirements.txt, runs the measurements, the trim and the reports.

## Documents

- doc/design.rst: the design, the tank sizing, the varactor bias and the trim
- doc/design_review.rst: faults found in the plan, with their fixes and the runs that cover them
- doc/design_notes.rst: design failures met, with cause and fix
