"""Reference bench figures"""

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "reference_figures.py"
CASES = Path(__file__).resolve().parent / "cases" / "reference_figures"
FITS = CASES / "buffer_fits.toml"
TABLES = ("reference_op.txt", "reference_ac.txt", "reference_step.txt", "reference_startup.txt", "reference_loop.txt")


def load_script():
    spec = importlib.util.spec_from_file_location("reference_figures", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


post = load_script()


def run_folder(tmp_path, replace=None, drop=()):
    """Return a run folder of the base tables, some replaced by cases and some left out."""
    folder = tmp_path / "run"
    folder.mkdir()
    for table in TABLES:
        if table not in drop:
            shutil.copy(CASES / table, folder / table)
    for table, case in (replace or {}).items():
        shutil.copy(CASES / case, folder / table)
    print(f"run folder {folder}: replaced {replace or {}}, left out {list(drop)}")
    return folder


def figures(folder, corner="tt"):
    return post.figures(folder, corner, FITS)


def fails(folder, capsys, message, corner="tt", loop=False):
    """Check that the script exits with a message naming the fault and prints no figure."""
    capsys.readouterr()
    with pytest.raises(SystemExit) as caught:
        post.main([str(folder), "--corner", corner, "--fits", str(FITS), *(["--loop"] if loop else [])])
    assert caught.value.code not in (0, None)
    assert message in str(caught.value.code)
    assert capsys.readouterr().out == ""


# Base run

def test_base_figures(tmp_path):
    result = figures(run_folder(tmp_path))
    assert result["vr_p_v"] == pytest.approx(0.55)
    assert result["supply_ua"] == pytest.approx(170.0)
    assert result["z_1mhz_ohm"] == pytest.approx(17.0)
    assert result["z_100mhz_ohm"] == pytest.approx(20.0)
    assert result["overshoot_100pf_pct"] == pytest.approx(12.0, abs=1e-6)
    assert result["overshoot_500pf_pct"] == pytest.approx(0.0, abs=1e-9)
    assert result["startup_ns"] == pytest.approx(2010.0)
    assert result["supply_ratio"] == pytest.approx(1.25, rel=1e-5)
    assert result["z_100mhz_ratio"] == pytest.approx(1.25, rel=1e-5)


def test_prints_every_figure(tmp_path, capsys):
    folder = run_folder(tmp_path)
    capsys.readouterr()
    post.main([str(folder), "--corner", "tt", "--fits", str(FITS)])
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    for name in ("vr_p_v", "supply_ua", "z_1mhz_ohm", "z_100mhz_ohm", "overshoot_pct", "startup_ns",
                 "supply_ratio", "z_100mhz_ratio"):
        assert name in names
    assert "phase_margin_deg" not in names


def test_loop_prints_margins(tmp_path, capsys):
    folder = run_folder(tmp_path)
    capsys.readouterr()
    post.main([str(folder), "--corner", "tt", "--fits", str(FITS), "--loop"])
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert names == [f"phase_margin_{picofarads}pf_deg" for picofarads in (100, 150, 200, 300, 500)] + ["phase_margin_deg"]


# Overshoot either side of 25 %, the larger load first and last

def test_overshoot_past_limit_at_100pf(tmp_path):
    result = figures(run_folder(tmp_path, {"reference_step.txt": "step_past_limit.txt"}))
    assert result["overshoot_100pf_pct"] == pytest.approx(25.1, abs=1e-6)
    assert result["overshoot_500pf_pct"] == pytest.approx(10.0, abs=1e-6)
    assert result["overshoot_pct"] == pytest.approx(25.1, abs=1e-6)
    assert result["overshoot_pct"] > 25


def test_overshoot_under_limit_at_500pf(tmp_path):
    result = figures(run_folder(tmp_path, {"reference_step.txt": "step_under_limit.txt"}))
    assert result["overshoot_100pf_pct"] == pytest.approx(5.0, abs=1e-6)
    assert result["overshoot_500pf_pct"] == pytest.approx(24.9, abs=1e-6)
    assert result["overshoot_pct"] == pytest.approx(24.9, abs=1e-6)
    assert result["overshoot_pct"] < 25


def test_step_of_wrong_sign_fails(tmp_path, capsys):
    fails(run_folder(tmp_path, {"reference_step.txt": "step_wrong_sign.txt"}), capsys, "step_500pf")


# Phase margin, the least load first and last

def test_margin_least_at_100pf(tmp_path):
    result = post.loop_figures_of(run_folder(tmp_path))
    expected = {100: 60.0, 150: 70.0, 200: 75.0, 300: 80.0, 500: 85.0}
    for picofarads, margin in expected.items():
        assert result[f"phase_margin_{picofarads}pf_deg"] == pytest.approx(margin)
    assert result["phase_margin_deg"] == pytest.approx(60.0)


def test_margin_least_at_500pf(tmp_path):
    result = post.loop_figures_of(run_folder(tmp_path, {"reference_loop.txt": "loop_least_500.txt"}))
    assert result["phase_margin_100pf_deg"] == pytest.approx(85.0)
    assert result["phase_margin_500pf_deg"] == pytest.approx(60.0)
    assert result["phase_margin_deg"] == pytest.approx(60.0)


# Start-up either side of 10 us, and runs where VR_P does not settle

def test_startup_inside_limit(tmp_path):
    result = figures(run_folder(tmp_path, {"reference_startup.txt": "startup_inside_limit.txt"}))
    assert result["startup_ns"] == pytest.approx(9990.0)
    assert result["startup_ns"] < 10000


def test_startup_past_limit(tmp_path):
    result = figures(run_folder(tmp_path, {"reference_startup.txt": "startup_past_limit.txt"}))
    assert result["startup_ns"] == pytest.approx(10010.0)
    assert result["startup_ns"] > 10000


def test_unsettled_startup_fails(tmp_path, capsys):
    fails(run_folder(tmp_path, {"reference_startup.txt": "startup_unsettled.txt"}), capsys, "does not settle")


def test_startup_into_other_state_fails(tmp_path, capsys):
    fails(run_folder(tmp_path, {"reference_startup.txt": "startup_other_state.txt"}), capsys, "not near")


# Missing and garbled inputs

def test_missing_table_fails(tmp_path, capsys):
    fails(run_folder(tmp_path, drop=("reference_ac.txt",)), capsys, "reference_ac.txt does not exist")


def test_missing_loop_table_fails(tmp_path, capsys):
    fails(run_folder(tmp_path, drop=("reference_loop.txt",)), capsys, "reference_loop.txt does not exist", loop=True)


def test_missing_column_fails(tmp_path, capsys):
    fails(run_folder(tmp_path, {"reference_step.txt": "step_missing_column.txt"}), capsys, "missing columns: step_500pf")


def test_garbled_line_fails(tmp_path, capsys):
    fails(run_folder(tmp_path, {"reference_step.txt": "step_garbled.txt"}), capsys, "line 8 is not numeric")


def test_missing_probe_entry_fails(tmp_path, capsys):
    fails(run_folder(tmp_path), capsys, "no fit of", corner="ss_hot")


def test_no_probe_leaves_out_only_the_ratios(tmp_path, capsys):
    folder = run_folder(tmp_path)
    capsys.readouterr()
    post.main([str(folder), "--corner", "ss_hot", "--fits", str(FITS), "--no-probe"])
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    print(f"printed without the probe: {names}")
    assert "supply_ratio" not in names and "z_100mhz_ratio" not in names
    assert {"vr_p_v", "supply_ua", "z_100mhz_ohm", "overshoot_pct", "startup_ns"} <= set(names)


def test_no_probe_still_fails_on_a_missing_table(tmp_path, capsys):
    folder = run_folder(tmp_path, drop=("reference_step.txt",))
    capsys.readouterr()
    with pytest.raises(SystemExit) as caught:
        post.main([str(folder), "--corner", "tt", "--fits", str(FITS), "--no-probe"])
    assert "reference_step.txt does not exist" in str(caught.value.code)
    assert capsys.readouterr().out == ""


def test_missing_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as caught:
        post.main(["--corner", "tt", "--fits", str(FITS)])
    assert "SIGNOFF_DIR" in str(caught.value.code)
    assert capsys.readouterr().out == ""
