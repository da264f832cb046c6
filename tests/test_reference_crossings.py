"""Reference bench decks at the corner crossings"""

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "studies" / "reference_crossings.py"
NETLISTS = ("build/netlists/reference_buffer.spice", "build/netlists/res_string_ref.spice")
LOOP = "build/netlists/reference_buffer_loop.spice"


def load_script():
    sys.path.insert(0, str(SCRIPT.parent))
    spec = importlib.util.spec_from_file_location("reference_crossings", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


crossings = load_script()


def project(tmp_path, files=(*NETLISTS, LOOP)):
    """Return a project root that holds empty netlists at the given paths."""
    for name in files:
        path = tmp_path / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(f"* empty {path.stem}\n")
    print(f"project {tmp_path} with {', '.join(files)}")
    return tmp_path


def test_deck_at_slow_cold(tmp_path):
    root = project(tmp_path)
    deck = crossings.standalone_deck(crossings.LOOP_DECK.read_text(), "ss_cold", NETLISTS, root)
    lines = deck.splitlines()

    # Check the head: title, library section, temperature, supply and both netlists
    assert lines[0].startswith("* ") and lines[0].endswith("ss_cold outside signoff")
    assert lines[1] == f".lib {crossings.CORNER_LIBRARY} ss_hot"
    assert lines[2] == ".temp -40"
    assert lines[3] == ".param vdd=1.62"
    assert lines[4:6] == [f".include {root / netlist}" for netlist in NETLISTS]

    # Check that the loop copy comes from the given root and that no $ROOT is left
    assert f".include {root / LOOP}" in lines
    assert "$ROOT" not in deck
    assert "{vdd" in deck


def test_deck_refuses_missing_netlist(tmp_path):
    root = project(tmp_path, files=(NETLISTS[1], LOOP))
    with pytest.raises(ValueError, match="missing netlists: .*reference_buffer.spice"):
        crossings.standalone_deck(crossings.DECK.read_text(), "ff_hot", NETLISTS, root)


def test_deck_refuses_own_supply(tmp_path):
    root = project(tmp_path)
    text = "* bench\n.param vdd=1.8\nVsupply vdd 0 dc {vdd}\n.end\n"
    with pytest.raises(ValueError, match="sets .param vdd"):
        crossings.standalone_deck(text, "tt", NETLISTS, root)


def test_deck_refuses_unknown_condition(tmp_path):
    root = project(tmp_path)
    with pytest.raises(ValueError, match="unknown condition"):
        crossings.standalone_deck(crossings.DECK.read_text(), "nokit_cold", NETLISTS, root)


def test_output_refuses_garbled_line():
    assert crossings.parse_output("vr_p_v = 0.55\nsupply_ua = 170\n") == {"vr_p_v": 0.55, "supply_ua": 170.0}
    with pytest.raises(ValueError, match="printed"):
        crossings.parse_output("vr_p_v = 0.55\nvr_p_v 0.56\n")
    with pytest.raises(ValueError, match="printed no figure"):
        crossings.parse_output("")


@pytest.mark.parametrize("name, bench, expected", [
    ("tt", "reference", []),
    ("ss_cold", "reference", ["--no-probe"]),
    ("ss_cold", "reference_loop", ["--loop"]),
    ("ff_hot", "reference_loop", ["--loop"]),
])
def test_post_options_leave_out_the_ratios_only_where_the_probe_has_no_fit(name, bench, expected):
    options = crossings.post_options(name, bench)
    print(f"{bench} at {name}: {options}")
    assert options == expected


def test_post_options_fail_on_a_missing_fits_file(tmp_path):
    with pytest.raises(ValueError, match="does not exist"):
        crossings.post_options("tt", "reference", tmp_path / "no_fits.toml")


def test_run_all_prints_each_job_under_its_prefix(capsys):
    jobs = {"first": ("tt", lambda core: {"vr_p_v": 0.55}), "second": ("ff_hot", lambda core: {"vr_p_v": 0.47})}
    crossings.run_all(jobs, crossings.Cores(["0"]), "test")
    out = capsys.readouterr().out.splitlines()
    print(out)
    assert out == ["tt_vr_p_v = 0.55", "ff_hot_vr_p_v = 0.47"]


def test_run_all_fails_when_one_job_fails(capsys):
    def broken(core):
        raise RuntimeError("ngspice failed")

    jobs = {"good": ("tt", lambda core: {"vr_p_v": 0.55}), "bad": ("ss_cold", broken)}
    with pytest.raises(SystemExit, match="1 of 2 runs failed: bad"):
        crossings.run_all(jobs, crossings.Cores(["0"]), "test")
    assert capsys.readouterr().out.splitlines() == ["tt_vr_p_v = 0.55"]
