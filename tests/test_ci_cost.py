"""Tests of the CI cost table read from signoff's run folders."""

import io
import os

import pytest

from kolclapp import ci_cost


def make_run(root, relative, start, end, logs=("run.log",)):
    folder = root / relative
    folder.mkdir(parents=True, exist_ok=True)
    for log in logs:
        (folder / f"{log}.cmd").write_text("cd . && ngspice -b run.sp\n")
        os.utime(folder / f"{log}.cmd", (start, start))
        (folder / log).write_text("done\n")
        os.utime(folder / log, (end, end))
    return folder


def test_run_times_and_labels(tmp_path):
    make_run(tmp_path, "kolclapp/spec/bands/tt_027C_1v80", 1000, 1600, ("run.log", "post.log"))
    make_run(tmp_path, "kolclapp/spec/osc/tt_027C_1v80_sample_3", 1000, 1020)
    make_run(tmp_path, "kolclapp/faults/vb_filter_bypassed/run/spec/model/ff_125C_1v98", 2000, 2300, ("command.log",))
    # signoff's folder of the fault itself holds the patch's and the run's logs
    make_run(tmp_path, "kolclapp/faults/vb_filter_bypassed", 1990, 2310, ("patch.log", "run.log"))
    make_run(tmp_path, "kolclapp_core/drc", 50, 80, ("klayout.log",))
    found = {(config, run.stage, run.bench, run.corner): run.seconds for config, run in ci_cost.collect(tmp_path)}
    assert found == {
        ("kolclapp", "spec", "bands", "tt_027C_1v80"): 600,
        ("kolclapp", "spec", "osc", "tt_027C_1v80_sample_3"): 20,
        ("kolclapp", "fault vb_filter_bypassed", "model", "ff_125C_1v98"): 300,
        ("kolclapp", "fault vb_filter_bypassed", "(whole fault)", "-"): 320,
        ("kolclapp_core", "tools", "drc", "-"): 30,
    }


def test_scaled_runs_over_half_their_limit_are_named(tmp_path):
    make_run(tmp_path, "kolclapp/spec/bands/tt_027C_1v80", 0, 900)
    make_run(tmp_path, "kolclapp/spec/trim/ss_125C_1v62", 0, 300)
    make_run(tmp_path, "kolclapp/spec/osc/tt_027C_1v80", 0, 500)
    minutes = {"kolclapp": {"bands": 60.0, "trim": 30.0, "osc": 30.0}}
    out = io.StringIO()
    # a host twice as fast as the reference: 900 s here is 30 min there, exactly half of 60
    over = ci_cost.report(ci_cost.collect(tmp_path), minutes, osc_alone=21.15, out=out)
    print(out.getvalue())
    assert [(run.bench, round(scaled, 3)) for _, run, scaled, _ in over] == [("osc", 16.667)]
    assert "deck runs over half of their time-out when scaled: 1" in out.getvalue()


def test_bench_minutes_default_and_own(tmp_path):
    config = tmp_path / "kolclapp.toml"
    config.write_text('[[bench]]\nname = "bands"\nminutes = 60\n\n[[bench]]\nname = "osc"\n')
    assert ci_cost.bench_minutes(config) == {"bands": 60.0, "osc": 30.0}


def test_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(ci_cost.CostError):
        ci_cost.collect(tmp_path / "absent")
    (tmp_path / "empty").mkdir()
    with pytest.raises(ci_cost.CostError):
        ci_cost.collect(tmp_path / "empty")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[bench]\nname = \n")
    with pytest.raises(ci_cost.CostError):
        ci_cost.bench_minutes(garbled)
    make_run(tmp_path, "runs/kolclapp/spec/osc/tt_027C_1v80", 0, 10)
    with pytest.raises(ci_cost.CostError):
        ci_cost.report(ci_cost.collect(tmp_path / "runs"), {}, osc_alone=0.0, out=io.StringIO())
    assert ci_cost.main(["--runs", str(tmp_path / "absent"), "--config", str(garbled), "--osc-alone", "20"]) == 1


def git_repo(root, files):
    import subprocess

    for name, text in files.items():
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text(text)
    for words in (["init", "-q"], ["add", "-A"], ["-c", "user.name=ci", "-c", "user.email=ci@localhost",
                                                   "commit", "-q", "-m", "cells"]):
        subprocess.run(["git", *words], cwd=root, check=True)
    return subprocess.run(["git", "rev-parse", "HEAD"], cwd=root, capture_output=True, text=True).stdout.strip()


def test_reference_deck_takes_the_schematic_cells_of_the_commit(tmp_path):
    cells = {f"cells/{cell}.spice": f"* {cell}\n.subckt {cell} a b\nR1 a b 1k\n.ends {cell}\n"
             for cell in ci_cost.SCHEMATIC_CELLS}
    commit = git_repo(tmp_path / "repo", cells)
    run = tmp_path / "run"
    run.mkdir()
    (run / "run.sp").write_text(".include cells.spice\n.subckt kolclapp a b\nR1 a b 2k\n.ends kolclapp\n"
                                ".subckt coil a b\nR1 a b 1k\n.ends coil\n.subckt tspc_div2 a b\nR1 a b 1k\n.ends tspc_div2\n")
    (run / "cells.spice").write_text(".subckt kolclapp_core a b\nR1 a b 5\n.ends kolclapp_core\n"
                                     ".subckt kolclapp_bias a b\nR1 a b 9k\nR2 a b 9k\n.ends kolclapp_bias\n"
                                     ".subckt kolclapp_buf a b\nR1 a b 1k\n.ends kolclapp_buf\n"
                                     ".subckt kolclapp_det a b\nR1 a b 1k\n.ends kolclapp_det\n")
    out = ci_cost.reference_deck(run, tmp_path / "out", commit=commit, root=tmp_path / "repo")
    assert "R1 a b 1k\n.ends kolclapp_bias" in (out / "cells.spice").read_text()
    assert "9k" not in (out / "cells.spice").read_text()
    assert "R1 a b 5\n" in (out / "cells.spice").read_text()
    assert "R1 a b 1k\n.ends kolclapp\n" in (out / "run.sp").read_text()


def test_reference_deck_refuses_a_changed_drawn_block_or_a_missing_cell(tmp_path):
    files = {f"cells/{cell}.spice": f".subckt {cell} a b\nR1 a b 1k\n.ends {cell}\n" for cell in ci_cost.SCHEMATIC_CELLS}
    files["cells/kolclapp_core.spice"] = ".subckt kolclapp_core a b\n.ends kolclapp_core\n"
    repo = tmp_path / "repo"
    commit = git_repo(repo, files)
    run = tmp_path / "run"
    run.mkdir()
    (run / "run.sp").write_text("* no cells here\n")
    (run / "cells.spice").write_text("* nor here\n")
    with pytest.raises(ci_cost.CostError):
        ci_cost.reference_deck(run, tmp_path / "out", commit=commit, root=repo)
    (repo / "cells/kolclapp_core.spice").write_text(".subckt kolclapp_core a b\nR9 a b 1\n.ends kolclapp_core\n")
    with pytest.raises(ci_cost.CostError, match="changed since"):
        ci_cost.reference_deck(run, tmp_path / "out", commit=commit, root=repo)
