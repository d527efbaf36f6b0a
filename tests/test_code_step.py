import numpy as np
import pytest

from beatank import DataError, MeasureError
from beatank import code_step

STEP = 1e-10


def ramp_plate(time, start, fall, high=1.0):
    """A plate at high that falls linearly to 0 V over fall seconds from start."""
    return np.clip(high * (1 - (time - start) / fall), 0.0, high)


def test_plate_fall_of_a_linear_ramp():
    time = np.arange(0, 1e-6, STEP)
    plate = ramp_plate(time, 200e-9, 125e-9)

    # 10 to 90 % of a linear fall is 80 % of it
    assert code_step.plate_fall(time, plate, 100e-9, time[-1]) == pytest.approx(100e-9, rel=1e-3)


def test_plate_fall_under_tank_ripple():
    time = np.arange(0, 2e-6, STEP)
    period = 4e-9
    plate = ramp_plate(time, 500e-9, 125e-9) + 0.3 * np.sin(2 * np.pi * time / period)

    # without the period average the ripple crosses 90 % at once
    assert code_step.plate_fall(time, plate, 400e-9, time[-1], period) == pytest.approx(100e-9, rel=0.05)


def test_plate_that_does_not_move_is_an_error():
    time = np.arange(0, 1e-6, STEP)
    with pytest.raises(MeasureError):
        code_step.plate_fall(time, np.full_like(time, 0.9), 100e-9, time[-1])


def test_switched_on_bit():
    assert code_step.switched_on(0, 255) == 7
    assert code_step.switched_on(127, 128) == 7
    assert code_step.switched_on(191, 192) == 6
    assert code_step.switched_on(128, 127) == 6
    with pytest.raises(MeasureError):
        code_step.switched_on(255, 0)


def test_receive_kick_from_settled_level():
    time = np.arange(0, 2e-6, STEP)
    node = np.full_like(time, 1.8)
    ring = (time > 300e-9) & (time < 500e-9)
    node[ring] += 0.05 * np.sin(2 * np.pi * 200e6 * time[ring])

    assert code_step.receive_kick(time, node, 20e-9, 1.8e-6) == pytest.approx(0.05, rel=5e-3)


def swing(time, amplitude, frequency=250e6):
    return 1.8 + amplitude * np.sin(2 * np.pi * frequency * time)


def test_test_kick_counts_only_what_passes_both_steady_swings():
    time = np.arange(0, 2.4e-6, STEP)
    amplitude = np.where(time < 0.8e-6, 0.40, 0.45)
    bump = (time > 1.0e-6) & (time < 1.2e-6)
    amplitude = np.where(bump, 0.47, amplitude)

    kick = code_step.test_kick(time, swing(time, amplitude), 0.8e-6, time[-1])

    # 0.47 against the larger steady swing, 0.45, after the step
    assert kick == pytest.approx(0.02, abs=1e-3)


def test_test_kick_needs_a_steady_swing():
    time = np.arange(0, 2.4e-6, STEP)
    amplitude = 0.3 + 0.1 * time / time[-1] * 10
    with pytest.raises(MeasureError):
        code_step.test_kick(time, swing(time, amplitude), 0.8e-6, time[-1])


def test_gate_rise_to_the_supply():
    time = np.arange(0, 3e-6, STEP)
    gate = 1.8 * np.clip((time - 20e-9) / 1e-6, 0, 1)

    assert code_step.gate_rise(time, gate, 20e-9, 2.5e-6, 1.8) == pytest.approx(0.99e-6, rel=1e-3)
    with pytest.raises(MeasureError):
        code_step.gate_rise(time, gate, 20e-9, 0.8e-6, 1.8)


def write_probes(path, rows):
    path.write_text("edge after_s centre_hz\n" + "".join(f"{edge} {after:g} {centre:g}\n" for edge, after, centre in rows))
    return path


def test_centre_settling_interpolates_on_a_log_scale(tmp_path):
    final = 500e6
    rows = [(1, 0, 200e6), (1, 1e-6, 200e6), (0, 0, final)]
    rows += [(0, t, final * (1 - 0.04 * np.exp(-t / 2e-6))) for t in (2e-6, 4e-6, 6e-6, 8e-6, 10e-6)]
    result = code_step.centre_settling(write_probes(tmp_path / "probes.txt", rows))

    # 4 % decaying with 2 us meets 0.25 % at 2 us x ln 16
    assert result["settle_off_us"] == pytest.approx(2 * np.log(16), rel=1e-3)
    assert result["settle_on_us"] == pytest.approx(1.0)
    assert result["code_settle_us"] == result["settle_off_us"]


def test_centre_still_moving_at_the_last_probe_is_an_error(tmp_path):
    rows = [(1, 0, 200e6), (1, 1e-6, 200e6), (0, 0, 500e6), (0, 2e-6, 490e6), (0, 10e-6, 495e6)]
    with pytest.raises(MeasureError):
        code_step.centre_settling(write_probes(tmp_path / "probes.txt", rows))


def test_probe_file_with_a_missing_centre_is_an_error(tmp_path):
    path = tmp_path / "probes.txt"
    path.write_text("edge after_s centre_hz\n1 0 2e8\n1 1e-06 \n")
    with pytest.raises(DataError):
        code_step.centre_settling(path)
