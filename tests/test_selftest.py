import numpy as np
import pytest

from beatank import DataError, MeasureError, measure, selftest

F0 = 412.5e6
Q = 15.0
R = 800.0
GM = 0.04


def tank_impulse(stop=400e-9, delay=20e-9, step=5e-12):
    """Input pulse and the tank voltage it drives, on an uneven time grid."""
    grid = np.arange(0, stop, step)
    pin = 0.02 * np.exp(-0.5 * ((grid - delay) / 0.3e-9) ** 2)
    frequency = np.fft.rfftfreq(len(grid), step)
    omega = 2 * np.pi * frequency
    inductance = R / (2 * np.pi * F0 * Q)
    capacitance = 1 / ((2 * np.pi * F0) ** 2 * inductance)
    with np.errstate(divide="ignore", invalid="ignore"):
        admittance = 1 / R + 1j * omega * capacitance + 1 / (1j * omega * inductance)
    admittance[0] = np.inf
    out = np.fft.irfft(np.fft.rfft(pin) * GM / admittance, len(grid))

    # keep an uneven subset, as a simulator's time steps are
    rng = np.random.default_rng(7)
    keep = np.sort(rng.choice(len(grid), len(grid) // 3, replace=False))
    keep[0] = 0
    return grid[keep], out[keep], pin[keep]


def test_impulse_peak_finds_tank_centre():
    time, out, pin = tank_impulse()
    centre, height = measure.impulse_peak(time, out, pin, 0, 380e-9, (150e6, 800e6))
    assert centre == pytest.approx(F0, rel=5e-4)
    assert height == pytest.approx(20 * np.log10(GM * R), abs=0.1)


def test_impulse_peak_with_records_swapped_misses():
    time, out, pin = tank_impulse()
    with pytest.raises(MeasureError):
        measure.impulse_peak(time, pin, out, 0, 380e-9, (300e6, 500e6))


def test_count_error_both_ways():
    frequency = 410e6
    window = 1.6e-6
    for count, expected in ((164, 0.0), (166, 200 / 164), (162, 200 / 164)):
        counted = 4 * count / window
        error = abs(counted - frequency) / frequency * 100
        assert error == pytest.approx(expected, abs=1e-9)


def test_selftest_figures(tmp_path):
    time, out, pin = tank_impulse()
    path = tmp_path / "selftest_rx.txt"
    with open(path, "w") as handle:
        handle.write(" time           out            pin\n")
        for row in zip(time, out, pin):
            handle.write(" " + "  ".join(f"{value:.12e}" for value in row) + "\n")
    count = 168
    expected = (4 * count / 1.6e-6 - F0) / F0 * 100
    figures = selftest.figures(path, count, 1.6e-6, 380e-9)
    assert figures["fc_mhz"] == pytest.approx(F0 / 1e6, rel=5e-4)
    assert figures["count_err_pct"] == pytest.approx(expected, abs=0.05)

    with pytest.raises(MeasureError):
        selftest.figures(path, 10.5, 1.6e-6, 380e-9)


def test_selftest_truncated_file_fails(tmp_path):
    time, out, pin = tank_impulse()
    path = tmp_path / "selftest_rx.txt"
    with open(path, "w") as handle:
        handle.write(" time           out            pin\n")
        for row in zip(time[:50], out[:50], pin[:50]):
            handle.write(" " + "  ".join(f"{value:.12e}" for value in row) + "\n")
        handle.write(" 4.000000000000e-08  1.2")
    with pytest.raises(DataError):
        selftest.figures(path, 100, 1.6e-6, 380e-9)


def sine_record(frequency, start, stop, step=37e-12, phase=0.3):
    time = np.arange(start, stop, step)
    time = time + 0.4 * step * np.sin(np.arange(len(time)))
    return time, 0.4 * np.sin(2 * np.pi * frequency * (time - start) + phase)


def test_oscillation_frequency_of_a_sine():
    time, values = sine_record(183.3e6, 0, 1.2e-6)
    found = measure.oscillation_frequency(time, values, 0.2e-6, 1.1e-6)
    assert found == pytest.approx(183.3e6, rel=1e-5)


def test_oscillation_frequency_needs_enough_periods():
    time, values = sine_record(10e6, 0, 1.2e-6)
    with pytest.raises(MeasureError):
        measure.oscillation_frequency(time, values, 0.2e-6, 1.1e-6)


def test_selftest_offset_keeps_its_sign(tmp_path):
    time, out, pin = tank_impulse()
    for shift in (0.01, -0.01):
        osc_time, osc = sine_record(F0 * (1 + shift), 400e-9, 1.4e-6)
        path = tmp_path / f"selftest_{shift}.txt"
        with open(path, "w") as handle:
            handle.write(" time           out            pin\n")
            for row in zip(np.concatenate((time, osc_time)), np.concatenate((out, osc)),
                           np.concatenate((pin, np.zeros_like(osc)))):
                handle.write(" " + "  ".join(f"{value:.12e}" for value in row) + "\n")
        figures = selftest.figures(path, 168, 1.6e-6, 380e-9, osc_span=(0.9e-6, 0.1e-6))
        assert figures["f_osc_mhz"] == pytest.approx(F0 * (1 + shift) / 1e6, rel=1e-5)
        assert figures["osc_offset_pct"] == pytest.approx(100 * shift, abs=0.06)
