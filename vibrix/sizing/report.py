"""Sizing report of the capacitor DAC"""

import argparse
import sys
from dataclasses import replace
from pathlib import Path

from vibrix.sizing import compensation, dac as sizing, reference_charge, reference_study, supply
from vibrix import spec as specs

COMMAND = "python -m vibrix.sizing.report"
REPORT = Path(__file__).resolve().parents[2] / "doc" / "sizing_report.rst"


def progress(message):
    print(f"sizing: {message}", file=sys.stderr, flush=True)


def compute(spec, runs=sizing.RUNS, seed=sizing.SEED):
    """Return every figure of the report by name, and the tables behind them"""
    fraction = spec["parasitic"]["top_plate_max"]
    dac = sizing.Dac(spec)
    capacitances, parasitic = dac.capacitances(fraction)
    limits = sizing.limits()

    progress("counting units with and without the reused groups")
    gain = sizing.unit_gain(spec)

    progress("coupling of every reference at every slot end of every code path")
    ripple = sizing.ripple_ratio(spec)
    budget = sizing.vr_p_budget(spec)

    progress("charge through every reference on every path, and the VR_P error that it leaves")
    charge = reference_charge.ripple_figures(spec)

    progress("every reference over two conversions, on a grid of VR_P drives and on the spec's drive")
    charge_tree = reference_study.tree(spec)
    drive = reference_study.drive_of(spec)
    references = {history: reference_study.study(spec, drive, charge_tree=charge_tree, history=history)
                  for history in ("two", "long")}
    first_order = reference_study.study(spec, replace(drive, inductance=0.0), charge_tree=charge_tree)
    grid = reference_study.grid(spec, base=replace(drive, inductance=0.0), charge_tree=charge_tree)
    string_ua = spec["references"]["vr_p"] / drive.string_ohm * 1e6
    current = supply.budget(spec, charge_tree, {"string": string_ua})

    progress("VR_P charge compensation at the three corners, with and without the bank")
    bank = compensation.report_figures(spec)

    progress("range of the steps against the input")
    span = sizing.range_figures(spec)

    progress("DS steps of the plan's sequence and of the corrected one")
    plan_steps = sizing.ds_steps(spec, "plan")
    steps = sizing.ds_steps(spec, "corrected")

    progress(f"Monte Carlo of {runs} arrays, seed {seed}")
    carlo = sizing.monte_carlo(spec, runs, seed)
    plan_dnl, plan_inl = sizing.linearity(sizing.Dac(spec, "plan").code_widths(capacitances, parasitic))

    figures = {
        "unit_cap_ff": sizing.unit_capacitance(spec) * 1e15,
        "unit_mismatch_pct": sizing.unit_mismatch(spec) * 100,
        "cu_ff": spec.per_cu * sizing.unit_capacitance(spec) * 1e15,
        "side_pf": (capacitances[dac.side == 0].sum() + parasitic[0]) * 1e12,
        "lsb_mv": dac.lsb(fraction) * 1e3,
        "units_with_reuse": gain["units_with_reuse"],
        "units_without_reuse": gain["units_without_reuse"],
        "unit_cap_gain": gain["gain"],
        "least_group_ratio": gain["least_group_ratio"],
        "vr_p_coupling_msb_bca": ripple["msb_bca"],
        "vr_p_coupling_msb_conventional": ripple["msb_conventional"],
        "vr_p_coupling_msb_doubled": ripple["msb_doubled"],
        "ripple_ratio": ripple["msb_ratio"],
        "ripple_ratio_least": ripple["ratio_least"],
        "ripple_ratio_most": ripple["ratio_most"],
        "ripple_ratio_doubled_step": ripple["msb_ratio_doubled"],
        "vr_cm_coupling_bca": ripple["vr_cm_bca"],
        "vr_cm_coupling_conventional": ripple["vr_cm_conventional"],
        "vr_cm_coupling_ds": ripple["vr_cm_ds"],
        "vr_p_coupling_max": budget["coupling"],
        "vr_p_coupling_first_slot": budget["first_slot"],
        "vr_p_error_budget_mv": budget["error_v"] * 1e3,
        "buffer_output_ohm": charge["resistance"],
        "buffer_decoupling_pf": charge["capacitance"] * 1e12,
        "buffer_tau_ns": charge["tau"] * 1e9,
        "ripple_error_ratio": charge["ratio"],
        "ripple_error_ratio_doubled_step": charge["ratio_doubled"],
        "dac_steps_lsb": span["steps_lsb"],
        "half_range_lsb": span["half_range_lsb"],
        "range_margin_of_half_range_pct": span["margin_of_half_range"] * 100,
        "range_margin_of_full_scale_pct": span["margin_of_full_scale"] * 100,
        "largest_parasitic_pct": span["largest_parasitic"] * 100,
        "dnl_bound_lsb": carlo["dnl_bound"],
        "inl_bound_lsb": carlo["inl_bound"],
        "dnl_mean_lsb": float(carlo["dnl"].mean()),
        "dnl_sigma_lsb": float(carlo["dnl"].std(ddof=1)),
        "inl_mean_lsb": float(carlo["inl"].mean()),
        "inl_sigma_lsb": float(carlo["inl"].std(ddof=1)),
        "dnl_plan_sequence_lsb": float(plan_dnl[0]),
        "inl_plan_sequence_lsb": float(plan_inl[0]),
        "kt_c_noise_uv": sizing.kt_c_noise(spec) * 1e6,
        "kt_c_noise_no_parasitic_uv": sizing.kt_c_noise(spec, parasitic_fraction=0.0) * 1e6,
    }
    for name in reference_charge.SCHEMES:
        worst = charge["worst"][name]
        figures[f"ripple_error_coupling_{name}_lsb"] = worst["magnitude"]
        figures[f"ripple_error_coupling_{name}_slot"] = worst["slot"]
        figures[f"ripple_error_{name}_mv"] = abs(worst["error_v"]) * 1e3
    for name in ("corrected", "conventional"):
        for reference, amount in charge["msb"][name].items():
            figures[f"msb_charge_{name}_{reference.lower()}_fc"] = settled(amount * 1e15)
            figures[f"msb_charge_{name}_{reference.lower()}_cu_vr_p"] = settled(amount / charge["unit_charge"])
    for history, result in references.items():
        figures[f"reference_worst_{history}_lsb"] = result["total"]["magnitude"]
        figures[f"reference_worst_{history}_slot"] = result["total"]["slot"]
        for name, found in result["by_reference"].items():
            figures[f"reference_worst_{history}_{name.lower()}_lsb"] = found["magnitude"]
    figures["reference_peak_source_ua"] = first_order["peaks"]["conversion"]["source"] * 1e6
    figures["reference_peak_sink_ua"] = first_order["peaks"]["conversion"]["sink"] * 1e6
    figures["reference_reset_peak_source_ua"] = first_order["peaks"]["reset"]["source"] * 1e6
    figures["decoupling_area_mm2"] = reference_study.decoupling_area_mm2(drive)
    for name, value in current["currents"].items():
        figures[f"supply_{name.replace(' ', '_')}_ua"] = value
    for name, result in bank["results"].items():
        figures[f"compensated_worst_{name}_lsb"] = result["total"]["magnitude"]
        figures[f"uncompensated_worst_{name}_lsb"] = bank["without"][name]["total"]["magnitude"]
        figures[f"compensated_supply_{name}_ua"] = sum(bank["currents"][name].values())
    figures["compensated_area_mm2"] = sum(bank["area"].values())
    for group, size in plan_steps["steps"]:
        figures[f"ds_step_plan_{group.lower()}_lsb"] = size
    for group, size in steps["steps"]:
        figures[f"ds_step_{group.lower()}_lsb"] = size
    for (segment, group), rise in plan_steps["rises"].items():
        figures[f"ds_rise_plan_{segment.lower()}_{group.lower()}"] = rise

    return {
        "spec": spec,
        "dac": dac,
        "figures": figures,
        "limits": limits,
        "budget": budget,
        "charge": charge,
        "plan_steps": plan_steps,
        "references": references,
        "grid": grid,
        "drive": drive,
        "current": current,
        "compensation": bank,
        "runs": runs,
        "seed": seed,
        "fraction": fraction,
    }


def failures(results):
    """Return the binding rows that the Monte Carlo fails"""
    figures, limits = results["figures"], results["limits"]
    return [name for name, figure in (("dnl", "dnl_bound_lsb"), ("inl", "inl_bound_lsb"))
            if not sizing.passes(figures[figure], limits[name])]


def table(header, rows):
    """Return a simple reStructuredText table"""
    cells = [list(header)] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[k]) for row in cells) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(cells[0], widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in cells[1:]]
    return "\n".join(lines + [rule])


def verdict(holds):
    return "yes" if holds else "no"


def settled(value, digits=9):
    """Return a figure with the float residue of charges that cancel rounded off, and no negative zero"""
    return round(value, digits) + 0.0


def signed(value, digits):
    """Return a charge with its sign, or a bare 0 where it cancels"""
    return "0" if value == 0 else f"{value:+.{digits}f}"


def near(value, claim):
    """Return whether a figure lies within 2% of an approximate claim of the plan"""
    return abs(value - claim) <= 0.02 * abs(claim)


def render(results):
    """Return the report text"""
    spec, dac, f = results["spec"], results["dac"], results["figures"]
    limits, budget, plan_steps = results["limits"], results["budget"], results["plan_steps"]
    charge = results["charge"]
    fraction = results["fraction"]
    weights = dac.code_weights()
    vr_p = spec["references"]["vr_p"]
    groups = {step.group for step in dac.steps if step.kind == "double"}
    first_double = next(step.group for step in dac.steps if step.kind == "double")
    plan_rises = plan_steps["rises"]
    moved = max(plan_rises, key=plan_rises.get)
    partner = min(plan_rises, key=plan_rises.get)
    paths = " and ".join(f"``{path}``" for path in budget["paths"])
    kinds = {"average": "BCA", "redundant": "VR_CM-based", "double": "DS"}
    failed = failures(results)

    text = []
    text.append("Sizing report of the capacitor DAC\n==================================\n")
    text.append(
        f"This report is generated by ``{COMMAND}`` from the default front-end spec. Every figure in it "
        "comes from that one run. Do not edit the file. Run the command again after you change the spec or "
        "the sizing code instead. The command also prints every figure as a ``name = number`` line and exits "
        "non-zero when the DNL or the INL row fails.\n")

    text.append("The design\n----------\n")
    text.append(
        "The DAC has four segments with equal weights. PL and PR sit on the top plate TP and NL and NR on TN. "
        "A logical unit Cu is a parallel pair of drawn cap_mim_m3_1 units, and the top-plate parasitic Cp "
        "is taken at the largest value that the spec allows.\n")
    text.append(table(("Quantity", "Value"), [
        ("Drawn unit", f"{spec.unit_um:g} um by {spec.unit_um:g} um, {f['unit_cap_ff']:.2f} fF"),
        ("Mismatch of one drawn unit, sigma", f"{f['unit_mismatch_pct']:.3f}%"),
        ("Cu", f"{spec.per_cu} drawn units, {f['cu_ff']:.2f} fF"),
        ("One side, Ct", f"{dac.side_units()} Cu plus Cp, {f['side_pf']:.3f} pF"),
        ("Top-plate parasitic Cp", f"{fraction:.0%} of the array of one side"),
        ("VR_P, VR_CM, VR_AD", ", ".join(f"{dac.references[name]:g} V" for name in ("VR_P", "VR_CM", "VR_AD"))),
        ("LSB, (VR_AD - VR_CM) Cu / Ct", f"{f['lsb_mv']:.4f} mV, VR_P / {vr_p / f['lsb_mv'] * 1e3:.1f}"),
    ]) + "\n")

    text.append("Switching sequence\n------------------\n")
    text.append(
        "During sampling the bottom plates sit at their reset levels. PL and NR are on VR_P and PR and NL on "
        f"VSS, and {dac.redundant} is on VR_CM in all four segments. Each step below follows one comparison, "
        "and decision + means TP > TN.\n")
    rows = []
    for order, (step, size) in enumerate(zip(dac.steps, weights), start=1):
        if step.kind == "average":
            action = "averages PL and NL (+) or PR and NR (-), then ties both to VR_CM"
        elif step.kind == "redundant":
            action = "moves PL and PR to VSS and NL and NR to VR_P (+), or the reverse (-)"
        else:
            action = "opens the averaging switch and the chosen tie, then ties NL or NR (+), PL or PR (-) to VR_AD"
        rows.append((order, step.group, step.weight, kinds[step.kind], size, action))
    text.append(table(("Slot", "Group", "Cu", "Step", "LSB", "Action"), rows) + "\n")
    text.append(
        "The BCA averaging switch and the VR_CM ties stay closed until reset, except in a DS step. There the "
        "sizing code opens the bit's averaging switch and the chosen group's VR_CM tie first and closes the "
        "VR_AD switch after, while the opposite group stays on VR_CM. The section on DS steps shows why.\n")
    text.append(
        "The output code is the signed sum of the ten steps in LSB, less one when the eleventh comparison, "
        "after the last step, finds TP < TN. The signed sum alone is always odd, so this last comparison "
        f"halves the code width to one LSB. The codes run from {min(dac.leaf_codes())} to "
        f"{max(dac.leaf_codes())}, and the code of an ideal array is the input in LSB rounded down.\n")

    text.append("How the bookkeeping works\n-------------------------\n")
    text.append(
        "Each plate is a capacitor between its bottom-plate node and TP or TN, and Cp ties each top plate to "
        "ground. When the switches change, every floating node keeps its charge. The floating nodes are the "
        "two top plates and any bottom plates that only averaging switches join. A driven plate takes the DC level of its "
        "resistive divider, with each switch's on-resistance in proportion to its L / W in the spec. Every "
        "figure below is the DC end state of a phase, so it holds when each slot settles fully. Where it "
        "matters, the code enumerates every decision path.\n")

    text.append("Results against the plan\n------------------------\n")
    text.append(
        "The table compares each claim of the plan, section Capacitor DAC and section Sizing code, with the "
        "bookkeeping. A claim that does not hold keeps its row open with the figure given here.\n")
    text.append(table(("Claim", "Plan", "Bookkeeping", "Holds"), [
        ("Unit capacitor gain of DS-SS (unit_cap_8x)", "8 times", f"{f['unit_cap_gain']:.3f} times",
         verdict(f["unit_cap_gain"] >= 8)),
        ("VR_P error times coupling, BCA-SS over conventional at equal steps (ripple_halved)", "one half",
         f"{f['ripple_error_ratio']:.3f} (coupling alone {f['ripple_ratio']:.3f}, "
         f"doubled step {f['ripple_error_ratio_doubled_step']:.3f})",
         verdict(charge["halved"])),
        ("Largest VR_P coupling to TP - TN", "up to 0.45", f"{f['vr_p_coupling_max']:.4f}",
         verdict(f["vr_p_coupling_max"] <= 0.45)),
        ("VR_P error at a slot end", "0.5 mV", f"{f['vr_p_error_budget_mv']:.4f} mV",
         verdict(f["vr_p_error_budget_mv"] >= 0.5)),
        ("Error of VR_P, VR_CM and VR_AD together, second of two conversions", "0.15 LSB or less",
         f"{f['reference_worst_two_lsb']:.3f} LSB", verdict(reference_study.holds(f["reference_worst_two_lsb"]))),
        ("The same with the VR_P compensation bank, worst corner", f"{compensation.TARGET_LSB:.2f} LSB or less",
         f"{max(f[f'compensated_worst_{name}_lsb'] for name in compensation.CORNERS):.3f} LSB",
         verdict(compensation.holds(max(f[f"compensated_worst_{name}_lsb"] for name in compensation.CORNERS)))),
        ("Sum of the ten steps", "639 LSB", f"{f['dac_steps_lsb']:.2f} LSB", verdict(abs(f["dac_steps_lsb"] - 639) < 1e-6)),
        ("Largest covered Cp", "12.5%", f"{f['largest_parasitic_pct']:.3f}%",
         verdict(f["largest_parasitic_pct"] >= 12.5 - 1e-6)),
        (f"Range margin at Cp = {fraction:.0%}", "2%", f"{f['range_margin_of_half_range_pct']:.2f}% of VR_P / 2",
         verdict(f["range_margin_of_half_range_pct"] >= 2)),
        (f"DS step of {first_double}, plan's sequence", f"{weights[-len(groups)]} LSB",
         f"{f[f'ds_step_plan_{first_double.lower()}_lsb']:.3f} LSB",
         verdict(abs(f[f"ds_step_plan_{first_double.lower()}_lsb"] - weights[-len(groups)]) < 1e-6)),
        ("DNL, mean + 3 sigma of max abs", "0.2 LSB, limit 0.5", f"{f['dnl_bound_lsb']:.3f} LSB",
         verdict(f["dnl_bound_lsb"] < limits["dnl"])),
        ("INL, mean + 3 sigma of max abs", "0.2 LSB, limit 1.0", f"{f['inl_bound_lsb']:.3f} LSB",
         verdict(f["inl_bound_lsb"] < limits["inl"])),
        ("kT/C noise at 125 C", "42 uV", f"{f['kt_c_noise_uv']:.1f} uV", verdict(near(f["kt_c_noise_uv"], 42))),
        ("LSB", "about VR_P / 1170", f"VR_P / {vr_p / f['lsb_mv'] * 1e3:.1f}",
         verdict(near(vr_p / f["lsb_mv"] * 1e3, 1170))),
    ]) + "\n")

    text.append("Unit capacitor\n--------------\n")
    text.append(
        "With DS-SS the 4C, 2C and 1C groups take a second step against VR_AD, which is worth one LSB per Cu. "
        "Without it each of the three smallest steps needs a BCA group of its own, which is worth eight LSB "
        "per Cu, so the smallest group shrinks by the factor below at equal LSB. At equal total capacitance "
        "the unit without DS-SS is smaller still, because the three extra groups add to the count.\n")
    text.append(table(("Figure", "Value"), [
        ("Units per segment with the reused groups", f["units_with_reuse"]),
        ("Units per segment without them", f["units_without_reuse"]),
        ("Smallest group, with over without, at equal LSB", f"{f['least_group_ratio']:g}"),
    ]) + "\n")

    text.append("Reference coupling\n------------------\n")
    text.append(
        "The coupling of a reference is d(TP - TN) / dV with the switch states at the end of a slot. It is "
        "the share of a reference error that reaches the comparator. The conventional run moves one group "
        "per step between VR_P and VSS, so its steps equal those of BCA-SS. The doubled run moves PL and NL "
        "of the MSB at once, as the conventional strategy of the reference paper, Section III.A, does, which "
        "makes its step twice as large.\n")
    text.append(table(("Figure", "Value"), [
        ("VR_P coupling after the MSB step, BCA-SS", f"{f['vr_p_coupling_msb_bca']:.4f}"),
        ("VR_P coupling after the MSB step, conventional", f"{f['vr_p_coupling_msb_conventional']:.4f}"),
        ("VR_P coupling after the MSB step, doubled", f"{f['vr_p_coupling_msb_doubled']:.4f}"),
        ("BCA-SS over conventional, every slot and path", f"{f['ripple_ratio_least']:.3f} to {f['ripple_ratio_most']:.3f}"),
        ("BCA-SS over doubled, after the MSB step", f"{f['ripple_ratio_doubled_step']:.3f}"),
        ("VR_CM coupling, BCA and B3r slots, BCA-SS", f"{f['vr_cm_coupling_bca']:.4f}"),
        ("VR_CM coupling, BCA and B3r slots, conventional", f"{f['vr_cm_coupling_conventional']:.4f}"),
        ("VR_CM coupling, DS slots", f"{f['vr_cm_coupling_ds']:.4f}"),
    ]) + "\n")
    text.append(
        "The VR_CM coupling of BCA-SS cancels, as the reference paper argues, because the averaged plates sit "
        "on VR_CM on both sides. The VR_P coupling does not halve against steps of equal size, since both "
        "runs leave the same plates on VR_P. The half appears only against the doubled step. A DS step leaves "
        "the chosen group on VR_AD and the opposite one on VR_CM, so VR_CM couples in the last slots. The "
        "coupling is only one factor of the ripple, and the section on reference charge judges the claim by "
        "the VR_P error times the coupling.\n")

    text.append("VR_P budget of the buffer\n-------------------------\n")
    text.append(
        "The VR_P coupling is largest when the decisions agree, near full scale. Then one side has no plate "
        f"left on VR_P and the other side holds its reset groups and both {dac.redundant} groups. The "
        f"largest coupling is first reached at the end of slot {budget['first_slot']}, on the paths {paths}, "
        "and it lasts to the last slot. Your buffer must bring VR_P back within the error below at the end "
        f"of every slot, so that the settling row of {limits['settling']:g} LSB holds with the reference "
        "alone. The error is the same for every Cp, because the LSB scales with Ct as the coupling does.\n")
    text.append(table(("Figure", "Value"), [
        ("VR_P error at a slot end for the settling row", f"{f['vr_p_error_budget_mv']:.4f} mV"),
        ("Slot end where the largest coupling first appears", budget["first_slot"]),
    ]) + "\n")

    text.append("Reference charge\n----------------\n")
    text.append(
        "The charge that a reference delivers in a switch change is the change of the bottom-plate charge "
        "C (V - Vtop) of every plate that it holds after the change, where Vtop is the top plate of that "
        "plate's side. A plate that moves from one reference to another is charged through the new one, as "
        "with break-before-make switches, and plates that only averaging switches join move no reference "
        "charge. A charge is positive when the reference delivers it into the array and negative when the "
        "array returns it. In every event the charges of all four references add up to Cp times the moves of "
        "TP and TN. The table gives the MSB step for decision +, and decision - gives the same charges.\n")
    rows = []
    for reference in sizing.REFERENCES:
        key = reference.lower()
        cells = [signed(f[f"msb_charge_{name}_{key}_{unit}"], digits)
                 for name in ("corrected", "conventional") for unit, digits in (("cu_vr_p", 4), ("fc", 2))]
        rows.append((reference, *cells))
    text.append(table(("Reference", "BCA-SS, Cu VR_P", "BCA-SS, fC", "Conventional, Cu VR_P", "Conventional, fC"),
                      rows) + "\n")
    text.append(
        "The VR_P buffer is taken as an ideal source behind the spec's output resistance R alone, with a decoupling "
        "capacitance C on VR_P. Each switch event takes its charge from C at once, and the error recovers "
        "with the time constant R C. The events fall at the plan's times, "
        f"{reference_charge.FIRST_PHASE_S * 1e9:g} ns after the decision of each "
        f"{reference_charge.SLOT_S * 1e9:g} ns slot for the first phase or a one-phase step and "
        f"{reference_charge.SECOND_PHASE_S * 1e9:g} ns after it for the second phase. Every conversion starts "
        "with VR_P at its nominal value at the end of sampling. At the end of every slot of every path the "
        "VR_P error is multiplied by the VR_P coupling of that slot end and expressed in LSB.\n")
    text.append(table(("Figure", "Value"), [
        ("Output resistance R", f"{f['buffer_output_ohm']:g} ohm"),
        ("Decoupling C", f"{f['buffer_decoupling_pf']:g} pF"),
        ("Time constant R C", f"{f['buffer_tau_ns']:.2f} ns"),
    ]) + "\n")
    rows = []
    for name, label in reference_charge.SCHEMES.items():
        worst = charge["worst"][name]
        rows.append((label, charge["slots"][name], f"{worst['magnitude']:.4f}", worst["slot"],
                     " and ".join(f"``{path}``" for path in worst["paths"]),
                     f"{abs(worst['error_v']) * 1e3:.4f}", f"{abs(worst['coupling']):.4f}"))
    text.append(table(("Scheme", "Slots", "Worst, LSB", "Slot", "Paths", "VR_P error, mV", "Coupling"), rows) + "\n")
    steps = charge["slots"]["conventional"]
    text.append(
        f"The conventional and doubled runs have no DS steps and end after slot {steps}. Their error only "
        "decays after that while the coupling stays, so their worst lies in the slots that they have. "
        "The claim that charge averaging halves the ripple holds when the worst of BCA-SS is at most "
        f"{reference_charge.CLAIM_RATIO:g} times the worst of conventional steps of equal size. The ratio is "
        f"{f['ripple_error_ratio']:.3f}, so the claim {'holds' if charge['halved'] else 'does not hold'} under "
        f"this bookkeeping. The coupling alone gives {f['ripple_ratio']:.3f}, and BCA-SS over the doubled step "
        f"of the reference paper, Section III.A, gives {f['ripple_error_ratio_doubled_step']:.3f}.\n")

    text.extend(render_references(results))
    text.extend(render_compensation(results))

    text.append("DAC range\n---------\n")
    text.append(
        "The input reaches the top plates whole, while every step is scaled down by Cp. The steps cover the "
        "input when their sum reaches VR_P / 2 at the comparator on the paths of all + and all - decisions. "
        "The plan's 2% margin matches the excess as a share of the full scale, and the table gives that "
        "share too.\n")
    text.append(table(("Figure", "Value"), [
        (f"Half input range at Cp = {fraction:.0%}", f"{f['half_range_lsb']:.2f} LSB"),
        ("Margin, share of the full scale", f"{f['range_margin_of_full_scale_pct']:.2f}%"),
    ]) + "\n")

    text.append("DS steps\n--------\n")
    text.append(
        "In the plan's sequence the averaging switch of a bit stays closed in its DS step. The chosen plate "
        "then goes to VR_AD through its own switch while the averaging switch still joins it to the opposite "
        "plate, which stays on VR_CM. The three switches form a divider, so both plates move in the same "
        "direction and most of the step cancels. The corrected sequence opens the averaging switch and the "
        "chosen tie first.\n")
    rows = []
    for group in sorted(groups, key=lambda name: -dac.weights[name]):
        rows.append((group, f"{f[f'ds_step_plan_{group.lower()}_lsb']:.4f}", f"{f[f'ds_step_{group.lower()}_lsb']:.4f}"))
    text.append(table(("Group", "Plan's sequence, LSB", "Corrected, LSB"), rows) + "\n")
    text.append(
        f"In the plan's step of {first_double}, {moved[0]}_{moved[1]} rises by "
        f"{plan_rises[moved]:.4f} and {partner[0]}_{partner[1]} by {plan_rises[partner]:.4f} of "
        "VR_AD - VR_CM. With the plan's sequence an ideal array has the largest DNL and INL magnitudes below, "
        "so the sizing code uses the corrected sequence throughout.\n")
    text.append(table(("Figure", "Value"), [
        ("Largest abs DNL, ideal array, plan's sequence", f"{f['dnl_plan_sequence_lsb']:.3f} LSB"),
        ("Largest abs INL, ideal array, plan's sequence", f"{f['inl_plan_sequence_lsb']:.3f} LSB"),
    ]) + "\n")

    text.append("Linearity\n---------\n")
    text.append(
        f"The Monte Carlo draws {results['runs']} arrays with numpy's default generator and seed "
        f"{results['seed']}. Each drawn unit has its own draw with the kit's mismatch law, as Magic extracts "
        "one instance per unit. Each array converts through the corrected sequence with an ideal comparator, "
        "and the code widths come from the exact decision boundaries. DNL is taken against the mean width of "
        "the inner codes, which is one array LSB of that array, and a missing code counts as -1. INL is the "
        "running sum of DNL. The bound is the mean plus three sample sigma of the largest DNL or INL magnitude "
        "over all inner codes.\n")
    text.append(table(("Figure", "Mean, LSB", "Sigma, LSB", "Limit, LSB", "Passes"), [
        ("Largest abs DNL", f"{f['dnl_mean_lsb']:.4f}", f"{f['dnl_sigma_lsb']:.4f}", f"{limits['dnl']:g}",
         verdict("dnl" not in failed)),
        ("Largest abs INL", f"{f['inl_mean_lsb']:.4f}", f"{f['inl_sigma_lsb']:.4f}", f"{limits['inl']:g}",
         verdict("inl" not in failed)),
    ]) + "\n")
    text.append(
        "The Monte Carlo holds unit mismatch alone. The routing coupling to the top plates and the kit's "
        "process spread are left to the linearity bench on the extracted array.\n")

    text.append("Noise\n-----\n")
    text.append(
        "Each side samples kT/C on its own, so the differential noise is sqrt(2 kT / C) with C the whole "
        "capacitance of one side. A smaller Cp gives less capacitance and more noise, and the table gives "
        "that case at 125 C too.\n")
    text.append(table(("Figure", "Value"), [
        ("kT/C noise at 125 C, no top-plate parasitic", f"{f['kt_c_noise_no_parasitic_uv']:.1f} uV"),
    ]) + "\n")

    text.append("Limits of this report\n---------------------\n")
    text.append(
        "The figures are DC end states and hold only when every slot settles. The reference charge section "
        "starts every conversion with VR_P at its nominal value and holds VR_CM and VR_AD ideal, and the "
        "reference architecture section adds the reset, the previous conversion and the string taps. Both "
        "take every reference as a linear network, so they leave out slewing, and they hold a real buffer's "
        "loop only as far as its fitted R and L describe it. Switch sizes are not part of this report yet.\n")
    return "\n".join(text)


def render_references(results):
    """Return the section on all three references over two conversions, and the supply current"""
    f, drive, grid = results["figures"], results["drive"], results["grid"]
    two, long = results["references"]["two"], results["references"]["long"]
    text = ["Reference architecture\n----------------------\n"]
    text.append(
        "Here all three references carry the charge of every event. VR_P is an ideal source behind the "
        "buffer's output resistance R, in series with an inductance L where the spec gives one, with C on its "
        "node. The string hangs from VR_P to VSS with its own resistors, and VR_AD and VR_CM carry their "
        "decoupling to VSS and, where the spec gives one, a bridge capacitor between the two taps. A VR_AD "
        "buffer, where the spec has one, is an ideal source behind its output resistance on the tap. The first "
        "conversion starts from rest. Then the reset returns every plate to its sampling level and draws its "
        "charge at the start of the second sampling phase, and the second conversion is judged. Each slot-end "
        "error of VR_P, VR_CM and VR_AD is multiplied by its coupling, and the sum is expressed in LSB. The "
        "worst is taken over every slot end of the second conversion, over all 1024 first paths and all second "
        "paths. The long-run figure repeats the first path without end before the second conversion, which is "
        "where the slow tap network settles.\n")
    taps = f"{drive.tap_capacitance[0][1] * 1e12:g} pF from each tap to VSS"
    if drive.tap_bridge:
        taps += f" and {drive.tap_bridge * 1e12:g} pF between the taps"
    buffers = ", ".join(f"{name} buffered behind {ohm:g} ohm" for name, ohm in drive.tap_buffers) or "no tap buffer"
    reset = (f"a coarse reference that resets the VR_P-side groups and hands them over "
             f"{drive.handover_s * 1e9:g} ns before the sampling edge with a {drive.coarse_gap_v * 1e3:g} mV gap"
             if drive.coarse_reset else "the reset on the fine VR_P")
    series = f" in series with {drive.inductance * 1e9:g} nH" if drive.inductance else ""
    text.append(
        f"The spec's drive has R = {drive.resistance:g} ohm{series} and C = {drive.capacitance * 1e12:g} pF on "
        f"VR_P, a {drive.string_ohm:g} ohm string with {taps}, {buffers}, and {reset}. The references' share of "
        f"the settling row is {reference_study.share():.2f} LSB, the row less the "
        f"{reference_study.SWITCH_SHARE_LSB:.2f} LSB of the switches.\n")
    rows = []
    for label, result in (("Second of two conversions", two), ("After a long run of the first path", long)):
        worst = result["total"]
        parts = [f"{result['by_reference'][name]['magnitude']:.4f}" if name in result["by_reference"] else "ideal"
                 for name in reference_study.REFERENCES]
        rows.append((label, f"{worst['magnitude']:.4f}", worst["slot"], f"``{worst['first']}``",
                     f"``{worst['second']}``", *parts, verdict(reference_study.holds(worst["magnitude"]))))
    text.append(table(("History", "Worst, LSB", "Slot", "First path", "Second path to the slot", "VR_P alone", "VR_CM alone",
                       "VR_AD alone", "Holds"), rows) + "\n")
    text.append(
        "The model takes each charge from the decoupling at once. With the buffer as R alone, it then asks "
        "the buffer for the error over R right after each event, and the table gives the largest such "
        "current of the spec's R and C. A buffer that sources only its quiescent current slews instead. With "
        "an inductance in series the current cannot jump, which is why such a buffer recovers more slowly.\n")
    text.append(table(("Figure", "Value"), [
        ("Peak sourcing current of the VR_P buffer in a conversion", f"{f['reference_peak_source_ua']:.1f} uA"),
        ("Peak sinking current of the VR_P buffer in a conversion", f"{f['reference_peak_sink_ua']:.1f} uA"),
        ("Peak sourcing current of the VR_P buffer at reset", f"{f['reference_reset_peak_source_ua']:.1f} uA"),
    ]) + "\n")
    text.append(
        "The grid below takes VR_P's buffer as R alone, keeps every other part of the spec's drive, and sweeps R "
        "and C on VR_P. Each cell is the "
        "worst error of all three references together in the second of two conversions, in LSB. The last row "
        "is the area of all the decoupling of that column, the taps' included, at the densities of the "
        "decoupling density study. A reference's decoupling to VSS is a pfet under both MIM layers, and where "
        "the taps have a bridge, the taps' pfets stand alone and both MIM layers above them form the bridge.\n")
    ohms = sorted({row["ohm"] for row in grid})
    pfs = sorted({row["pf"] for row in grid})
    cell = {(row["ohm"], row["pf"]): row for row in grid}
    rows = [(f"{ohm:g} ohm", *(f"{cell[ohm, pf]['total']:.3f}" for pf in pfs)) for ohm in ohms]
    rows.append(("Area, mm2", *(f"{cell[ohms[0], pf]['area_mm2']:.4f}" for pf in pfs)))
    text.append(table(("R", *(f"{pf:g} pF" for pf in pfs)), rows) + "\n")
    text.append(
        "The supply current of the front end's own loads is C V f of every gate that turns on in a cycle and "
        "the charge that the array draws from the references. Each turn-on takes the gate charge of "
        f"benches/studies/gate_charge.sp, {supply.GATE_CHARGE_FC_PER_UM['driver']:g} fC per um for a driver "
        f"switch and {supply.GATE_CHARGE_FC_PER_UM['sampling']:g} fC per um for the boosted sampling switch, "
        f"and its inverter adds {supply.DRIVER_SHARE:.0%} of that. The bootstrapped switch adds its "
        f"auxiliary loop at {supply.AUXILIARY_SHARE:.0%}. The reference charge counts only what the array "
        "draws, since what it returns flows to VSS through the buffer's shunt. The string is VR_P over its "
        "resistance. The buffer's own bias is not part of this report.\n")
    rows = [(name.capitalize(), f"{value:.1f} uA") for name, value in results["current"]["currents"].items()]
    rows.append(("Sum", f"{sum(results['current']['currents'].values()):.1f} uA"))
    text.append(table(("Load", "Mean over every code path"), rows) + "\n")
    return text


def render_compensation(results):
    """Return the section on the VR_P charge compensation bank"""
    spec, found = results["spec"], results["compensation"]
    bank, selection_table, places = found["bank"], found["table"], found["places"]
    section = spec["compensation"]
    text = ["VR_P charge compensation\n------------------------\n"]
    if not bank.enabled:
        text.append("The spec's compensation bank is off, so this report has no selection table.\n")
        return text
    table_place = compensation.table_condition(places)
    text.append(
        "A bank of MIM cells on VR_P supplies or absorbs the charge that the array moves through VR_P in the "
        "first slots, so that the buffer sees only the remainder. A sink cell is one unit, discharged to VSS "
        "during sampling, and takes C VR_P when it closes. A source cell is two units, charged in parallel "
        "from VR_P during sampling and stacked in series in its slot, and gives C VR_P / 2. In each "
        "compensated slot the table closes the cells whose charge comes nearest to that decision prefix's "
        "charge, together with the step's first switch event. A cell's charge includes half the gate charge "
        "of one switch, which a sink's VSS switch dumps on its unit as it opens and VR_P then refills, and "
        "which a source's parallel switch dumps into VR_P as it opens.\n")
    text.append(
        f"The table is made at {table_place.name}, with VR_P at {spec['references']['vr_p']:g} V, the top-plate "
        f"parasitic of the extracted array at that corner, {table_place.parasitic:.2%} "
        f"(``{compensation.PARASITICS.relative_to(compensation.ROOT)}``), and the bank switch's gate charge at "
        f"that corner (``{compensation.GATE_CHARGES.relative_to(compensation.ROOT)}``). ``{compensation.COMMAND}`` "
        "prints the same table.\n")
    rows = [(slot, sinks, sources, sinks + 2 * sources)
            for slot, sinks, sources in zip(bank.slots, bank.sinks, bank.sources)]
    rows.append(("All", sum(bank.sinks), sum(bank.sources), bank.drawn_units))
    text.append(table(("Slot", "Sink cells", "Source cells", "Drawn units"), rows) + "\n")
    text.append(
        f"Each unit is a cap_mim_m3_1 of {section['unit_size_um']:g} um, {bank.unit * 1e15:.3f} fF, the array's "
        f"own unit, so that the kit's capacitor corner scales the array and the bank alike. Each switch is an "
        f"nfet_01v8 of {section['switch_w_um']:g} / {section['switch_l_um']:g} um.\n")
    rows = []
    for slot, entry in selection_table.slots.items():
        for index, charge in enumerate(entry["charges"]):
            rows.append((slot, f"``{compensation.path_text(index, slot)}``", f"{charge * 1e15:.2f}",
                         int(entry["sinks"][index]), int(entry["sources"][index]),
                         f"{entry['remainders'][index] * 1e15:+.3f}"))
    text.append(table(("Slot", "Prefix", "Array, fC", "Sinks", "Sources", "Remainder, fC"), rows) + "\n")
    text.append(
        "At each corner the array's charge follows that corner's measured parasitic, the array's and the "
        "cells' charge follow the kit's MIM unit at that corner, and the switches follow that corner's gate "
        "charge. The table stays as it was made. The remainder of each slot therefore carries the table's "
        "quantisation, the spread of Cp and the switch charge.\n")
    rows = []
    for slot in bank.slots:
        cells = []
        for place in places:
            values = found["results"][place.name]["remainders"][slot] * 1e15
            cells.append(f"{values.min():+.2f} to {values.max():+.2f}")
        rows.append((slot, *cells))
    text.append(table(("Slot", *(f"{place.name}, fC" for place in places)), rows) + "\n")
    text.append(
        "With the table in place, the bookkeeping of the reference architecture runs again with the remainder "
        "in place of the array's charge. Each corner takes its own buffer fit, string resistance, parasitic "
        f"and VR_P (``{compensation.FITS.relative_to(compensation.ROOT)}``, buffer "
        f"``{spec['buffer']['candidate']}``) and the spec's decoupling of {spec['buffer']['decoupling_pf']:g} pF. "
        "At the reset each source cell that closed recharges from VR_P. The worst is over every pair of "
        f"first and second paths, and the target is {compensation.TARGET_LSB:.2f} LSB.\n")
    rows = []
    for place in places:
        result, without = found["results"][place.name], found["without"][place.name]
        total = result["total"]
        rows.append((place.name, f"{place.resistance:.1f} ohm, {place.inductance * 1e9:.1f} nH",
                     f"{without['total']['magnitude']:.4f}", f"{total['magnitude']:.4f}", total["slot"],
                     f"``{total['first']}``", f"``{total['second']}``", f"{result['vr_p']:.4f}",
                     verdict(compensation.holds(total["magnitude"]))))
    text.append(table(("Corner", "Buffer fit", "Without bank, LSB", "With bank, LSB", "Slot", "First path",
                       "Second path to the slot", "VR_P alone", "Holds"), rows) + "\n")
    text.append(
        "The supply current takes every gate charge at the corner's own supply. The bank's sink charge and "
        "source recharge are booked on top of the array's drawn charge, which bounds the current from above, "
        "since a source cell's charge in fact replaces part of what the array draws. Each used cell's "
        "switches turn on once a cycle, with an inverter of the same charge. The buffer's and the string's "
        "currents come from the fits file.\n")
    loads = list(next(iter(found["currents"].values())))
    rows = [(load.capitalize(), *(f"{found['currents'][place.name][load]:.1f}" for place in places))
            for load in loads]
    rows.append(("Sum", *(f"{sum(found['currents'][place.name].values()):.1f}" for place in places)))
    text.append(table(("Load, uA", *(place.name for place in places)), rows) + "\n")
    text.append(
        "The bank's area counts its units on a square lattice inside a ring of dummy units at the array's "
        f"pitch, {compensation.CELL_SWITCH_AREA_UM2:g} um2 a cell for its switches, gates and control line, "
        "an estimate until the bank is drawn, and a substrate guard ring. The other parts are the plan's "
        "estimates, and the decoupling is taken at the densities of the decoupling density study.\n")
    rows = [(part.capitalize(), f"{value:.4f}") for part, value in found["area"].items()]
    rows.append(("Sum", f"{sum(found['area'].values()):.4f}"))
    text.append(table(("Part", "Area, mm2"), rows) + "\n")
    return text


def main(argv=None, runs=sizing.RUNS):
    parser = argparse.ArgumentParser(description="Size the DAC and write the sizing report")
    parser.add_argument("--spec", help="TOML file of changes to the default spec")
    parser.add_argument("--out", default=str(REPORT), help="path of the report")
    args = parser.parse_args(argv)
    try:
        spec = specs.from_option(args.spec)
    except specs.SpecError as error:
        progress(str(error))
        return 2

    results = compute(spec, runs)
    text = render(results)
    if args.spec:
        text = text.replace("from the default front-end spec", f"from the spec changed by {args.spec}")
    report = Path(args.out)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(text)
    progress(f"wrote {report}")
    for name, value in results["figures"].items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    failed = failures(results)
    for name in failed:
        progress(f"row {name} fails")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
