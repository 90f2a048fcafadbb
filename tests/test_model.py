import shutil
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from countclock.model import (
    BlockPoint,
    FitError,
    Step,
    fit_driver,
    fit_ring,
    model_frequencies,
    parse_counts,
    parse_points,
    ring_frequency,
    span_bottom,
    span_steps,
    vmid_load,
    worst_relative_error,
)
from countclock.post import PostError

ROOT = Path(__file__).parent.parent
KNOWN = {"ispec": 6.2e-6, "vt": 0.385, "slope": 1.21, "theta": 0.035}


def test_ring_fit_recovers_known_parameters():
    d = np.linspace(0.40, 0.82, 10)
    f = ring_frequency(d, temp_c=85.0, **KNOWN)
    params, worst = fit_ring(d, f, 85.0)
    assert worst < 1e-4
    for key, value in KNOWN.items():
        assert params[key] == pytest.approx(value, rel=1e-3, abs=1e-4)


def test_ring_fit_reports_its_worst_residual():
    d = np.linspace(0.40, 0.82, 10)
    f = ring_frequency(d, temp_c=27.0, **KNOWN)
    f[4] *= 1.02
    _, worst = fit_ring(d, f, 27.0)
    assert 0.5 < worst < 2.0


def test_driver_fit_recovers_a_line():
    control = np.array([0.55, 0.60, 0.62, 0.65, 0.70, 0.73, 0.75, 0.80])
    gain, offset, residual = fit_driver(control, 0.944 * control + 0.0538)
    assert gain == pytest.approx(0.944, abs=1e-9)
    assert offset == pytest.approx(0.0538, abs=1e-9)
    assert residual < 1e-9


@pytest.mark.parametrize(
    "d, f",
    [
        ([0.5, 0.6, 0.7, 0.8], [1e8, 2e8, 3e8, 4e8]),
        ([0.5, 0.6, 0.7, 0.75, 0.8], [1e8, 2e8, np.nan, 3e8, 4e8]),
        ([0.5, 0.6, 0.7, 0.75, 0.8], [1e8, 2e8, 0.0, 3e8, 4e8]),
        ([0.5, 0.6, 0.7, 0.75, 0.8], [1e8, 2e8, 3e8, 4e8]),
    ],
)
def test_ring_fit_refuses_missing_or_garbled_points(d, f):
    with pytest.raises(FitError):
        fit_ring(d, f, 27.0)


def test_driver_fit_weights_pull_the_line_through_the_test_settings():
    control = np.array([0.55, 0.60, 0.62, 0.65, 0.70, 0.73, 0.80])
    d = control + 0.02 * (control - 0.675) ** 2
    weights = [1e4 if value in (0.62, 0.73) else 1.0 for value in control]
    gain, offset, _ = fit_driver(control, d, weights)
    for setting in (2, 5):
        assert gain * control[setting] + offset == pytest.approx(d[setting], abs=1e-7)


def test_fits_refuse_bad_weights():
    control = np.array([0.6, 0.7, 0.8])
    with pytest.raises(FitError):
        fit_driver(control, control, [1.0, -1.0, 1.0])
    with pytest.raises(FitError):
        fit_driver(control, control, [1.0, 1.0])


def test_driver_fit_refuses_a_missing_point():
    with pytest.raises(FitError):
        fit_driver([0.6, 0.7, 0.8], [0.62, np.nan, 0.81])


def test_vmid_load_recovers_the_divider_behind_a_known_source():
    pins = 0.54 * 73.5e3 / (73.5e3 + np.array([1000.0, 1000.0]))
    assert vmid_load(0.54, pins, 1000.0) == pytest.approx(73.5e3, rel=1e-9)


@pytest.mark.parametrize("pins, resistance", [([], 1000.0), ([0.54], 1000.0), ([0.55], 1000.0), ([np.nan], 1000.0), ([0.53], 0.0)])
def test_vmid_load_refuses_a_pin_that_no_load_explains(pins, resistance):
    with pytest.raises(FitError):
        vmid_load(0.54, pins, resistance)


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_worst_error_in_both_orders(order):
    values = np.array([1.00, 2.06, 2.97])
    references = np.array([1.01, 2.00, 3.00])
    assert worst_relative_error(values[order], references[order]) == pytest.approx(3.0)


def test_worst_error_counts_a_low_model_as_much_as_a_high_one():
    assert worst_relative_error([0.95, 1.04], [1.0, 1.0]) == pytest.approx(5.0)
    assert worst_relative_error([1.04, 0.95], [1.0, 1.0]) == pytest.approx(5.0)


@pytest.mark.parametrize("values, references", [([], []), ([1.0], [0.0]), ([1.0, 2.0], [1.0])])
def test_worst_error_refuses_empty_or_bad_input(values, references):
    with pytest.raises(FitError):
        worst_relative_error(values, references)


def _steps(frequencies, running=None):
    running = running or [True] * len(frequencies)
    return [Step(0.8 - 0.05 * index, f, ok) for index, (f, ok) in enumerate(zip(frequencies, running))]


def test_span_bottom_is_the_first_step_under_half_a_gigahertz():
    assert span_bottom(_steps([2.3e9, 1.2e9, 0.7e9, 0.45e9, 0.2e9])).control == pytest.approx(0.65)


def test_span_bottom_skips_a_top_that_does_not_swing():
    steps = _steps([1.9e9, 1.4e9, 0.9e9, 0.3e9], [False, True, True, True])
    assert span_bottom(steps).control == pytest.approx(0.65)


def test_span_bottom_stops_above_a_step_that_fails():
    steps = _steps([1.5e9, 1.0e9, 0.6e9, 0.3e9], [True, True, True, False])
    assert span_bottom(steps).control == pytest.approx(0.70)


def test_span_bottom_needs_a_running_step():
    with pytest.raises(PostError):
        span_bottom(_steps([1.0e9, 0.4e9], [False, False]))


def _point(d, frequency, running=True):
    return BlockPoint(nominal=d, d=d, frequency=frequency, running=running, ring_current=0.0, supply_current=0.0)


def test_span_steps_read_the_blocks_at_the_held_rail_difference():
    points = [_point(0.60, 0.30e9), _point(0.65, 0.45e9), _point(0.70, 0.80e9, running=False)]
    steps = span_steps(points, {0.65: 0.675, 0.60: 0.625})
    assert [step.control for step in steps] == [0.65, 0.60]
    assert 0.45e9 < steps[0].frequency < 0.80e9 and not steps[0].running
    assert 0.30e9 < steps[1].frequency < 0.45e9 and steps[1].running


def test_parse_points_in_control_order():
    output = "point 0.620000 8.4e+08\npoint 0.800000 2.35e+09\ndone\n"
    assert parse_points(output, [0.8, 0.62]) == [2.35e9, 8.4e8]


@pytest.mark.parametrize(
    "output",
    [
        "point 0.620000 8.4e+08\ndone\n",
        "point 0.620000 8.4e+08\npoint 0.800000 2.35e+09\n",
        "point 0.620000 fast\npoint 0.800000 2.35e+09\ndone\n",
    ],
)
def test_parse_points_refuses_a_short_or_garbled_output(output):
    with pytest.raises(PostError):
        parse_points(output, [0.8, 0.62])


@pytest.mark.parametrize(
    "output",
    [
        "count 0.620000 105\ncount 0.730000 none\ndone\n",
        "count 0.620000 105\ncount 0.730000 x\ndone\n",
        "count 0.620000 105\ndone\n",
    ],
)
def test_parse_counts_refuses_a_missing_count(output):
    with pytest.raises(PostError):
        parse_counts(output, (0.62, 0.73))


def _parameters(**changes):
    parameters = {
        "DRIVER_GAIN": 0.95,
        "DRIVER_OFFSET": 0.03,
        "VMID_LOAD": 73.5e3,
        "RING_ISPEC": KNOWN["ispec"],
        "RING_VT": KNOWN["vt"],
        "RING_SLOPE": KNOWN["slope"],
        "RING_THETA": KNOWN["theta"],
        "TEMP_C": 85.0,
        "D_STOP": 0.45,
    }
    return {**parameters, **changes}


def test_model_runs_at_the_fitted_law(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not on PATH")
    corner = SimpleNamespace(folder=tmp_path, root=ROOT, vmid=0.54)
    controls = [0.8, 0.6, 0.4]
    measured = model_frequencies(corner, _parameters(), controls)
    expected = ring_frequency(0.95 * np.array(controls[:2]) + 0.03, temp_c=85.0, **KNOWN)
    assert measured[:2] == pytest.approx(list(expected), rel=1e-5)
    assert measured[2] == 0.0


@pytest.mark.parametrize("source", [0.0, 1000.0])
def test_model_lowers_vmid_by_its_source_share(tmp_path, source):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not on PATH")
    corner = SimpleNamespace(folder=tmp_path, root=ROOT, vmid=0.54)
    controls = np.array([0.8, 0.62])
    measured = model_frequencies(corner, _parameters(VMID_SOURCE_RESISTANCE=source), list(controls))

    # a 7.3 uA drop across 1 kohm raises d by twice the drop, through the drivers' gain
    drop = 0.54 * source / (73.5e3 + source)
    expected = ring_frequency(0.95 * (controls + 2 * drop) + 0.03, temp_c=85.0, **KNOWN)
    assert measured == pytest.approx(list(expected), rel=1e-5)
