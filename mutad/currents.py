"""On-current models of eqs. 20 to 22 of the Islam and Onodera paper, fitted to our Id-Vg runs."""

from __future__ import annotations

from . import MutadError

import math
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import least_squares

BOLTZMANN_OVER_CHARGE = 8.617333262e-5
MISS_FRACTION = 0.05
VT_WINDOW = 0.05
STRONG_MARGIN = 0.1
SUPPLY_MATCH = 1e-6

ALPHA_POWER = "alpha_power"
WEAK_INVERSION = "weak_inversion"
EKV = "ekv"
MODELS = (ALPHA_POWER, WEAK_INVERSION, EKV)
EQUATIONS = {ALPHA_POWER: "eq. 20", WEAK_INVERSION: "eq. 21", EKV: "eq. 22"}
RECORD_FIELDS = ("model", "w", "l", "ng", "temp", "vdd", "current")


class CurrentFitError(MutadError):
    pass


def thermal_voltage(temp: float) -> float:
    return BOLTZMANN_OVER_CHARGE * (temp + 273.15)


# Models, currents per W/L

def alpha_power(vdd, b1: float, vt: float, alpha: float) -> np.ndarray:
    overdrive = np.asarray(vdd, dtype=float) - vt

    # Below VT the power of a negative number has no real value, so it stays NaN and counts as a miss
    with np.errstate(invalid="ignore"):
        return np.where(overdrive >= 0, b1 * np.abs(overdrive) ** alpha, np.nan)


def weak_inversion(vdd, b2: float, vt: float, n: float, thermal: float) -> np.ndarray:
    return b2 * np.exp((np.asarray(vdd, dtype=float) - vt) / (n * thermal))


def ekv(vdd, b3: float, vt: float, alpha: float, n: float, thermal: float) -> np.ndarray:
    argument = (np.asarray(vdd, dtype=float) - vt) / (alpha * n * thermal)
    return b3 * np.logaddexp(0.0, argument) ** alpha


@dataclass(frozen=True)
class Fit:
    model: str
    params: dict[str, float]
    fitted: tuple[float, ...]
    thermal: float
    at_bound: tuple[str, ...] = ()

    def predict(self, vdd, ratio: float) -> np.ndarray:
        params = self.params
        if self.model == ALPHA_POWER:
            shape = alpha_power(vdd, params["b"], params["vt"], params["alpha"])
        elif self.model == WEAK_INVERSION:
            shape = weak_inversion(vdd, params["b"], params["vt"], params["n"], self.thermal)
        elif self.model == EKV:
            shape = ekv(vdd, params["b"], params["vt"], params["alpha"], params["n"], self.thermal)
        else:
            raise CurrentFitError(f"unknown current model {self.model!r}")
        return ratio * shape


# Fitting

def _checked(supplies, currents) -> tuple[np.ndarray, np.ndarray]:
    supplies = np.asarray(supplies, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if supplies.shape != currents.shape or supplies.ndim != 1:
        raise CurrentFitError(f"{supplies.size} supplies against {currents.size} currents")
    if not (np.all(np.isfinite(supplies)) and np.all(np.isfinite(currents))):
        raise CurrentFitError("a supply or current is not finite")
    if np.any(currents <= 0):
        raise CurrentFitError(f"on current {currents.min():.4g} A is not positive")
    return supplies, currents


def _solve(model: str, names: tuple[str, ...], start, lower, upper, shape, supplies, currents, ratio, thermal,
           fixed: dict[str, float]) -> Fit:
    def residuals(values):
        return np.log(shape(supplies, *values)) - np.log(currents / ratio)

    start = np.clip(start, np.nextafter(lower, upper), np.nextafter(upper, lower))
    solution = least_squares(residuals, start, bounds=(lower, upper), x_scale="jac", xtol=1e-12, ftol=1e-12,
                             gtol=1e-12, max_nfev=2000)
    if not solution.success or not np.all(np.isfinite(solution.fun)):
        raise CurrentFitError(f"{EQUATIONS[model]} fit did not converge ({solution.message})")
    params = dict(zip(names, (float(value) for value in solution.x)))
    params["b"] = math.exp(params.pop("log_b"))
    params.update(fixed)
    width = np.asarray(upper, dtype=float) - np.asarray(lower, dtype=float)
    at_bound = tuple(name for name, value, low, high, span in zip(names, solution.x, lower, upper, width)
                     if np.isfinite(span) and min(value - low, high - value) < 1e-6 * span)
    return Fit(model, params, tuple(float(value) for value in supplies), thermal, at_bound)


def fit_alpha_power(supplies, currents, ratio: float, vt: float, thermal: float) -> Fit:
    """Strong inversion only: supplies at least 0.1 V above the extracted threshold, and VT within
    50 mV of it."""
    supplies, currents = _checked(supplies, currents)
    chosen = supplies >= vt + STRONG_MARGIN - 1e-9
    if chosen.sum() < 3:
        raise CurrentFitError(f"{EQUATIONS[ALPHA_POWER]} needs three supplies at least {STRONG_MARGIN} V above "
                              f"{vt:.3f} V, found {int(chosen.sum())}")
    supplies, currents = supplies[chosen], currents[chosen]
    top = np.argmax(supplies)
    start = [math.log(currents[top] / ratio / (supplies[top] - vt) ** 1.5), vt, 1.5]

    def shape(vdd, log_b, threshold, alpha):
        return alpha_power(vdd, math.exp(log_b), threshold, alpha)

    return _solve(ALPHA_POWER, ("log_b", "vt", "alpha"), start, [-np.inf, vt - VT_WINDOW, 0.5],
                  [np.inf, vt + VT_WINDOW, 4.0], shape, supplies, currents, ratio, thermal, {})


def fit_weak_inversion(supplies, currents, ratio: float, vt: float, thermal: float) -> Fit:
    """Below the extracted threshold only. VT is held at the extracted value, because b2 and VT
    enter eq. 21 only as one product."""
    supplies, currents = _checked(supplies, currents)
    chosen = supplies < vt
    if chosen.sum() < 2:
        raise CurrentFitError(f"{EQUATIONS[WEAK_INVERSION]} needs two points below {vt:.3f} V, "
                              f"found {int(chosen.sum())}")
    supplies, currents = supplies[chosen], currents[chosen]
    top = np.argmax(supplies)
    start = [math.log(currents[top] / ratio) - (supplies[top] - vt) / (1.5 * thermal), 1.5]

    def shape(vdd, log_b, n):
        return weak_inversion(vdd, math.exp(log_b), vt, n, thermal)

    return _solve(WEAK_INVERSION, ("log_b", "n"), start, [-np.inf, 0.5], [np.inf, 5.0], shape, supplies, currents,
                  ratio, thermal, {"vt": vt})


def fit_ekv(supplies, currents, ratio: float, vt: float, thermal: float) -> Fit:
    """Every supply, VT within 50 mV of the extracted threshold."""
    supplies, currents = _checked(supplies, currents)
    if supplies.size < 4:
        raise CurrentFitError(f"{EQUATIONS[EKV]} needs four supplies, found {supplies.size}")
    top = np.argmax(supplies)
    start = [math.log(currents[top] / ratio / ((supplies[top] - vt) / (1.5 * 1.5 * thermal)) ** 1.5), vt, 1.5, 1.5]

    def shape(vdd, log_b, threshold, alpha, n):
        return ekv(vdd, math.exp(log_b), threshold, alpha, n, thermal)

    return _solve(EKV, ("log_b", "vt", "alpha", "n"), start, [-np.inf, vt - VT_WINDOW, 0.5, 0.5],
                  [np.inf, vt + VT_WINDOW, 4.0, 5.0], shape, supplies, currents, ratio, thermal, {})


# Errors against ngspice

def relative_errors(predicted, measured) -> np.ndarray:
    return np.asarray(predicted, dtype=float) / np.asarray(measured, dtype=float) - 1


def misses(errors) -> np.ndarray:
    """A prediction that is not finite misses, as does one more than 5% off."""
    errors = np.asarray(errors, dtype=float)
    return ~np.isfinite(errors) | (np.abs(np.nan_to_num(errors, nan=np.inf)) > MISS_FRACTION)


# Records of the on-current runs

def check_record(record: dict) -> None:
    if not isinstance(record, dict):
        raise CurrentFitError(f"on-current record {record!r} is not a table of fields")
    missing = [key for key in RECORD_FIELDS if key not in record]
    if missing:
        raise CurrentFitError(f"on-current record of {record.get('model', '?')} lacks {', '.join(missing)}")
    try:
        supply = np.asarray(record["vdd"], dtype=float)
        current = np.asarray(record["current"], dtype=float)
    except (TypeError, ValueError):
        raise CurrentFitError(f"on-current record of {record['model']} w={record['w']} holds a value that is "
                              f"not a number") from None
    label = f"{record['model']} w={record['w']} l={record['l']}"
    if supply.ndim != 1 or supply.shape != current.shape or supply.size < 2:
        raise CurrentFitError(f"{label}: {supply.size} supplies against {current.size} currents")
    if not (np.all(np.isfinite(supply)) and np.all(np.isfinite(current))):
        raise CurrentFitError(f"{label}: a supply or current is not finite")
    if np.any(np.diff(supply) <= 0):
        raise CurrentFitError(f"{label}: supplies are not ascending")


def current_at(record: dict, supply: float) -> float:
    """The sweep point at the supply itself, never an interpolation."""
    check_record(record)
    sweep = np.asarray(record["vdd"], dtype=float)
    nearest = int(np.argmin(np.abs(sweep - supply)))
    if abs(sweep[nearest] - supply) > SUPPLY_MATCH:
        raise CurrentFitError(f"{record['model']} w={record['w']} l={record['l']}: no on current at {supply} V "
                              f"(sweep {sweep[0]:g} to {sweep[-1]:g} V)")
    value = float(record["current"][nearest])
    if value <= 0:
        raise CurrentFitError(f"{record['model']} w={record['w']}: on current {value:.4g} A at {supply} V "
                              f"is not positive")
    return value


@dataclass
class DeviceFits:
    model: str
    w: float
    l: float
    ng: int
    temp: float
    vt: float
    supplies: np.ndarray
    currents: np.ndarray
    fits: dict[str, Fit] = field(default_factory=dict)

    @property
    def ratio(self) -> float:
        return self.w / self.l

    def errors(self, name: str, supplies=None, currents=None) -> np.ndarray:
        supplies = self.supplies if supplies is None else supplies
        currents = self.currents if currents is None else currents
        return relative_errors(self.fits[name].predict(supplies, self.ratio), currents)


def weak_points(record: dict, supplies: np.ndarray, vt: float) -> tuple[np.ndarray, np.ndarray]:
    """Points of the fine sweep from the lowest supply up to the threshold, less the supplies
    themselves. Below the threshold there are only as many supplies as eq. 21 has parameters, so
    it is fitted here and tested at the supplies."""
    sweep = np.asarray(record["vdd"], dtype=float)
    current = np.asarray(record["current"], dtype=float)
    chosen = (sweep >= supplies.min() - SUPPLY_MATCH) & (sweep < vt)
    for supply in supplies:
        chosen &= np.abs(sweep - supply) > SUPPLY_MATCH
    return sweep[chosen], current[chosen]


def fit_device(record: dict, vt: float, supplies: list[float]) -> DeviceFits:
    supplies = np.array(sorted(supplies, reverse=True), dtype=float)
    currents = np.array([current_at(record, supply) for supply in supplies])
    if isinstance(vt, bool) or not isinstance(vt, (int, float)) or not math.isfinite(vt) or vt <= 0:
        raise CurrentFitError(f"threshold {vt!r} of {record['model']} w={record['w']} is not a positive number")
    device = DeviceFits(record["model"], record["w"], record["l"], record["ng"], record["temp"], vt, supplies,
                        currents)
    thermal = thermal_voltage(record["temp"])
    device.fits[ALPHA_POWER] = fit_alpha_power(supplies, currents, device.ratio, vt, thermal)
    device.fits[WEAK_INVERSION] = fit_weak_inversion(*weak_points(record, supplies, vt), device.ratio, vt, thermal)
    device.fits[EKV] = fit_ekv(supplies, currents, device.ratio, vt, thermal)
    return device
