"""Reference bench at the corner crossings"""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(HERE))
from buffer_probe import CONDITIONS, ERROR, Cores, condition, progress, read_fits  # noqa: E402

from vibrix import spec as specs  # noqa: E402

DECK = ROOT / "benches" / "reference.sp"
LOOP_DECK = ROOT / "benches" / "reference_loop.sp"
POST = ROOT / "benches" / "reference_figures.py"

# Benches of the reference buffer and the post script's options for each
BENCHES = {"reference": (DECK, []), "reference_loop": (LOOP_DECK, ["--loop"])}
CORNER_LIBRARY = HERE / "reference_corners.lib"
FITS = HERE / "buffer_fits.toml"

# Netlists of the buffer and the string cell, as signoff supplies them
EXTRACTED = ("build/extracted/reference_buffer.spice", "build/extracted/res_string_ref.spice")
SCHEMATIC = ("build/netlists/reference_buffer.spice", "build/netlists/res_string_ref.spice")

# Run the plan's crossings unless told otherwise
DEFAULT_CONDITIONS = ("ss_cold", "ff_hot", "ss_passives_low", "ff_passives_high", "ff_cold_vr_p_low", "ss_hot_vr_p_high")
DEFAULT_FOLDER = ROOT / "build" / "reference_crossings"

# Start ngspice as signoff does for sky130
# The kit's models give other drain currents without HSPICE compatibility,
# so a run without it would not compare with the sign-off corners.
SPICEINIT = ("set ngbehavior=hsa", "set ng_nomodcheck", "set norefvalue", "set numdgt=10")

INCLUDE = re.compile(r"^\s*\.include\s+\"?([^\"\s]+)\"?", re.IGNORECASE | re.MULTILINE)
OWN_SETTING = re.compile(r"^\s*(\.lib\b|\.temp\b|\.param\s+vdd\s*=)", re.IGNORECASE | re.MULTILINE)
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def standalone_deck(text, name, netlists, root=ROOT):
    """Return the deck with the library section, temperature, supply and netlists that signoff would supply."""
    case = condition(name)
    lines = text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise ValueError("the deck has no title line")

    # Refuse a deck that sets what this script sets
    own = OWN_SETTING.search(text)
    if own:
        raise ValueError(f"the deck sets {own.group(1).strip()} itself")
    head = [
        f"{lines[0]}, {name} outside signoff",
        f".lib {CORNER_LIBRARY} {case.section}",
        f".temp {case.temp_c:g}",
        f".param vdd={case.supply_v:g}",
        *(f".include {Path(root) / netlist}" for netlist in netlists),
    ]
    body = "\n".join(lines[1:]).replace("$ROOT", str(root))
    deck = "\n".join(head) + "\n" + body + "\n"

    # Check every include before ngspice runs
    missing = [path for path in INCLUDE.findall(deck) if not Path(path).is_file()]
    if missing:
        raise ValueError("missing netlists: " + ", ".join(missing))
    return deck


def parse_output(text):
    """Return the figures that the post script printed; raise ValueError on a line it cannot read."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            raise ValueError(f"the post script printed {line!r}")
        name, value = match.groups()
        if name in figures:
            raise ValueError(f"{name} printed twice")
        figures[name] = float(value)
    if not figures:
        raise ValueError("the post script printed no figure")
    return figures


def run_deck(deck_text, folder, core):
    """Run the deck in its folder with signoff's start-up file; raise RuntimeError if ngspice fails."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    (folder / "run.sp").write_text(deck_text)

    # Point ngspice at the folder's start-up file, whatever the caller's environment holds
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    command = ["ngspice", "-b", "run.sp"]
    if core is not None:
        command = ["taskset", "-c", str(core)] + command
    result = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {folder / 'run.sp'} with exit {result.returncode}")

    # Catch ngspice's own failures, which it prints without failing its exit code
    errors = [line.strip() for line in output.splitlines() if ERROR.search(line)]
    if errors:
        raise RuntimeError(f"ngspice reported errors on {folder / 'run.sp'}: " + "; ".join(errors[:5]))
    if "Compatibility modes selected: hs" not in output:
        raise RuntimeError(f"ngspice ran {folder / 'run.sp'} without HSPICE compatibility")


def run(name, deck_text, folder, core, options=()):
    """Run the deck and its post script at one condition; return the figures."""
    run_deck(deck_text, folder, core)

    # Run the post script as signoff does, in the project's root
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=name)
    command = [sys.executable, str(POST), str(folder), "--corner", name, *options]
    if core is not None:
        command = ["taskset", "-c", str(core)] + command
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    (folder / "post.log").write_text(result.stderr + result.stdout)
    if result.returncode != 0:
        raise RuntimeError(f"the post script failed with exit {result.returncode}: {result.stderr.strip().splitlines()[-1:]}")
    return parse_output(result.stdout)


def post_options(name, bench, fits_path=FITS):
    """Return the post script's options for a bench at a condition

    The reference bench's ratios need the buffer probe's fit of the spec's
    candidate and string at that condition, which ss_cold lacks since the
    probe's buffer found no operating point there.
    """
    options = list(BENCHES[bench][1])
    if bench != "reference":
        return options
    candidate = specs.default["buffer"]["candidate"]
    scale = specs.default["buffer"]["string_scale"]
    fitted = {(entry["candidate"], entry["condition"], entry["string_scale"]) for entry in read_fits(fits_path)["fit"]}
    if (candidate, name, scale) not in fitted:
        options.append("--no-probe")
    return options


def run_all(jobs, cores, tool):
    """Run every job, one at a time on each core, print its figures under its prefix, and exit if any fails

    jobs maps a label to the prefix of its figures and a callable that takes
    a core and returns the figures.
    """
    def work(label):
        prefix, call = jobs[label]
        progress(f"running {label}")
        try:
            return label, prefix, call(cores.core()), None
        except (ValueError, RuntimeError) as error:
            progress(f"FAILED {label}: {error}")
            return label, prefix, None, str(error)

    failures = []
    with ThreadPoolExecutor(max_workers=len(cores.cores)) as pool:
        for label, prefix, figures, error in pool.map(work, list(jobs)):
            if error is not None:
                failures.append(label)
                continue
            for figure, value in figures.items():
                print(f"{prefix}_{figure} = {value:.6g}")
    if failures:
        raise SystemExit(f"{tool}: {len(failures)} of {len(jobs)} runs failed: {'; '.join(failures)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the reference and loop benches and their post script at conditions outside the sign-off corners.")
    parser.add_argument("--conditions", default=",".join(DEFAULT_CONDITIONS),
                        help=f"comma-separated conditions of {', '.join(CONDITIONS)}")
    parser.add_argument("--cores", default="2,3", help="cores for taskset, one ngspice run on each at a time")
    parser.add_argument("--folder", default=str(DEFAULT_FOLDER), help="folder of the runs, one subfolder per condition")
    parser.add_argument("--schematic", action="store_true", help="use build/netlists/ in place of build/extracted/")
    arguments = parser.parse_args(argv)

    # Check the conditions and write every deck before any run
    names = arguments.conditions.split(",")
    netlists = SCHEMATIC if arguments.schematic else EXTRACTED
    decks = {}
    for name in names:
        try:
            for bench, (deck, _) in BENCHES.items():
                decks[name, bench] = standalone_deck(deck.read_text(), name, netlists), post_options(name, bench)
        except ValueError as error:
            hint = "" if arguments.schematic else " (signoff extract signoff/frontend.toml reference_buffer res_string_ref, or --schematic)"
            raise SystemExit(f"reference_crossings: {name}: {error}{hint}") from None
    folder = Path(arguments.folder).resolve()
    cores = Cores(arguments.cores.split(","))

    # Run them, one ngspice run per core at a time
    jobs = {}
    for (name, bench), (deck_text, options) in decks.items():
        case = condition(name)
        label = f"{bench} at {name}: section {case.section}, {case.supply_v:g} V, {case.temp_c:g} C"

        def call(core, name=name, bench=bench, deck_text=deck_text, options=options):
            return run(name, deck_text, folder / name / bench, core, options)

        jobs[label] = (name, call)
    run_all(jobs, cores, "reference_crossings")

if __name__ == "__main__":
    main()
