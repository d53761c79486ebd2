"""The inv_1 fall sensitivity at the nominal supply against the alpha-power law by hand."""

from __future__ import annotations

import math

from .. import devices, sweepfits
from ..cells import parse_subckt
from ..currents import ALPHA_POWER
from ..kit import Corner, Kit
from . import VariationError

CELL = "sg13g2_inv_1"
STATE = "A"
EDGE = "fall"
DEVICE = "XN0"
# Wide enough for the model's simplifications, narrow enough to catch a k off by a factor of 2 or
# with the wrong sign
FACTOR = 1.5


def estimate(k: float, delay: float, slew: float, slew_band: float, vdd: float, vt: float, alpha: float) -> dict:
    """With an input ramp of t_T, the alpha-power delay is t_T (1/2 - (1 - VT/VDD) / (1 + alpha)) plus
    the load's part C_L VDD / 2 I_D, and I_D goes as (VDD - VT)^alpha (eq. 20). The device's share of
    the delay is that load's part, so d(delay)/dVT is t_T / ((1 + alpha) VDD) plus alpha times the
    share over VDD - VT."""
    for name, value in (("k", k), ("delay", delay), ("slew", slew), ("vdd", vdd), ("vt", vt), ("alpha", alpha)):
        if not math.isfinite(value):
            raise VariationError(f"hand check: {name} is {value!r}, not a finite number")
    if not 0 < vt < vdd or alpha <= 0 or slew <= 0 or delay <= 0 or slew_band <= 0:
        raise VariationError(f"hand check needs 0 < VT < VDD and positive alpha, slew and delay (VT {vt:.4g} V, "
                             f"VDD {vdd:.4g} V, alpha {alpha:.4g}, slew {slew:.4g} s, delay {delay:.4g} s)")
    ramp = slew / slew_band
    ramp_part = ramp * (0.5 - (1 - vt / vdd) / (1 + alpha))
    share = delay - ramp_part
    hand = ramp / ((1 + alpha) * vdd) + alpha * share / (vdd - vt)
    ratio = k / hand
    return {"k": k, "delay": delay, "slew": slew, "ramp": ramp, "vdd": vdd, "vt": vt, "alpha": alpha,
            "ramp_part": ramp_part, "share": share, "hand": hand, "ratio": ratio,
            "passed": bool(1 / FACTOR <= ratio <= FACTOR)}


def device_fit(kit: Kit, corners: list[Corner], thresholds: list[dict], on_records: list[dict], temp: float):
    netlist = parse_subckt(kit.subckt(CELL))
    device = next((item for item in netlist.devices if item.name == DEVICE), None)
    if device is None:
        raise VariationError(f"{CELL} has no {DEVICE}")
    size = devices.device_size(CELL, device)
    key = sweepfits.size_key({"model": size.model, "w": size.w, "l": size.l, "ng": size.ng, "temp": temp})
    fits = sweepfits.fit_devices(corners, thresholds, on_records)
    if key not in fits:
        raise VariationError(f"no current fit of {size.label} at {temp:g} C")
    return fits[key].fits[ALPHA_POWER]


def check(kit: Kit, corners: list[Corner], records: list[dict], nominal: str, thresholds, on_records) -> dict:
    found = [record for record in records if record["cell"] == CELL and record["corner"] == nominal]
    if len(found) != 1 or STATE not in found[0]["states"]:
        raise VariationError(f"hand check: no sensitivity record of {CELL} {STATE} at {nominal}")
    record = found[0]
    entry = record["states"][STATE]["edges"][EDGE]
    if entry["conducting"] != [DEVICE]:
        raise VariationError(f"hand check: {CELL} {EDGE} conducts through {entry['conducting']}, not {DEVICE} alone")
    chain = entry["points"]["chain"]
    fit = device_fit(kit, corners, thresholds, on_records, record["temp"])
    result = estimate(chain["k"][DEVICE], chain["delay"], chain["slew"], kit.header().slew_band, record["vdd"],
                      fit.params["vt"], fit.params["alpha"])
    return {"cell": CELL, "state": STATE, "edge": EDGE, "device": DEVICE, "corner": nominal, "factor": FACTOR,
            **result}
