"""Tests of folding extracted fingers onto the schematic's slices."""

from pathlib import Path

import pytest

from kolclapp import pex

CASES = Path(__file__).parent / "cases"


def folded():
    targets = pex.slices(CASES / "pex_schematic.spice", "pex_cell")
    return pex.fold((CASES / "pex_extracted.spice").read_text(), targets)


def test_fingers_become_the_schematic_slices():
    lines = [line for line in folded().splitlines() if line.startswith("Xslice")]
    assert len(lines) == 2
    for line in lines:
        assert " w=4 " in line and " nf=2 " in line and " l=0.5 " in line


def test_junctions_are_kept_in_total():
    total = {name: 0.0 for name in pex.JUNCTIONS}
    for line in folded().splitlines():
        if line.startswith("Xslice"):
            for word in line.split():
                name, _, value = word.partition("=")
                if name in total:
                    total[name] += float(value)
    assert total == pytest.approx({"ad": 2.0, "as": 2.0, "pd": 12.0, "ps": 12.0})


def test_other_lines_are_kept_unchanged():
    text = folded()
    for line in ("X4 top b sky130_fd_pr__cap_mim_m3_1 l=5 w=5", "C0 g b 1.5f", "C1 d g 0.2f"):
        assert line in text
    assert text.rstrip().endswith(".ends")


def test_a_width_mismatch_fails():
    extracted = (CASES / "pex_extracted.spice").read_text().replace("X3 d g s b sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=2 l=0.5\n", "")
    with pytest.raises(pex.PexError):
        pex.fold(extracted, pex.slices(CASES / "pex_schematic.spice", "pex_cell"))


def test_a_device_missing_from_the_schematic_fails():
    extracted = (CASES / "pex_extracted.spice").read_text().replace("l=0.5\nX3", "l=0.5\nX9 d g s b sky130_fd_pr__pfet_01v8 ad=0 pd=0 as=0 ps=0 w=1 l=0.5\nX3")
    with pytest.raises(pex.PexError):
        pex.fold(extracted, pex.slices(CASES / "pex_schematic.spice", "pex_cell"))


def test_garbled_numbers_fail():
    with pytest.raises(pex.PexError):
        pex.number("2x")
    assert pex.number("1.9044k") == pytest.approx(1904.4)
    assert pex.number("3meg") == pytest.approx(3e6)
