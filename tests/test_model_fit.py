import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench" / "model"))
sys.path.insert(0, str(ROOT / "bench"))

import model_bench  # noqa: E402
from measure import MeasureError  # noqa: E402


def law(t0, tau, v1, levels):
    return [t0 + tau * math.log(v1 / level) for level in levels]


# delay fit

def test_fit_recovers_a_known_law():
    levels = [2.0, 10.0, 20.0, 50.0]
    t0, tau = model_bench.fit_delay(levels, law(130.0, 28.0, 50.0, levels), 50.0)
    assert t0 == pytest.approx(130.0, abs=1e-9)
    assert tau == pytest.approx(28.0, abs=1e-9)


def test_fit_sees_a_doubled_slope():
    levels = [2.0, 10.0, 20.0, 50.0]
    _, tau = model_bench.fit_delay(levels, law(130.0, 56.0, 50.0, levels), 50.0)
    assert tau == pytest.approx(56.0, abs=1e-9)


def test_fit_takes_the_overdrives_in_any_order():
    levels = [50.0, 2.0, 20.0, 10.0]
    t0, tau = model_bench.fit_delay(levels, law(100.0, 40.0, 50.0, levels), 50.0)
    assert (t0, tau) == (pytest.approx(100.0), pytest.approx(40.0))


def test_fit_refuses_a_delay_that_grows_with_overdrive():
    levels = [2.0, 10.0, 20.0, 50.0]
    with pytest.raises(MeasureError):
        model_bench.fit_delay(levels, law(130.0, -28.0, 50.0, levels), 50.0)


def test_fit_refuses_missing_or_garbled_points():
    with pytest.raises(MeasureError):
        model_bench.fit_delay([2.0, 10.0], [200.0], 50.0)
    with pytest.raises(MeasureError):
        model_bench.fit_delay([5.0, 5.0], [200.0, 190.0], 50.0)
    with pytest.raises(MeasureError):
        model_bench.fit_delay([0.0, 10.0], [200.0, 190.0], 50.0)


def test_law_is_flat_above_v1():
    assert model_bench.law_delay_ps(130.0, 28.0, 50.0, 80.0) == 130.0
    assert model_bench.law_delay_ps(130.0, 28.0, 50.0, 5.0) == pytest.approx(130.0 + 28.0 * math.log(10.0))


def test_error_is_a_magnitude_in_both_orders():
    assert model_bench.error_pct(220.0, 200.0) == pytest.approx(10.0)
    assert model_bench.error_pct(180.0, 200.0) == pytest.approx(10.0)
    assert model_bench.error_pct(200.0, 180.0) == pytest.approx(100 * 20 / 180)
    with pytest.raises(MeasureError):
        model_bench.error_pct(200.0, 0.0)


# DAC parameters

def trips_of(offset, weights, half):
    """DC trip points of weights.sp's codes from known parameters."""
    def trip(code, search):
        value = offset + (-half if search else half)
        for bit, weight in enumerate(weights):
            value += weight if code >> bit & 1 else -weight
        return value
    return [trip(code, False) for code in model_bench.WEIGHT_CODES] + [trip(31, True)]


def test_dac_parameters_recover_known_weights():
    weights = [0.5, 1.1, 1.9, 4.2, 7.8, 16.5]
    dc = trips_of(0.7, weights, 0.27)
    found, half, offset = model_bench.dac_parameters(dc, dc[0] + 0.2)
    assert found == pytest.approx(weights)
    assert half == pytest.approx(0.27)
    # the transient trip point of code 31 lies 0.2 mV above the DC one
    assert offset == pytest.approx(0.9)


def test_dac_parameters_keep_the_offset_sign():
    weights = [0.5, 1.0, 2.0, 4.0, 8.0, 16.0]
    _, _, positive = model_bench.dac_parameters(trips_of(3.0, weights, 0.25), trips_of(3.0, weights, 0.25)[0])
    _, _, negative = model_bench.dac_parameters(trips_of(-3.0, weights, 0.25), trips_of(-3.0, weights, 0.25)[0])
    assert positive == pytest.approx(3.0)
    assert negative == pytest.approx(-3.0)


def test_dac_parameters_refuse_a_reversed_bit():
    dc = trips_of(0.0, [0.5, 1.0, 2.0, 4.0, 8.0, 16.0], 0.25)
    dc[1], dc[0] = dc[0], dc[1]
    with pytest.raises(MeasureError):
        model_bench.dac_parameters(dc, 0.0)


def test_dac_parameters_refuse_a_short_list():
    with pytest.raises(MeasureError):
        model_bench.dac_parameters([0.0] * 5, 0.0)


# tool output

def test_figures_of_reads_name_value_lines_only():
    text = "Circuit: x\ntrip31_mv = -0.25\nnoise_mv_rms = 4.9e-01\nbalance = nan\ntrip  =  garbled\n"
    found = model_bench.figures_of(text)
    assert found["trip31_mv"] == -0.25
    assert found["noise_mv_rms"] == pytest.approx(0.49)
    assert "trip" not in found
    with pytest.raises(MeasureError):
        model_bench.need(found, ["balance"], "deck")
    with pytest.raises(MeasureError):
        model_bench.need(found, ["dc_trip_1"], "deck")


def test_parameter_text_names_its_origin():
    text = model_bench.parameter_text("typ", {"t0_ps": 134.2, "tau_ps": 27.4}, "made by the bench")
    lines = text.splitlines()
    assert lines[0].startswith("#") and "typ" in lines[0]
    assert lines[1] == "# made by the bench"
    assert "corner typ" in lines
    assert "tau_ps 27.4" in lines
