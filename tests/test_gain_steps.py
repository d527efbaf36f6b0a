import math

import numpy as np
import pytest

import make_cases as cases
from beatank import MeasureError, gain_steps, step_settle, wrdata

FRACTIONS = (1.0, 0.49, 0.245, 0.126)


def step_files(tmp_path, fractions):
    # the rlc tank case at each step, its output scaled by the current fraction
    table = wrdata.read(cases.HERE / "pin_network.dat", ("out", "pin", "term", "emf"), scale="frequency")
    paths = []
    for step, fraction in enumerate(fractions):
        path = tmp_path / f"gain_steps_g{step}.txt"
        cases.write(path, "frequency", table.scale, {
            "out": fraction * table.complex("out"), "pin": table.complex("pin"),
            "term": table.complex("term"), "emf": table.complex("emf"),
        })
        paths.append(path)
    return paths


def test_steps_against_six_db(tmp_path):
    figures = gain_steps.figures(step_files(tmp_path, FRACTIONS))
    gaps = [abs(-20 * math.log10(fraction) - 20 * math.log10(2) * step) for step, fraction in enumerate(FRACTIONS)]
    assert figures["step_gap_db"] == pytest.approx(max(gaps), abs=1e-3)
    assert figures["fc_shift_pct"] == pytest.approx(0, abs=1e-4)
    assert figures["gain_g0_db"] - figures["gain_g3_db"] == pytest.approx(-20 * math.log10(0.126), abs=1e-3)


def test_a_step_above_full_gain_fails(tmp_path):
    with pytest.raises(MeasureError):
        gain_steps.figures(step_files(tmp_path, (1.0, 0.5, 1.2, 0.125)))


def tone_record(path, tau, stop=2.3e-6, frequency=240e6, step=50e-12):
    # a tone whose amplitude moves by 18 dB at each edge with time constant tau
    time = np.arange(0, stop + step / 2, step)
    low = 10 ** (-18 / 20)
    level = np.ones_like(time)
    down = (time >= 0.3e-6) & (time < 1.3e-6)
    level[down] = low + (1 - low) * np.exp(-(time[down] - 0.3e-6) / tau)
    up = time >= 1.3e-6
    level[up] = 1 + (low - 1) * np.exp(-(time[up] - 1.3e-6) / tau)
    cases.write(path, "time", time, {"out": level * np.sin(2 * np.pi * frequency * time)})
    return frequency


@pytest.mark.parametrize("tau", [10e-9, 40e-9])
def test_settling_follows_the_time_constant(tmp_path, tau):
    path = tmp_path / "step_settle.txt"
    frequency = tone_record(path, tau)
    figures = step_settle.figures(path, frequency, [0.3e-6, 1.3e-6], 2.3e-6, 20e-9, 5e-9, 200e-9)

    # the falling edge leaves the band once the excess has decayed to 0.5 dB, within a window
    low = 10 ** (-18 / 20)
    expected = tau * math.log((1 - low) / (low * (10 ** (0.5 / 20) - 1)))
    assert expected < figures["settle1_us"] * 1e-6 < expected + 30e-9
    assert figures["change1_db"] == pytest.approx(-18, abs=0.05)
    assert figures["step_settle_us"] == max(figures["settle1_us"], figures["settle2_us"])


def test_a_tone_still_moving_fails(tmp_path):
    path = tmp_path / "step_settle.txt"
    frequency = tone_record(path, 400e-9)
    with pytest.raises(MeasureError):
        step_settle.figures(path, frequency, [0.3e-6, 1.3e-6], 2.3e-6, 20e-9, 5e-9, 200e-9)
