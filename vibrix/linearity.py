"""Linearity of a measured capacitor array"""

import math
from dataclasses import dataclass

import numpy as np

from vibrix.sizing.dac import Dac, SizingError, largest_magnitude

# Ramp past plus and minus VR_P / 2, so that clipping shows as missing codes
RAMP_OVER = 0.02


class LinearityError(ValueError):
    """Measured capacitances that cannot give a figure"""


@dataclass(frozen=True)
class Measured:
    """Capacitances of one array to its top plates, F, plates in the order of Dac.plates"""

    to_tp: np.ndarray
    to_tn: np.ndarray
    tp_vss: float
    tn_vss: float
    tp_tn: float


def _finite(values, name):
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)):
        raise LinearityError(f"{name} is not a finite capacitance")
    return values


def check_measured(dac, measured):
    """Return the measured array with its values as arrays, or raise"""
    to_tp = _finite(measured.to_tp, "a plate's capacitance to TP")
    to_tn = _finite(measured.to_tn, "a plate's capacitance to TN")
    if to_tp.shape != (len(dac.plates),) or to_tn.shape != (len(dac.plates),):
        raise LinearityError(f"expected {len(dac.plates)} plates to each top plate, "
                             f"got {to_tp.shape} and {to_tn.shape}")
    tops = _finite([measured.tp_vss, measured.tn_vss, measured.tp_tn], "a top plate's capacitance")

    # Require each group's own capacitance, and no negative coupling anywhere
    own = np.where(dac.side == 0, to_tp, to_tn)
    across = np.where(dac.side == 0, to_tn, to_tp)
    for k in np.flatnonzero(own <= 0):
        segment, group = dac.plates[k]
        raise LinearityError(f"{segment}_{group} has {own[k]:.3e} F to its own top plate")
    for k in np.flatnonzero(across < 0):
        segment, group = dac.plates[k]
        raise LinearityError(f"{segment}_{group} has {across[k]:.3e} F to the other top plate")
    if tops[0] <= 0 or tops[1] <= 0:
        raise LinearityError(f"the top plates have {tops[0]:.3e} F and {tops[1]:.3e} F to VSS")
    if tops[2] < 0:
        raise LinearityError(f"TP has {tops[2]:.3e} F to TN")
    return Measured(to_tp, to_tn, float(tops[0]), float(tops[1]), float(tops[2]))


def differential_gains(dac, measured):
    """Return d(TP - TN)/d(plate voltage) of every plate, solving both floating top plates together"""
    measured = check_measured(dac, measured)

    # Sum every capacitance on each top plate, the other top plate included
    tp_total = measured.to_tp.sum() + measured.tp_vss + measured.tp_tn
    tn_total = measured.to_tn.sum() + measured.tn_vss + measured.tp_tn
    nodes = np.array([[tp_total, -measured.tp_tn], [-measured.tp_tn, tn_total]])
    moves = np.linalg.solve(nodes, np.stack([measured.to_tp, measured.to_tn]))
    return moves[0] - moves[1]


def top_parasitic(dac, measured):
    """Return the parasitic of each top plate as a fraction of its own side's plates"""
    measured = check_measured(dac, measured)
    fractions = []
    for side, (mine, vss) in enumerate(((measured.to_tp, measured.tp_vss), (measured.to_tn, measured.tn_vss))):
        own = mine[dac.side == side].sum()
        fractions.append((mine.sum() - own + vss + measured.tp_tn) / own)
    return fractions


def code_intervals(dac, gains, low=-math.inf, high=math.inf):
    """Return the input interval of every decision path inside low to high, V, leaves in Dac order"""
    gains = np.asarray(gains, dtype=float)
    if gains.shape != (len(dac.plates),) or not np.all(np.isfinite(gains)):
        raise LinearityError(f"expected {len(dac.plates)} finite gains")
    if not low < high:
        raise LinearityError(f"an input range from {low} to {high} is empty")

    lows, highs = dac.intervals(dac.gain_thresholds(gains), low, high)
    return lows[0], highs[0]


def code_widths(dac, gains, low, high):
    """Return the lowest output code and the width of every code from there up inside low to high, V"""
    lows, highs = code_intervals(dac, gains, low, high)
    codes = dac.leaf_codes()
    least = int(codes.min())
    widths = np.zeros(int(codes.max()) - least + 1)
    np.add.at(widths, codes - least, np.clip(highs - lows, 0, None))
    return least, widths


def reach(dac, gains):
    """Return the inputs beyond which the lowest and the highest code hold, V"""
    lows, highs = code_intervals(dac, gains)
    codes = dac.leaf_codes()
    bottom = highs[(codes == codes.min()) & (highs > lows)]
    top = lows[(codes == codes.max()) & (highs > lows)]
    return float(bottom.max()), float(top.min())


def ramp(dac, gains, vr_p, over=RAMP_OVER):
    """Return the linearity figures of a ramp from -(1 + over) to (1 + over) times VR_P / 2

    Every integer code counts. The LSB is the mean width of the codes that lie wholly
    inside the ramp, and DNL and INL are taken against it, INL from end point to end point.
    """
    if not (math.isfinite(vr_p) and vr_p > 0):
        raise LinearityError(f"VR_P must be positive, got {vr_p}")
    if not (math.isfinite(over) and over > -1):
        raise LinearityError(f"the ramp must reach past zero, got {over}")
    half = vr_p / 2
    span = half * (1 + over)
    least, widths = code_widths(dac, gains, -span, span)

    # Keep the codes between the two that the ramp cuts
    hit = np.flatnonzero(widths > 0)
    if len(hit) < 4:
        raise LinearityError(f"the ramp gives only {len(hit)} codes")
    inner = widths[hit[0] + 1:hit[-1]]
    lsb = float(inner.mean())
    dnl = inner / lsb - 1
    inl = np.cumsum(dnl)
    codes = np.arange(hit[0] + 1, hit[-1]) + least

    # Count the codes of the input range that no input gives
    first = math.ceil(-half / lsb - 1e-9)
    last = math.floor(half / lsb + 1e-9) - 1
    expected = np.arange(first, last + 1)
    inside = (expected >= least) & (expected < least + len(widths))
    given = np.zeros(len(expected), dtype=bool)
    given[inside] = widths[expected[inside] - least] > 0

    bottom, top = reach(dac, gains)
    worst_dnl, worst_inl = int(np.argmax(np.abs(dnl))), int(np.argmax(np.abs(inl)))
    return {
        "dnl_lsb": float(abs(largest_magnitude(dnl))),
        "inl_lsb": float(abs(largest_magnitude(inl))),
        "dnl_code": int(codes[worst_dnl]),
        "inl_code": int(codes[worst_inl]),
        "lsb_v": lsb,
        "range_lsb": min(top, -bottom) / lsb,
        "full_scale_lsb": half / lsb,
        "missing_codes": int(np.count_nonzero(~given)),
        "codes": len(expected),
    }


def figures(spec, measured, over=RAMP_OVER):
    """Return every figure of the linearity bench for one measured array"""
    dac = Dac(spec)
    try:
        gains = differential_gains(dac, measured)
        result = ramp(dac, gains, spec["references"]["vr_p"], over)
    except SizingError as error:
        raise LinearityError(str(error)) from None
    result["top_parasitic_pct"] = 100 * max(top_parasitic(dac, measured))
    return result
