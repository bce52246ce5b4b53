"""Tests of the reports' reading of the trim bench's runs."""

from pathlib import Path

import pytest

from kolclapp import datasheet, sizing_report
from kolclapp.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def test_sizing_report_reads_every_point_of_a_trim_run():
    points = sizing_report.trim_points(CASES / "trim_run")
    for point in points:
        print(point)
    assert [point[0] for point in points] == [
        "ss_125C_1v62 at -40 C, 1.62 V", "ss_125C_1v62 at -40 C, 1.98 V",
        "ss_125C_1v62 at 125 C, 1.62 V", "ss_125C_1v62 at 125 C, 1.98 V"]
    assert [point[3] for point in points] == [0.981, 1.019, 0.883, 0.919]
    assert [point[4] for point in points] == [0.21, 0.53, -0.79, -0.41]
    assert all(point[1:3] == (4, 3) for point in points)
    # gain from the 27 C runs at 0.90 and 0.96 V, never from the point's run at 0.90 V
    assert points[0][5] == pytest.approx(100 * (2.50 - 2.52) / 0.06 / 2.51, rel=1e-9)


def test_sizing_report_refuses_a_missing_run_or_figure(tmp_path):
    with pytest.raises(MeasureError):
        sizing_report.trim_points(tmp_path)
    run = tmp_path / "tt_027C_1v80"
    run.mkdir()
    text = (CASES / "trim_run" / "ss_125C_1v62" / "command.log").read_text()
    (run / "command.log").write_text(text.replace("lock_125c_1v98_v", "lock_125c_1v98"))
    with pytest.raises(KeyError):
        sizing_report.trim_points(tmp_path)


def test_datasheet_reads_the_point_tags():
    assert [datasheet.point_temp(tag) for tag in ("m040c_1v62", "m040c_1v98", "125c_1v62", "027c_1v80")] == \
        [-40.0, -40.0, 125.0, 27.0]
    for garbled in ("m40c_1v62", "125c", "drift_125c_1v62"):
        with pytest.raises(ValueError):
            datasheet.point_temp(garbled)
