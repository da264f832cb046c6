"""Linearity bench of the extracted array"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from vibrix import linearity
from vibrix import spec as specs
from vibrix.placement import group_net
from vibrix.sizing.dac import Dac

CELL = "cdac_array"
DRIVEN = ("TP", "TN")
GROUND = "VSS"

# Measure at a frequency where the kit's MIM model is a pure capacitor
FREQUENCY_HZ = 1e6

# Accept this much difference between a drive current and the sum of the others
BALANCE = 1e-6

# Lines of an ngspice log that void a run
FAILED = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|"
                    r"unable to open|could not find|no such|undefined (parameter|subcircuit)|unknown subckt|"
                    r"too (few|many) parameters", re.I | re.M)
CURRENT = re.compile(r"^imag\(i\(v_(\w+)\)\)\s*=\s*(\S+)\s*$", re.M)


class BenchError(RuntimeError):
    """A run whose figures cannot be trusted"""


def say(message):
    print(f"linearity: {message}", file=sys.stderr, flush=True)


def ports(netlist, cell=CELL):
    """Return the ports of a cell from its .subckt line"""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise BenchError(f"cannot read the netlist {netlist}: {error.strerror}") from None

    # Join continuation lines before looking for the cell
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text, re.I | re.M)
    if not match:
        raise BenchError(f"{netlist} holds no subcircuit {cell}")
    return [word for word in match[1].split() if "=" not in word]


def deck(header, netlist, names, cell=CELL):
    """Return the ngspice deck that drives TP, then TN, and reads the current of every other port"""
    sources = "\n".join(f"v_{name.lower()} {name} 0 dc 0 ac 0" for name in names)
    lines = [f"* Capacitance of every port of {cell} to TP and to TN",
             f'.include "{header}"',
             f'.include "{netlist}"',
             f"xdut {' '.join(names)} {cell}",
             sources,
             ".control",
             "set num_threads=1",
             "set numdgt=12"]
    previous = None
    for driven in DRIVEN:
        if previous:
            lines.append(f"alter v_{previous.lower()} acmag=0")
        lines += [f"alter v_{driven.lower()} acmag=1",
                  f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}",
                  f"echo drive {driven}"]
        lines += [f"print imag(i(v_{name.lower()}))" for name in names]
        previous = driven
    lines += ["echo done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_log(text, names):
    """Return, for each driven top plate, the capacitance from it to every port, F"""
    failed = FAILED.search(text)
    if failed:
        raise BenchError(f"ngspice failed: {failed.group(0).strip()}")
    if not re.search(r"^done\s*$", text, re.M):
        raise BenchError("ngspice stopped before the end of its control block")

    omega = 2 * math.pi * FREQUENCY_HZ
    parts = re.split(r"^drive (\w+)\s*$", text, flags=re.M)
    runs = {}
    for driven, body in zip(parts[1::2], parts[2::2]):
        found = {}
        for name, value in CURRENT.findall(body):
            try:
                found[name] = float(value)
            except ValueError:
                raise BenchError(f"unreadable current {value!r} of port {name}") from None
        lower = {name.lower(): name for name in names}
        if set(found) != set(lower):
            missing = sorted(lower[name] for name in set(lower) - set(found))
            raise BenchError(f"drive {driven}: no current read for {', '.join(missing) or 'some port'}")

        # Turn the current into each port into a capacitance, drive current as the check
        currents = {lower[name]: value for name, value in found.items()}
        drive = -currents.pop(driven)
        if not (math.isfinite(drive) and drive > 0):
            raise BenchError(f"drive {driven}: the source delivers {drive:.3e} A")
        total = sum(currents.values())
        if abs(total - drive) > BALANCE * drive:
            raise BenchError(f"drive {driven}: the ports take {total:.6e} A of {drive:.6e} A")
        runs[driven] = {name: value / omega for name, value in currents.items()}
    if sorted(runs) != sorted(DRIVEN):
        raise BenchError(f"expected runs driving {', '.join(DRIVEN)}, got {', '.join(sorted(runs)) or 'none'}")
    return runs


def measured(spec, runs):
    """Return the measured array in the plate order of the sizing code"""
    dac = Dac(spec)
    try:
        to_tp = np.array([runs["TP"][group_net(*plate)] for plate in dac.plates])
        to_tn = np.array([runs["TN"][group_net(*plate)] for plate in dac.plates])
        return linearity.Measured(to_tp, to_tn, runs["TP"][GROUND], runs["TN"][GROUND], runs["TP"]["TN"])
    except KeyError as error:
        raise BenchError(f"the cell has no port {error.args[0]}") from None


def write_table(path, spec, runs):
    """Write every port's capacitance to TP and to TN, fF"""
    names = [group_net(*plate) for plate in Dac(spec).plates] + [GROUND]
    rows = ["port,to_tp_ff,to_tn_ff"]
    rows += [f"{name},{runs['TP'][name] * 1e15:.6f},{runs['TN'][name] * 1e15:.6f}" for name in names]
    rows.append(f"TP-TN,{runs['TP']['TN'] * 1e15:.6f},{runs['TN']['TP'] * 1e15:.6f}")
    Path(path).write_text("\n".join(rows) + "\n")


def run(spec, header, netlist, folder):
    """Measure one sample of the extracted array and return its figures"""
    folder = Path(folder)
    for path, what in ((header, "header"), (netlist, "netlist")):
        if not Path(path).is_file():
            raise BenchError(f"the {what} {path} does not exist")
    names = ports(netlist)
    missing = [name for name in (*DRIVEN, GROUND) if name not in names]
    if missing:
        raise BenchError(f"{CELL} has no port {', '.join(missing)}")

    # Run both drives in one ngspice run
    say(f"measuring {len(names)} ports in {folder}")
    (folder / "capacitance.sp").write_text(deck(Path(header).resolve(), Path(netlist).resolve(), names))
    try:
        done = subprocess.run(["ngspice", "-b", "capacitance.sp"], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("ngspice is not on the PATH") from None
    text = done.stdout + done.stderr
    (folder / "capacitance.out").write_text(text)
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with code {done.returncode}; see {folder / 'capacitance.out'}")
    runs = read_log(text, names)
    write_table(folder / "capacitance.csv", spec, runs)

    say("running the SAR loop over the ramp")
    return linearity.figures(spec, measured(spec, runs))


FIGURES = ("dnl_lsb", "inl_lsb", "lsb_v", "range_lsb", "full_scale_lsb", "missing_codes", "top_parasitic_pct",
           "dnl_code", "inl_code")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure the extracted array and print its linearity")
    parser.add_argument("--spec", help="TOML file of changes to the default spec")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="models and corner (default: $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="extracted cells (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    try:
        for value, name in ((args.header, "--header or $SIGNOFF_HEADER"), (args.netlist, "--netlist or $SIGNOFF_NETLIST"),
                            (args.dir, "--dir or $SIGNOFF_DIR")):
            if not value:
                raise BenchError(f"no {name}")
        spec = specs.from_option(args.spec)
        result = run(spec, args.header, args.netlist, args.dir)
    except (BenchError, linearity.LinearityError, specs.SpecError) as error:
        print(f"linearity: bench failed: {error}", file=sys.stderr)
        return 1

    for name in FIGURES:
        value = result[name]
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
