"""Threshold shifts as the PSP instances take them."""

from __future__ import annotations

import math

from . import VariationError

DEVICE_TYPES = ("sg13_lv_nmos", "sg13_lv_pmos")


def delvto_value(model: str, shift: float, signs: dict[str, int]) -> float:
    """delvto for a threshold shift in volts, where a positive shift raises the threshold's magnitude.
    signs holds the measured sign that delvto needs per device type."""
    if model not in DEVICE_TYPES:
        raise VariationError(f"no threshold shift for device model {model!r}")
    sign = signs.get(model)
    if sign not in (1, -1):
        raise VariationError(f"no measured delvto sign for {model} (have {signs!r})")
    if not math.isfinite(shift):
        raise VariationError(f"threshold shift {shift!r} on {model} is not a finite number")
    return sign * shift


def instance(path: str, model: str) -> str:
    """ngspice's name for the PSP instance inside one kit transistor, such as xdut.xn0."""
    return f"@n.{path.lower()}.n{model}"


def alter_line(path: str, model: str, shift: float, signs: dict[str, int]) -> str:
    return f"alter {instance(path, model)}[delvto] = {delvto_value(model, shift, signs):.6e}"
