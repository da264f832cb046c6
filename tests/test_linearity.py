"""Linearity bench and its post-processor"""

import math
import os
import stat
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from vibrix import linearity, linearity_bench
from vibrix import spec as specs
from vibrix.placement import group_net
from vibrix.sizing.dac import Dac

SPEC = specs.default
VR_P = SPEC["references"]["vr_p"]
ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def dac():
    return Dac(SPEC)


def ideal(dac, fraction=0.08):
    """Return the nominal array with no coupling across, as the bench would measure it"""
    plates, parasitic = dac.capacitances(fraction)
    return linearity.Measured(np.where(dac.side == 0, plates, 0.0), np.where(dac.side == 1, plates, 0.0),
                              parasitic[0], parasitic[1], 0.0)


def grown(dac, changes, fraction=0.08):
    """Return the nominal array with some plates scaled, each top plate's total kept by its parasitic"""
    base = ideal(dac, fraction)
    to_tp, to_tn = base.to_tp.copy(), base.to_tn.copy()
    parasitic = [base.tp_vss, base.tn_vss]
    for (segment, group), factor in changes.items():
        k = dac.index[(segment, group)]
        side = to_tp if dac.side[k] == 0 else to_tn
        added = side[k] * (factor - 1)
        side[k] += added
        parasitic[dac.side[k]] -= added
    return linearity.Measured(to_tp, to_tn, parasitic[0], parasitic[1], 0.0)


# Post-processor


def test_ideal_array_has_no_dnl_or_inl(dac):
    result = linearity.figures(SPEC, ideal(dac))
    print(f"ideal: dnl {result['dnl_lsb']:.2e}, inl {result['inl_lsb']:.2e}, lsb {result['lsb_v'] * 1e3:.4f} mV")
    assert result["dnl_lsb"] < 1e-9 and result["inl_lsb"] < 1e-9
    assert result["missing_codes"] == 0
    assert result["lsb_v"] == pytest.approx(dac.lsb(0.08), rel=1e-9)
    assert result["range_lsb"] == pytest.approx(639, abs=1e-6)
    assert result["top_parasitic_pct"] == pytest.approx(8.0)


def test_one_group_one_percent_larger_moves_dnl_by_hand(dac):
    # PL_B4 carries half of the 64 LSB step when the fourth decision finds TP > TN, so 1% more
    # widens the code below each of its transitions by 0.01 * 32 = 0.32 LSB
    result = linearity.figures(SPEC, grown(dac, {("PL", "B4"): 1.01}))
    print(f"PL_B4 1% larger: dnl {result['dnl_lsb']:.4f} LSB at code {result['dnl_code']}, hand 0.3200")
    assert result["dnl_lsb"] == pytest.approx(0.32, abs=0.002)
    assert result["dnl_code"] % 64 == 63


def test_gains_by_hand_with_coupled_top_plates(dac):
    # Drive one TP-side plate against a TP-TN coupling and solve the two nodes by hand
    base = ideal(dac)
    coupled = linearity.Measured(base.to_tp, base.to_tn, base.tp_vss, base.tn_vss, 100e-15)
    gains = linearity.differential_gains(dac, coupled)
    tp_total = base.to_tp.sum() + base.tp_vss + 100e-15
    tn_total = base.to_tn.sum() + base.tn_vss + 100e-15
    k = dac.index[("PL", "B6")]
    tp_move = base.to_tp[k] * tn_total / (tp_total * tn_total - 100e-15 ** 2)
    tn_move = tp_move * 100e-15 / tn_total
    print(f"PL_B6 gain {gains[k]:.6f}, hand {tp_move - tn_move:.6f}")
    assert gains[k] == pytest.approx(tp_move - tn_move, rel=1e-9)


def test_ramp_short_of_full_scale_misses_its_end_codes(dac):
    # Stop at 90% of VR_P / 2: 613.44 LSB of input range against 552.10 LSB of ramp
    result = linearity.figures(SPEC, ideal(dac), over=-0.1)
    print(f"ramp to 90%: {result['missing_codes']} of {result['codes']} codes missing")
    assert result["codes"] == 1226
    assert result["missing_codes"] == 120
    assert result["dnl_lsb"] < 1e-9


def test_ramp_past_full_scale_misses_nothing(dac):
    result = linearity.figures(SPEC, ideal(dac), over=0.02)
    print(f"ramp to 102%: {result['missing_codes']} missing")
    assert result["missing_codes"] == 0


def test_clipping_array_misses_codes(dac):
    # Make the parasitic so large that the steps stop short of VR_P / 2
    result = linearity.figures(SPEC, ideal(dac, fraction=0.2))
    print(f"Cp = 20%: range {result['range_lsb']:.1f} of {result['full_scale_lsb']:.1f} LSB, "
          f"{result['missing_codes']} codes missing")
    assert result["range_lsb"] < result["full_scale_lsb"]
    assert result["missing_codes"] > 0


def test_worst_code_in_both_orders(dac):
    # Widen a code at a PL_B4 transition and one at a PR_B4 transition by unequal amounts
    for larger, smaller in ((("PL", "B4"), ("PR", "B4")), (("PR", "B4"), ("PL", "B4"))):
        result = linearity.figures(SPEC, grown(dac, {larger: 1.01, smaller: 1.005}))
        print(f"{larger[0]} 1%, {smaller[0]} 0.5%: dnl {result['dnl_lsb']:.4f} at code {result['dnl_code']}")
        assert result["dnl_lsb"] == pytest.approx(0.32, abs=0.002)
        assert result["dnl_code"] % 64 == (63 if larger[0] == "PL" else 0)


def test_one_group_one_percent_smaller_by_hand(dac):
    # PL_B4 1% short narrows the code above its transition to 0.68 LSB, and the top code of the
    # residue range it leaves below widens to 1.32 LSB
    measured = grown(dac, {("PL", "B4"): 0.99})
    result = linearity.figures(SPEC, measured)
    least, widths = linearity.code_widths(dac, linearity.differential_gains(dac, measured), -VR_P / 2, VR_P / 2)
    hit = widths[widths > 0]
    inner = hit[1:-1] / result["lsb_v"]
    print(f"PL_B4 1% smaller: narrowest {inner.min():.4f} LSB, widest {inner.max():.4f} LSB")
    assert result["dnl_lsb"] == pytest.approx(0.32, abs=0.002)
    assert inner.min() == pytest.approx(0.68, abs=0.002)
    assert inner.max() == pytest.approx(1.32, abs=0.002)


@pytest.mark.parametrize("field, value, words", [
    ("to_tp", 0.0, "own top plate"),
    ("to_tp", -1e-15, "own top plate"),
    ("to_tn", -1e-15, "other top plate"),
    ("to_tp", math.nan, "not a finite"),
    ("tp_vss", 0.0, "to VSS"),
    ("tp_tn", -1e-15, "TP has"),
])
def test_bad_capacitance_is_refused(dac, field, value, words):
    base = ideal(dac)
    values = {name: getattr(base, name) for name in ("to_tp", "to_tn", "tp_vss", "tn_vss", "tp_tn")}
    if field in ("to_tp", "to_tn"):
        values[field] = values[field].copy()
        values[field][dac.index[("PL", "B0")]] = value
    else:
        values[field] = value
    with pytest.raises(linearity.LinearityError, match=words) as error:
        linearity.figures(SPEC, linearity.Measured(**values))
    print(f"{field} = {value}: {error.value}")


def test_short_plate_list_is_refused(dac):
    base = ideal(dac)
    with pytest.raises(linearity.LinearityError, match="expected 28 plates"):
        linearity.figures(SPEC, linearity.Measured(base.to_tp[:-1], base.to_tn[:-1], 1e-13, 1e-13, 0.0))


# Bench


def names():
    return ["TP", "TN", "VSS"] + [group_net(*plate) for plate in Dac(SPEC).plates]


def fake_log(capacitance, skip=None, garble=None, error=None):
    """Return an ngspice log of both drives for a table of capacitance from each top plate to each port"""
    omega = 2 * math.pi * linearity_bench.FREQUENCY_HZ
    lines = ["Circuit: * fake"]
    if error:
        lines.append(error)
    for driven in ("TP", "TN"):
        lines.append(f"drive {driven}")
        total = sum(value for name, value in capacitance[driven].items())
        for name in names():
            if name == skip:
                continue
            current = -total * omega if name == driven else capacitance[driven][name] * omega
            text = "garbled" if name == garble else f"{current:.12e}"
            lines.append(f"imag(i(v_{name.lower()})) = {text}")
    lines.append("done")
    return "\n".join(lines) + "\n"


def ideal_table(dac):
    base = ideal(dac)
    table = {"TP": {"TN": base.tp_tn, "VSS": base.tp_vss}, "TN": {"TP": base.tp_tn, "VSS": base.tn_vss}}
    for k, plate in enumerate(dac.plates):
        table["TP"][group_net(*plate)] = base.to_tp[k]
        table["TN"][group_net(*plate)] = base.to_tn[k]
    return table


def test_log_gives_back_the_capacitances(dac):
    table = ideal_table(dac)
    runs = linearity_bench.read_log(fake_log(table), names())
    print(f"PL_B6 to TP {runs['TP']['PL_B6'] * 1e15:.3f} fF")
    assert runs["TP"]["PL_B6"] == pytest.approx(table["TP"]["PL_B6"], rel=1e-9)
    assert runs["TN"]["VSS"] == pytest.approx(table["TN"]["VSS"], rel=1e-9)


@pytest.mark.parametrize("case, words", [
    ({"skip": "NR_B0"}, "no current read for NR_B0"),
    ({"garble": "PL_B3r"}, "unreadable current"),
    ({"error": "Error: unknown subckt: xdut"}, "ngspice failed"),
    ({"skip": "TP"}, "no current read for TP"),
])
def test_bad_log_fails(dac, case, words):
    with pytest.raises(linearity_bench.BenchError, match=words) as error:
        linearity_bench.read_log(fake_log(ideal_table(dac), **case), names())
    print(f"{case}: {error.value}")


def test_log_cut_short_fails(dac):
    text = fake_log(ideal_table(dac)).replace("done\n", "")
    with pytest.raises(linearity_bench.BenchError, match="before the end"):
        linearity_bench.read_log(text, names())


def test_unbalanced_currents_fail(dac):
    # Raise one port's current without raising the drive
    table = ideal_table(dac)
    log = fake_log(table)
    omega = 2 * math.pi * linearity_bench.FREQUENCY_HZ
    line = f"imag(i(v_pl_b6)) = {table['TP']['PL_B6'] * omega:.12e}"
    assert line in log
    log = log.replace(line, f"imag(i(v_pl_b6)) = {table['TP']['PL_B6'] * omega * 1.001:.12e}", 1)
    with pytest.raises(linearity_bench.BenchError, match="ports take") as error:
        linearity_bench.read_log(log, names())
    print(error.value)


def synthetic_netlist(path, dac):
    """Write a cdac_array of ideal capacitors at the nominal values, with 75 fF between TP and TN"""
    base = ideal(dac)
    lines = [f".subckt cdac_array {' '.join(names())}"]
    for k, plate in enumerate(dac.plates):
        top = "TP" if dac.side[k] == 0 else "TN"
        value = base.to_tp[k] if dac.side[k] == 0 else base.to_tn[k]
        lines.append(f"C{k} {top} {group_net(*plate)} {value:.9e}")
    lines += [f"Cp TP VSS {base.tp_vss:.9e}", f"Cn TN VSS {base.tn_vss:.9e}", "Cx TP TN 75e-15", ".ends cdac_array"]
    path.write_text("\n".join(lines) + "\n")


def run_main(tmp_path, netlist, path=None):
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    environment = dict(os.environ, PATH=path or os.environ["PATH"])
    return subprocess.run([sys.executable, "-m", "vibrix.linearity_bench", "--header", str(header),
                           "--netlist", str(netlist), "--dir", str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True, env=environment)


def test_bench_measures_ideal_capacitors_in_ngspice(tmp_path, dac):
    netlist = tmp_path / "cells.spice"
    synthetic_netlist(netlist, dac)
    done = run_main(tmp_path, netlist)
    print(done.stdout + done.stderr)
    assert done.returncode == 0
    values = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
    assert float(values["dnl_lsb"]) < 1e-3 and float(values["inl_lsb"]) < 1e-3
    assert int(values["missing_codes"]) == 0

    # Read the coupling back from the written table
    rows = {line.split(",")[0]: line.split(",")[1:] for line in (tmp_path / "capacitance.csv").read_text().split("\n")[1:] if line}
    assert float(rows["TP-TN"][0]) == pytest.approx(75.0, rel=1e-6)
    assert float(rows["PL_B6"][0]) == pytest.approx(ideal(dac).to_tp[dac.index[("PL", "B6")]] * 1e15, rel=1e-6)


def fake_ngspice(tmp_path, script):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text("#!/bin/sh\n" + script)
    program.chmod(program.stat().st_mode | stat.S_IEXEC)
    return f"{folder}:{os.environ['PATH']}"


def test_bench_fails_when_ngspice_fails(tmp_path, dac):
    netlist = tmp_path / "cells.spice"
    synthetic_netlist(netlist, dac)
    done = run_main(tmp_path, netlist, fake_ngspice(tmp_path, "echo 'Error: simulation interrupted'\nexit 1\n"))
    print(done.stderr.strip())
    assert done.returncode != 0
    assert "=" not in done.stdout


def test_bench_fails_on_a_netlist_without_the_cell(tmp_path, dac):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other A B\nC1 A B 1p\n.ends other\n")
    done = run_main(tmp_path, netlist)
    print(done.stderr.strip())
    assert done.returncode != 0 and "no subcircuit cdac_array" in done.stderr


def test_bench_fails_on_a_missing_netlist(tmp_path):
    done = run_main(tmp_path, tmp_path / "nothing.spice")
    print(done.stderr.strip())
    assert done.returncode != 0 and "does not exist" in done.stderr


def test_bench_fails_without_its_inputs(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "vibrix.linearity_bench"], cwd=ROOT, capture_output=True,
                          text=True, env=environment)
    print(done.stderr.strip())
    assert done.returncode != 0 and "SIGNOFF_HEADER" in done.stderr


# Hand calculation on a measured sample

FIXTURE = ROOT / "tests" / "fixtures" / "linearity" / "tt_sample_1.csv"


def fixture_array(dac):
    rows = {line.split(",")[0]: [float(v) * 1e-15 for v in line.split(",")[1:]]
            for line in FIXTURE.read_text().split("\n")[1:] if line}
    to_tp = np.array([rows[group_net(*plate)][0] for plate in dac.plates])
    to_tn = np.array([rows[group_net(*plate)][1] for plate in dac.plates])
    return linearity.Measured(to_tp, to_tn, rows["VSS"][0], rows["VSS"][1], rows["TP-TN"][0]), rows


def test_worst_code_of_a_measured_sample_by_hand(dac):
    measured, rows = fixture_array(dac)
    result = linearity.figures(SPEC, measured)

    # Take each plate's gain from the closed-form inverse of the two top-plate nodes
    coupling = rows["TP-TN"][0]
    tp_total = sum(rows[group_net(*p)][0] for p in dac.plates) + rows["VSS"][0] + coupling
    tn_total = sum(rows[group_net(*p)][1] for p in dac.plates) + rows["VSS"][1] + coupling
    determinant = tp_total * tn_total - coupling ** 2

    def gain(net):
        to_tp, to_tn = rows[net]
        return (to_tp * (tn_total - coupling) - to_tn * (tp_total - coupling)) / determinant

    # Code -384 lies on path - - + - - - - - - - -, between the third comparison and the last
    # one, so its width is the B5 step down less the six steps up and the DS steps that follow
    bca = {group: VR_P / 2 * (gain(f"{high}_{group}") - gain(f"{low}_{group}"))
           for group, high, low in (("B5", "PL", "NL"), ("B4", "PR", "NR"), ("B2", "PR", "NR"),
                                    ("B1", "PR", "NR"), ("B0", "PR", "NR"))}
    ds = [VR_P / 8 * gain(f"PR_{group}") for group in ("B2", "B1", "B0")]
    width = bca["B5"] - bca["B4"] - bca["B2"] - bca["B1"] - bca["B0"] - sum(ds)
    hand = width / result["lsb_v"] - 1
    least, widths = linearity.code_widths(dac, linearity.differential_gains(dac, measured), -VR_P, VR_P)
    bench = widths[-384 - least] / result["lsb_v"] - 1
    print(f"code -384: hand {hand:+.4f} LSB, post-processor {bench:+.4f} LSB, worst {result['dnl_lsb']:.4f} LSB")
    assert hand == pytest.approx(-0.2383, abs=5e-4)
    assert bench == pytest.approx(hand, abs=1e-6)
    assert result["dnl_lsb"] == pytest.approx(abs(hand), abs=1e-6)
