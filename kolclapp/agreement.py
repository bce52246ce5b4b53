"""Model against transistors at bands 0, 7, 8 and 15, control 0.9 V.

The transistors run as the trim runs them (whole macro, 40 ns from a kick
across the coil, the last 20 cycles judged). The model solves the same codes
from its block simulations. Prints agreement.model_error_pct, the largest
frequency error.
"""

import sys
from pathlib import Path

from kolclapp.model import Blocks, Model, ModelError
from kolclapp.trim import TrimError, Transistors, bench_environment

BANDS = (0, 7, 8, 15)
AMP_CODE = 4
CONTROL_V = 0.9


def main():
    given = bench_environment()
    if given is None:
        return 2
    header, netlist, folder, temp, vdd = given
    root = Path(__file__).resolve().parent.parent
    header_text = header.read_text()
    transistors = Transistors(root, folder, header_text, netlist)
    model = Model(Blocks(root, folder, header_text, netlist, temp, vdd, "agreement"))
    errors = {}
    try:
        for band in BANDS:
            print(f"band {band}: transistors", flush=True)
            measured = transistors.run(temp, vdd, band, AMP_CODE, CONTROL_V)
            solution = model.solve(band, AMP_CODE, CONTROL_V)
            errors[band] = 100.0 * (solution.frequency / measured.frequency - 1)
            print(f"band {band}: transistors {measured.frequency / 1e9:.5f} GHz, node s {measured.swing:.4f} V; "
                  f"model {solution.frequency / 1e9:.5f} GHz, node s {solution.s_swing:.4f} V; "
                  f"error {errors[band]:+.3f}%", flush=True)
            print(f"transistor_b{band}_ghz = {measured.frequency / 1e9:.5f}")
            print(f"model_b{band}_ghz = {solution.frequency / 1e9:.5f}")
            print(f"swing_error_b{band}_pct = {100.0 * (solution.s_swing / measured.swing - 1):.2f}")
    except (ModelError, TrimError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"model_error_pct = {max(abs(value) for value in errors.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
