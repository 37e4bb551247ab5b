"""Production trim of the enable code for a target coil power."""

import math
import numbers
from dataclasses import dataclass, field
from typing import Callable, List, Optional, Tuple

FULL_CODE = 31

# Default source-resistance model, which callers with extracted values
# replace by passing their own correction to trim(). The coil load is 20 ohm.
# An enabled cell drives through one NMOS and one PMOS switch (0.55 + 0.85
# ohm) and a disabled cell holds both sides low through two NMOS switches
# (2 x 0.55 ohm). The source resistance is the mean of the two paths weighted
# by their share of the 31 cells, so it falls a little as the code falls.
LOAD_OHM = 20.0
NMOS_OHM = 0.55
PMOS_OHM = 0.85


class TrimError(ValueError):
    pass


@dataclass
class TrimResult:
    code: int
    power_dbm: float
    measurements: List[Tuple[int, float]] = field(default_factory=list)


def source_ohm(code, nmos_ohm=NMOS_OHM, pmos_ohm=PMOS_OHM):
    return (code * (nmos_ohm + pmos_ohm)
            + 2 * (FULL_CODE - code) * nmos_ohm) / FULL_CODE


def source_correction_db(code):
    """Power gain over the square law at `code` from the lower source resistance."""
    return 20 * math.log10((LOAD_OHM + source_ohm(FULL_CODE))
                           / (LOAD_OHM + source_ohm(code)))


def predicted_dbm(code, full_code_dbm, correction=None):
    if correction is None:
        correction = source_correction_db
    extra = correction(code)
    if not _is_finite_number(extra):
        raise TrimError(f"correction at code {code} is not a finite number: {extra!r}")
    return full_code_dbm + 20 * math.log10(code / FULL_CODE) + extra


def predict_code(full_code_dbm, target_dbm=16.0, correction=None):
    errors = [(abs(predicted_dbm(code, full_code_dbm, correction) - target_dbm), code)
              for code in range(1, FULL_CODE + 1)]
    return min(errors)[1]


def _is_finite_number(value):
    return (isinstance(value, numbers.Real) and not isinstance(value, bool)
            and math.isfinite(value))


def trim(measure: Callable[[int], float], target_dbm=16.0,
         correction: Optional[Callable[[int], float]] = None) -> TrimResult:
    measured = {}
    measurements = []

    def run(code):
        if code not in measured:
            power = measure(code)
            if not _is_finite_number(power):
                raise TrimError(f"measurement at code {code} is not a finite "
                                f"number: {power!r}")
            measured[code] = float(power)
            measurements.append((code, float(power)))
        return measured[code]

    # Full code and prediction
    full_code_dbm = run(FULL_CODE)
    if full_code_dbm < target_dbm:
        raise TrimError(f"full-code power {full_code_dbm:.3f} dBm is below the "
                        f"{target_dbm:.3f} dBm target, no code can reach it")
    code = predict_code(full_code_dbm, target_dbm, correction)

    # Confirm, and try the neighbour towards the target when the miss is
    # more than half a predicted step
    error = run(code) - target_dbm
    neighbour = code - 1 if error > 0 else code + 1
    if error != 0 and 1 <= neighbour <= FULL_CODE:
        step = abs(predicted_dbm(neighbour, full_code_dbm, correction)
                   - predicted_dbm(code, full_code_dbm, correction))
        if abs(error) > step / 2:
            run(neighbour)

    # Nearest measured power, lower code on a tie
    best = min(measured, key=lambda c: (abs(measured[c] - target_dbm), c))
    return TrimResult(best, measured[best], measurements)
