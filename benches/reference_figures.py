"""Reference bench figures"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy

from vibrix import spec as specs

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE / "studies"))
from buffer_probe import interpolate_log, loop_figures, parse_table, read_fits  # noqa: E402

FITS = HERE / "studies" / "buffer_fits.toml"

# Tables that benches/reference.sp and benches/reference_loop.sp write into their run folders
OP_TABLE = "reference_op.txt"
AC_TABLE = "reference_ac.txt"
STEP_TABLE = "reference_step.txt"
STARTUP_TABLE = "reference_startup.txt"
LOOP_TABLE = "reference_loop.txt"

# Loads and times of the deck
STEP_PF = (100, 500)
LOOP_PF = (100, 150, 200, 300, 500)
STEP_AT_S = 10e-9
STEP_WINDOW_S = 100e-9
IMPEDANCE_HZ = {"z_1mhz_ohm": 1e6, "z_100mhz_ohm": 1e8}

# Count VR_P as started once it stays within 1 % of its final value
STARTUP_BAND = 0.01

# Refuse a start-up that leaves the band later than this before the run ends
# The final value is read at the end of the run, so VR_P must be seen to
# hold it for a while to count as settled.
STARTUP_HOLD_S = 5e-6

# Refuse a start-up that ends this far from the operating point's VR_P
# The copies carry their own mismatch, so the tolerance is wider than the band;
# it catches a buffer that powers up into another state.
STARTUP_AGREEMENT = 0.05

# Keep a sample this close to the window's end as the end, s
TIME_TOLERANCE_S = 1e-12


def progress(message):
    print(message, file=sys.stderr, flush=True)


def read_table(folder, name, columns):
    """Return the named columns of one table of the run folder; raise ValueError if it is missing or bad."""
    path = Path(folder) / name
    if not path.is_file():
        raise ValueError(f"{path} does not exist")
    try:
        return parse_table(path.read_text(), columns)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None


def read_values(folder, name, columns):
    """Return the named values of a one-row table, such as the operating point's; raise ValueError if bad."""
    path = Path(folder) / name
    if not path.is_file():
        raise ValueError(f"{path} does not exist")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 2:
        raise ValueError(f"{path} has {len(lines)} lines, not a header and one row")
    header, fields = lines
    missing = [column for column in columns if column not in header]
    if missing:
        raise ValueError(f"{path}: missing columns: {', '.join(missing)}")
    if len(fields) != len(header):
        raise ValueError(f"{path}: the row has {len(fields)} fields, not {len(header)}")
    values = {}
    for column in columns:
        text = fields[header.index(column)]
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{path}: {column} is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}: {column} is not finite: {text!r}")
        values[column] = value
    return values


def overshoot_pct(time, voltage, where):
    """Return the overshoot of a load step, %, from VR_P just before the step to the window's end."""
    if not (time < STEP_AT_S).any():
        raise ValueError(f"{where}: no sample before the step at {STEP_AT_S * 1e9:g} ns")
    end = STEP_AT_S + STEP_WINDOW_S
    if time[-1] < end - TIME_TOLERANCE_S:
        raise ValueError(f"{where}: the run ends at {time[-1] * 1e9:.4g} ns, before the window's end at {end * 1e9:g} ns")
    before = voltage[time < STEP_AT_S][-1]
    window = (time >= STEP_AT_S) & (time <= end + TIME_TOLERANCE_S)
    deviation = voltage[window] - before
    final = float(numpy.interp(end, time[window], deviation))

    # Refuse a step that does not pull VR_P down, since the load draws current
    if not final < 0:
        raise ValueError(f"{where}: the final deviation is {final * 1e6:+.4g} uV, not below VR_P before the step")

    # Take the peak in the step's own direction
    # The window's end belongs to the window, so a response that never goes
    # past its final value has its peak there and reads 0. The clip at 0
    # only keeps the rounding of that case from reading below it.
    peak = float(deviation.min())
    return max(0.0, (peak - final) / final * 100)


def startup_ns(time, voltage, reference_v):
    """Return the time from which VR_P stays within the band around its value at the end of the run, ns."""
    final = voltage[-1]
    if not final > 0:
        raise ValueError(f"VR_P ends the start-up at {final:.4g} V")
    if abs(final - reference_v) > STARTUP_AGREEMENT * reference_v:
        raise ValueError(f"VR_P ends the start-up at {final:.4g} V, not near the operating point's {reference_v:.4g} V")
    band = STARTUP_BAND * final
    distance = numpy.abs(voltage - final)
    outside = numpy.flatnonzero(distance > band)
    if outside.size == 0:
        return 0.0

    # Interpolate where the distance falls to the band after its last excursion
    last = outside[-1]
    share = (distance[last] - band) / (distance[last] - distance[last + 1])
    settled = time[last] + share * (time[last + 1] - time[last])
    if time[-1] - settled < STARTUP_HOLD_S:
        raise ValueError(f"VR_P does not settle within the run: it leaves the 1 % band at {settled * 1e9:.4g} ns "
                         f"and the run ends at {time[-1] * 1e9:.4g} ns")
    return settled * 1e9


def probe_entry(fits_path, corner):
    """Return the buffer probe's fit of the spec's candidate and string at one condition; raise ValueError if none."""
    buffer = specs.default["buffer"]
    candidate, scale = buffer["candidate"], buffer["string_scale"]
    for entry in read_fits(fits_path)["fit"]:
        if (entry["candidate"], entry["string_scale"], entry["condition"]) == (candidate, scale, corner):
            return entry
    raise ValueError(f"{fits_path} has no fit of {candidate} with string x{scale} at {corner}")


def figures(folder, corner, fits_path=FITS, probe=True):
    """Return the figures of one run folder in print order; raise ValueError on any missing or bad input.

    Without probe, the two ratios to the buffer probe are left out, for a
    condition at which the probe has no fit.
    """
    result = {}

    # Read the operating point
    progress(f"reading {OP_TABLE}")
    op = read_values(folder, OP_TABLE, ("vr_p_v", "supply_ua"))
    result["vr_p_v"] = op["vr_p_v"]
    result["supply_ua"] = op["supply_ua"]

    # Read the bare impedance
    progress(f"reading {AC_TABLE}")
    ac = read_table(folder, AC_TABLE, ["z_ohm"])
    for name, frequency in IMPEDANCE_HZ.items():
        result[name] = interpolate_log(ac["frequency"], ac["z_ohm"], frequency)

    # Read both load steps
    progress(f"reading {STEP_TABLE}")
    step = read_table(folder, STEP_TABLE, [f"step_{picofarads}pf" for picofarads in STEP_PF])
    overshoots = {}
    for picofarads in STEP_PF:
        column = f"step_{picofarads}pf"
        overshoots[picofarads] = overshoot_pct(step["time"], step[column], f"{STEP_TABLE} {column}")
        result[f"overshoot_{picofarads}pf_pct"] = overshoots[picofarads]
    result["overshoot_pct"] = max(overshoots.values())

    # Read the start-up
    progress(f"reading {STARTUP_TABLE}")
    startup = read_table(folder, STARTUP_TABLE, ["startup_v"])
    try:
        result["startup_ns"] = startup_ns(startup["time"], startup["startup_v"], op["vr_p_v"])
    except ValueError as error:
        raise ValueError(f"{Path(folder) / STARTUP_TABLE}: {error}") from None

    # Compare with the buffer probe of the same candidate and string at this condition
    if not probe:
        return result

    # The fit of R_s and L equals the bare |Z| at 100 MHz that it was taken from.
    progress(f"reading the probe's fit at {corner} from {fits_path}")
    entry = probe_entry(fits_path, corner)
    probe_z = math.hypot(entry["fit_rs_ohm"], 2 * math.pi * 1e8 * entry["fit_l_nh"] * 1e-9)
    result["supply_ratio"] = result["supply_ua"] / entry["buffer_ua"]
    result["z_100mhz_ratio"] = result["z_100mhz_ohm"] / probe_z
    return result


def loop_figures_of(folder):
    """Return the phase margin into each load and the least of them; raise ValueError on any bad input."""
    progress(f"reading {LOOP_TABLE}")
    columns = [f"loop{picofarads}_{part}" for picofarads in LOOP_PF for part in ("mag", "deg")]
    loop = read_table(folder, LOOP_TABLE, columns)
    result = {}
    for picofarads in LOOP_PF:
        try:
            result[f"phase_margin_{picofarads}pf_deg"] = loop_figures(loop, picofarads)["margin_deg"]
        except ValueError as error:
            raise ValueError(f"{LOOP_TABLE}, loop into {picofarads} pF: {error}") from None
    result["phase_margin_deg"] = min(result.values())
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the figures of a run of benches/reference.sp "
                                                 "or, with --loop, of benches/reference_loop.sp.")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="the run folder, $SIGNOFF_DIR by default")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"),
                        help="condition of the probe's fit, $SIGNOFF_CORNER by default")
    parser.add_argument("--fits", default=str(FITS), help="the buffer probe's fits file")
    parser.add_argument("--loop", action="store_true", help="read a run of the loop bench")
    parser.add_argument("--no-probe", action="store_true",
                        help="leave out the ratios to the buffer probe, at a condition that it has no fit of")
    arguments = parser.parse_args(argv)
    if not arguments.folder:
        raise SystemExit("reference_figures: no run folder given and SIGNOFF_DIR is not set")
    if not arguments.corner:
        raise SystemExit("reference_figures: no corner given and SIGNOFF_CORNER is not set")

    progress(f"reference figures of {arguments.folder} at {arguments.corner}")
    try:
        if arguments.loop:
            result = loop_figures_of(arguments.folder)
        else:
            result = figures(arguments.folder, arguments.corner, arguments.fits, probe=not arguments.no_probe)
    except ValueError as error:
        raise SystemExit(f"reference_figures: {error}") from None
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
