import math
from pathlib import Path

import pytest
from scipy.integrate import quad
from scipy.optimize import brentq

import make_cases as cases
from printed import parse_figures
from beatank import MeasureError, measure, p1db, rx_tran, tones, wrdata

CASES = Path(__file__).resolve().parent / "cases"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_two_tones_either_order(order):
    table = wrdata.read(CASES / "two_tone.dat", ["out"], scale="time")
    chosen = [cases.TONES[index] for index in order]

    results = measure.tones(table.scale, table.real("out"), [tone[0] for tone in chosen], *cases.TONE_WINDOW)
    for (amplitude, phase), (_, expected, expected_phase) in zip(results, chosen):
        assert amplitude == pytest.approx(expected, rel=1e-3)
        assert phase == pytest.approx(expected_phase, abs=1e-3)


def test_two_tones_from_ngspice(capsys):
    argv = [str(CASES / "rlc_ngspice_tran.dat"), "--vector", "tone",
            "--freq", "330meg,300meg", "--start", "10n", "--stop", "60n"]
    assert tones.main(argv) == 0
    figures = parse_figures(capsys.readouterr().out)
    assert figures["tone_amp1"] == pytest.approx(0.05, rel=1e-3)
    assert figures["tone_amp2"] == pytest.approx(0.2, rel=1e-3)


def test_one_tone():
    table = wrdata.read(CASES / "rx_tran.dat", ["pin"], scale="time")
    amplitude, phase = measure.tone(table.scale, table.real("pin"), cases.RX_FREQ, *cases.RX_WINDOW)
    assert amplitude == pytest.approx(cases.RX_PIN, rel=1e-3)
    assert phase == pytest.approx(-math.pi / 2, abs=1e-3)


def test_rx_tran():
    start, stop = cases.RX_WINDOW
    figures = rx_tran.figures(CASES / "rx_tran.dat", cases.RX_FREQ, start, stop)

    _, active, ripple = cases.RX_POWER
    omega = 4 * math.pi * cases.RX_FREQ
    mean = active + ripple * (math.cos(omega * start) - math.cos(omega * stop)) / (omega * (stop - start))
    assert figures["gain_db"] == pytest.approx(cases.RX_GAIN_DB, abs=0.01)
    assert figures["power_mw"] == pytest.approx(mean * 1e3, rel=1e-4)


def tanh_p1db_dbm():
    def fundamental(drive):
        return quad(lambda angle: math.tanh(drive * math.sin(angle)) * math.sin(angle), 0, 2 * math.pi)[0] / math.pi

    drive = brentq(lambda u: fundamental(u) / u - 10 ** (-1 / 20), 0.01, 5)
    amplitude = drive / cases.P1DB_SLOPE
    return 10 * math.log10(amplitude**2 / (8 * 50) / 1e-3)


def p1db_argv(powers):
    steps = ",".join(f"{start:.4g}:{stop:.4g}" for start, stop in cases.p1db_windows()[:len(powers)])
    return [str(CASES / "p1db_tanh.dat"), "--freq", f"{cases.P1DB_FREQ:g}",
            "--powers", ",".join(f"{power:g}" for power in powers), "--steps", steps]


def test_p1db_tanh(capsys):
    assert p1db.main(p1db_argv(cases.P1DB_POWERS)) == 0
    figures = parse_figures(capsys.readouterr().out)
    assert figures["p1db_dbm"] == pytest.approx(tanh_p1db_dbm(), abs=0.1)
    small = 20 * math.log10(cases.P1DB_OUT_LIMIT * cases.P1DB_SLOPE)
    assert figures["gain_small_db"] == pytest.approx(small, abs=0.01)


def test_p1db_not_reached(capsys):
    assert p1db.main(p1db_argv(cases.P1DB_POWERS[:4])) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "never falls 1 dB" in captured.err


def test_p1db_listed_power_wrong():
    powers = [power + 1 for power in cases.P1DB_POWERS]
    with pytest.raises(MeasureError, match="listed at -39 dBm"):
        p1db.figures(CASES / "p1db_tanh.dat", cases.P1DB_FREQ, powers, cases.p1db_windows())


def test_compression_interpolation():
    assert measure.compression_point([-30, -20, -10, 0], [20, 19.8, 19.5, 18.5]) == pytest.approx(-5)
    assert measure.compression_point([-30, -20], [20, 18]) == pytest.approx(-25)
