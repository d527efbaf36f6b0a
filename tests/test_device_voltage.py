import math
from pathlib import Path

import numpy as np
import pytest

import make_cases as cases
from printed import parse_figures
from beatank import MeasureError, measure, p1db

CASES = Path(__file__).resolve().parent / "cases"
GROUPS = {name: line for name, line in cases.P1DB_GROUPS.items() if name != "on_switch"}


def step_peaks():
    amplitude = cases.emf_amplitude(np.array(cases.P1DB_POWERS, dtype=float))
    out = cases.P1DB_OUT_LIMIT * np.tanh(cases.P1DB_SLOPE * amplitude)
    return np.max([base + slope * out for base, slope in GROUPS.values()], axis=0)


def expected_safe_dbm(limit):
    peaks = step_peaks()
    index = int(np.nonzero(peaks >= limit)[0][0])
    low, high = cases.P1DB_POWERS[index - 1], cases.P1DB_POWERS[index]
    return low + (limit - peaks[index - 1]) / (peaks[index] - peaks[index - 1]) * (high - low)


def p1db_argv(extra=()):
    # stop 1 ns short of each step's end, where the case jumps to the next level
    steps = ",".join(f"{start:.4g}:{stop - 1e-9:.4g}" for start, stop in cases.p1db_windows())
    return [str(CASES / "p1db_tanh.dat"), "--freq", f"{cases.P1DB_FREQ:g}",
            "--powers", ",".join(f"{power:g}" for power in cases.P1DB_POWERS), "--steps", steps, *extra]


def test_peak_inside_window():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 1.0, 5.0, 2.0, 0.0]
    assert measure.peak_in(time, values, 0.5, 3.5) == pytest.approx(5.0)


def test_peak_at_interpolated_end():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 1.0, 5.0, 2.0, 0.0]
    # the window starts half way down from the 5 V sample
    assert measure.peak_in(time, values, 2.5, 3.5) == pytest.approx(3.5)


def test_peak_window_outside_data():
    with pytest.raises(MeasureError, match="outside the data"):
        measure.peak_in([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], 1.0, 3.0)


def test_crossing_interpolated():
    power, reached = measure.crossing_power([-20, -10, 0], [1.0, 1.5, 2.5], 2.0)
    assert reached
    assert power == pytest.approx(-5.0)


def test_crossing_on_a_step():
    power, reached = measure.crossing_power([-20, -10, 0], [1.0, 2.0, 3.0], 2.0)
    assert reached
    assert power == pytest.approx(-10.0)


def test_crossing_not_reached():
    assert measure.crossing_power([-20, -10, 0], [1.0, 1.5, 1.9], 2.0) == (0.0, False)


def test_crossing_below_first_step():
    with pytest.raises(MeasureError, match="must start lower"):
        measure.crossing_power([-20, -10], [2.1, 2.5], 2.0)


@pytest.mark.parametrize("powers, levels", [([-20, -10], [1.0]), ([-10, -20], [1.0, 2.0])])
def test_crossing_bad_steps(powers, levels):
    with pytest.raises(MeasureError):
        measure.crossing_power(powers, levels, 2.0)


def test_safe_input(capsys):
    assert p1db.main(p1db_argv()) == 0
    figures = parse_figures(capsys.readouterr().out)

    assert figures["safe_dbm"] == pytest.approx(expected_safe_dbm(1.98), abs=0.05)
    assert -16 < figures["safe_dbm"] < -15
    assert figures["safe_above_steps"] == 0
    for power, peak in zip(cases.P1DB_POWERS, step_peaks()):
        assert figures[f"vdev_{p1db.power_label(power)}_v"] == pytest.approx(peak, abs=2e-3)

    # on_switch passes 1.98 V at the second step but is reported alone
    base, slope = cases.P1DB_GROUPS["on_switch"]
    top = cases.P1DB_OUT_LIMIT * math.tanh(cases.P1DB_SLOPE * cases.emf_amplitude(cases.P1DB_POWERS[-1]))
    assert figures["on_switch_max_v"] == pytest.approx(base + slope * top, abs=1e-3)


def test_safe_input_other_limit(capsys):
    assert p1db.main(p1db_argv(["--limit", "1.8"])) == 0
    figures = parse_figures(capsys.readouterr().out)
    assert figures["safe_dbm"] == pytest.approx(expected_safe_dbm(1.8), abs=0.05)


def test_safe_input_above_steps(capsys):
    assert p1db.main(p1db_argv(["--limit", "3"])) == 0
    figures = parse_figures(capsys.readouterr().out)
    assert figures["safe_above_steps"] == 1
    assert figures["safe_dbm"] == cases.P1DB_POWERS[-1]


def test_safe_only_needs_the_crossing(capsys):
    assert p1db.main(p1db_argv(["--safe-only"])) == 0
    figures = parse_figures(capsys.readouterr().out)
    assert "p1db_dbm" not in figures
    assert figures["safe_dbm"] == pytest.approx(expected_safe_dbm(1.98), abs=0.05)

    assert p1db.main(p1db_argv(["--safe-only", "--limit", "3"])) == 1
    assert "must reach higher powers" in capsys.readouterr().err


def test_power_label():
    assert p1db.power_label(-40) == "m40dbm"
    assert p1db.power_label(-1.5) == "m1p5dbm"
    assert p1db.power_label(0) == "p0dbm"
