import math

import pytest

from wptdrive.trim import (TrimError, predict_code, predicted_dbm,
                           source_correction_db, trim)


def square_law(full_code_dbm, extra=lambda code: 0.0):
    def measure(code):
        return full_code_dbm + 20 * math.log10(code / 31) + extra(code)
    return measure


def table(powers):
    """Plant that knows only the listed codes, so an unplanned run fails."""
    def measure(code):
        if code not in powers:
            raise AssertionError(f"unexpected measurement at code {code}")
        return powers[code]
    return measure


def no_correction(code):
    return 0.0


# Prediction

def test_default_correction_values():
    # Rs(8) = (8 * 1.4 + 23 * 1.1) / 31 = 1.1774 ohm against 1.4 ohm at full code
    assert source_correction_db(31) == 0.0
    assert source_correction_db(8) == pytest.approx(20 * math.log10(21.4 / 21.177419), abs=1e-5)
    assert source_correction_db(8) == pytest.approx(0.0908, abs=1e-3)
    assert predicted_dbm(8, 20.0) == pytest.approx(20 - 11.7654 + 0.0908, abs=1e-3)


def test_prediction_follows_square_law():
    # 20 * log10(20 / 31) = -3.807 dB, 10 * log10 would pick code 12 or 13
    assert predict_code(20.0, 16.0, no_correction) == 20
    # +0.043 dB of default correction at code 20 moves the pick to 19
    assert predict_code(20.0, 16.0) == 19


def test_exact_square_law_plant():
    result = trim(square_law(20.0))
    assert result.code == 20
    assert result.power_dbm == pytest.approx(16.193, abs=1e-3)
    # predicted 19 misses by 0.25 dB, more than half the 0.45 dB step
    assert [code for code, _ in result.measurements] == [31, 19, 20]


def test_plant_matching_the_model_needs_one_confirming_run():
    result = trim(square_law(20.0, source_correction_db))
    assert result.code == 19
    assert [code for code, _ in result.measurements] == [31, 19]


def test_large_correction_sets_the_code():
    # 1 dB above the square law below full code: 17 gives 15.78 dBm and 18
    # gives 16.28 dBm. A dropped or sign-swapped correction predicts 22 and
    # ends on 21 or 22, a 10 * log10 law ends near 12.
    def lift(code):
        return 0.0 if code == 31 else 1.0
    result = trim(square_law(20.0, lift), correction=lift)
    assert result.code == 17
    assert result.measurements == [(31, 20.0), (17, pytest.approx(15.782, abs=1e-3))]


def test_full_code_near_target_reuses_first_run():
    result = trim(square_law(16.1), correction=no_correction)
    assert result.code == 31
    assert result.measurements == [(31, 16.1)]


# Confirming runs, predicted code 20 with 16.193 dBm

@pytest.mark.parametrize("powers, code, runs", [
    # above target, neighbour below nearer
    ({20: 16.40, 19: 15.95}, 19, [31, 20, 19]),
    # above target, first code stays nearer
    ({20: 16.30, 19: 15.60}, 20, [31, 20, 19]),
    # below target, neighbour above nearer
    ({20: 15.70, 21: 16.10}, 21, [31, 20, 21]),
    # below target, first code stays nearer
    ({20: 15.75, 21: 16.30}, 20, [31, 20, 21]),
    # within half a step, no neighbour run
    ({20: 15.85}, 20, [31, 20]),
    ({20: 16.20}, 20, [31, 20]),
    # ties go to the lower code from either side
    ({20: 15.75, 21: 16.25}, 20, [31, 20, 21]),
    ({20: 16.25, 19: 15.75}, 19, [31, 20, 19]),
])
def test_neighbour_runs(powers, code, runs):
    result = trim(table({31: 20.0, **powers}), correction=no_correction)
    assert result.code == code
    assert result.power_dbm == powers[code]
    assert [run for run, _ in result.measurements] == runs


# Bad input

@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf, None, "16.2", True])
def test_bad_measurement_fails(bad):
    with pytest.raises(TrimError, match="code 20"):
        trim(table({31: 20.0, 20: bad}), correction=no_correction)
    with pytest.raises(TrimError, match="code 31"):
        trim(table({31: bad}))


def test_full_code_below_target_fails():
    with pytest.raises(TrimError, match="below"):
        trim(square_law(15.9))


def test_bad_correction_fails():
    with pytest.raises(TrimError, match="correction"):
        trim(square_law(20.0), correction=lambda code: math.nan)
