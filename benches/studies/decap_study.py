"""Decoupling density study"""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import charge_probe  # noqa: E402

DECK = HERE / "decap_density.sp"
LIBRARY = HERE / "decap_corners.lib"

# Corners: section of the study library, supply, temperature
# No node of the deck uses the supply, so it only names the corner.
CORNERS = (
    ("tt", 1.8, 27.0),
    ("ss_cap_high", 1.62, 125.0),
    ("ff_cap_low", 1.98, -40.0),
)

# References and their decoupling, pF (the plan, section Reference buffer)
DECOUPLING_PF = {"vrp": 150.0, "vrad": 20.0, "vrcm": 20.0}

# Area rows, mm2 (the plan, section Budgets)
AREA_ROW_MM2 = 0.05
DECOUPLING_BUDGET_MM2 = 0.018
OTHER_AREA_MM2 = {"array": 0.020, "drivers": 0.004, "bootstrap": 0.002, "buffer": 0.002}

# Options: MOS device and the MIM layers stacked above it
# Each stacked MIM is taken to cover the same area as the gate below it.
OPTIONS = {
    "nfet": ("nfet", ()),
    "pfet": ("pfet", ()),
    "pfet_mim1": ("pfet", ("mim1",)),
    "pfet_mim2": ("pfet", ("mim1", "mim2")),
}

# Figures the deck prints, fF per um2 of drawn area
FIGURES = tuple(
    f"{device}_{bias}_ff_um2"
    for device in ("nfet", "pfet")
    for bias in ("vrp", "vrad", "vrcm", "full")
) + ("mim1_ff_um2", "mim2_ff_um2")

EPSILON_0 = 8.8541878128e-12


def progress(message):
    print(message, file=sys.stderr, flush=True)


def parse_figures(text, names=FIGURES):
    """Return the named figures of a run; raise ValueError if any is missing, repeated, bad or not positive."""
    figures = charge_probe.parse_figures(text, names)
    for name, number in figures.items():
        if number <= 0:
            raise ValueError(f"{name} is not a positive capacitance: {number!r}")
    return figures


def oxide_density(model_text, subckt):
    """Return epsrox * epsilon_0 / toxe of a kit subcircuit, fF/um2."""
    start = re.search(rf"^\.subckt\s+{re.escape(subckt)}\s", model_text, re.MULTILINE)
    if not start:
        raise ValueError(f"no subcircuit {subckt}")
    end = model_text.find(".ends", start.end())
    if end < 0:
        raise ValueError(f"subcircuit {subckt} has no end")
    body = model_text[start.end():end]

    # Require one oxide for every bin
    values = {}
    for key in ("toxe", "epsrox"):
        found = {float(value) for value in re.findall(rf"\b{key}\s*=\s*([0-9.eE+-]+)", body)}
        if len(found) != 1:
            raise ValueError(f"{subckt} has {len(found)} values of {key}")
        values[key] = found.pop()

    # Convert F/m2 to fF/um2
    return values["epsrox"] * EPSILON_0 / values["toxe"] * 1e3


def option_density(figures, option, reference):
    """Return the density of one option at one reference, fF per um2 of gate area."""
    device, mims = OPTIONS[option]
    density = figures[f"{device}_{reference}_ff_um2"]
    for mim in mims:
        density += figures[f"{mim}_ff_um2"]
    return density


def gate_area_mm2(option, figures):
    """Return the gate area of one option at one corner, mm2."""
    # Convert pF over fF/um2 to um2
    gate_um2 = sum(
        capacitance * 1e3 / option_density(figures, option, reference)
        for reference, capacitance in DECOUPLING_PF.items()
    )
    return gate_um2 * 1e-6


def area_of(option, figures_by_corner):
    """Return the worst corner, its densities and the areas of one option."""
    corner = max(figures_by_corner, key=lambda name: gate_area_mm2(option, figures_by_corner[name]))
    figures = figures_by_corner[corner]
    gate_mm2 = gate_area_mm2(option, figures)

    # Compare with the area row and the decoupling budget
    other_mm2 = sum(OTHER_AREA_MM2.values())
    return {
        "corner": corner,
        "densities": {reference: option_density(figures, option, reference) for reference in DECOUPLING_PF},
        "gate_area_mm2": gate_mm2,
        "frontend_mm2": gate_mm2 + other_mm2,
        "room_in_decoupling_budget_pct": (DECOUPLING_BUDGET_MM2 / gate_mm2 - 1) * 100,
        "room_in_area_row_pct": ((AREA_ROW_MM2 - other_mm2) / gate_mm2 - 1) * 100,
    }


def run_corner(section, temperature, workdir):
    """Run the deck at one corner and return its figures."""
    # Write the top deck
    top = Path(workdir) / f"decap_{section}.sp"
    top.write_text(
        f"* Decoupling density at {section}, {temperature:g} C\n"
        f".lib {LIBRARY} {section}\n"
        f".temp {temperature:g}\n"
        f".include {DECK}\n"
        ".end\n"
    )

    # Run ngspice without any .spiceinit, so that no local setting changes the run
    result = subprocess.run(
        ["ngspice", "-b", "-n", str(top)], cwd=workdir, capture_output=True, text=True
    )
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed at {section} with exit {result.returncode}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return parse_figures(result.stdout)


def main():
    # Check the kit
    if "PDK_ROOT" not in os.environ:
        raise SystemExit("PDK_ROOT is not set")
    models = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/continuous/models_fet.spice"
    model_text = models.read_text()

    # Run the corners
    figures_by_corner = {}
    with tempfile.TemporaryDirectory(prefix="decap_") as workdir:
        for section, supply, temperature in CORNERS:
            progress(f"running {section}, {supply:g} V, {temperature:g} C")
            figures_by_corner[section] = run_corner(section, temperature, workdir)
    for section, figures in figures_by_corner.items():
        for name, value in figures.items():
            print(f"{section}_{name} = {value:.3f}")

    # Print the oxide values
    for device in ("nfet", "pfet"):
        density = oxide_density(model_text, f"sky130_fd_pr__{device}_01v8")
        print(f"oxide_{device}_ff_um2 = {density:.3f}")

    # Print the areas of each option
    for option in OPTIONS:
        result = area_of(option, figures_by_corner)
        progress(f"worst corner of {option}: {result['corner']}")
        for reference, density in result["densities"].items():
            print(f"{option}_{reference}_worst_ff_um2 = {density:.3f}")
        for key in ("gate_area_mm2", "frontend_mm2"):
            print(f"{option}_{key} = {result[key]:.4f}")
        for key in ("room_in_decoupling_budget_pct", "room_in_area_row_pct"):
            print(f"{option}_{key} = {result[key]:.1f}")


if __name__ == "__main__":
    main()
