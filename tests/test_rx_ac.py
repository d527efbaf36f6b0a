import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import make_cases as cases
from printed import parse_figures
from beatank import MeasureError, measure, rx_ac

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BAND = (200e6, 512e6)


def tank_rejection_db(q):
    return 10 * math.log10(1 + q**2 * (1.2 - 1 / 1.2) ** 2)


def reflection_db(ohms):
    return 20 * math.log10(abs((ohms - 50) / (ohms + 50)))


def test_rlc_tank():
    figures = rx_ac.figures(CASES / "rlc_tank.dat")

    assert figures["fc_mhz"] == pytest.approx(cases.TANK_F0 / 1e6, rel=2e-3)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(cases.TANK_GM * cases.TANK_R), abs=0.05)
    assert figures["rej20_db"] == pytest.approx(tank_rejection_db(cases.TANK_Q), abs=0.1)
    assert figures["s11_db"] == pytest.approx(reflection_db(cases.INPUT_OHMS), abs=0.01)


def test_ngspice_tank_command():
    result = subprocess.run(
        [sys.executable, "-m", "beatank.rx_ac", str(CASES / "rlc_ngspice_ac.dat")],
        cwd=ROOT, capture_output=True, text=True, check=True,
    )
    figures = parse_figures(result.stdout)

    # element values of rlc_ngspice.sp
    inductance, capacitance, resistance, gm = 30e-9, 8e-12, 900.0, 20e-3
    centre = 1 / (2 * math.pi * math.sqrt(inductance * capacitance))
    q = resistance * math.sqrt(capacitance / inductance)
    assert figures["fc_mhz"] == pytest.approx(centre / 1e6, rel=2e-3)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(gm * resistance), abs=0.05)
    assert figures["rej20_db"] == pytest.approx(tank_rejection_db(q), abs=0.1)
    assert figures["s11_db"] == pytest.approx(reflection_db(25.0), abs=0.01)


@pytest.mark.parametrize("ohms", [25.0, 100.0])
def test_s11_resistor(ohms):
    frequency = np.linspace(100e6, 800e6, 71)
    emf = np.ones(frequency.size, dtype=complex)
    term = emf * ohms / (ohms + 50)

    zin = measure.input_impedance(term, emf)
    assert np.allclose(zin, ohms)
    assert measure.s11_worst_db(frequency, zin, BAND) == pytest.approx(-9.5424, abs=0.01)


@pytest.mark.parametrize("step", [4e6, 7e6])
@pytest.mark.parametrize("edge", BAND)
def test_s11_worst_at_band_edge(edge, step):
    # the resistance moves away from 50 ohm towards one edge and keeps going
    # outside the band, so the out-of-band points are worse still
    frequency = np.arange(100e6, 800e6 + 1, step)
    match, sign = (450e6, -1) if edge == BAND[0] else (250e6, 1)
    zin = 50 * np.exp(sign * (frequency - match) / 200e6) + 0j

    expected = reflection_db(50 * math.exp(sign * (edge - match) / 200e6))
    assert measure.s11_worst_db(frequency, zin, BAND) == pytest.approx(expected, abs=0.01)


def test_s11_band_not_covered():
    frequency = np.linspace(250e6, 800e6, 56)
    with pytest.raises(MeasureError, match="do not cover"):
        measure.s11_worst_db(frequency, np.full(frequency.size, 25.0 + 0j), BAND)


def write_tank(path, frequency):
    pin = cases.pin_voltage(frequency)
    emf = np.ones(frequency.size, dtype=complex)
    cases.write(path, "frequency", frequency, {
        "out": cases.TANK_GM * cases.tank_impedance(frequency) * pin,
        "pin": pin,
        "term": emf / 3,
        "emf": emf,
    })


def test_peak_on_sweep_edge(tmp_path, capsys):
    path = tmp_path / "edge.dat"
    write_tank(path, np.linspace(100e6, 300e6, 101))

    with pytest.raises(MeasureError, match="last point of the sweep"):
        rx_ac.figures(path)
    assert rx_ac.main([str(path)]) != 0
    assert capsys.readouterr().out == ""


def test_rejection_beyond_sweep(tmp_path):
    path = tmp_path / "short.dat"
    write_tank(path, np.linspace(100e6, 360e6, 131))
    with pytest.raises(MeasureError, match="1.2 fc is beyond"):
        rx_ac.figures(path)


def test_pin_resistance_one_side():
    figures = rx_ac.figures(CASES / "pin_network.dat")
    side = cases.pin_side_impedance(figures["fc_mhz"] * 1e6)
    assert figures["rin_ohm"] == pytest.approx(side.real, rel=1e-3)


def test_pin_resistance_from_ngspice():
    # rlc_ngspice.sp puts 15 ohm across its differential pins
    assert rx_ac.figures(CASES / "rlc_ngspice_ac.dat")["rin_ohm"] == pytest.approx(7.5, rel=1e-4)


def test_pin_impedance_resistor():
    emf = np.ones(5, dtype=complex)
    term = emf * 25 / 75
    pin = term * 15 / 25
    assert np.allclose(measure.pin_impedance(pin, term, emf), 15.0)


def test_pin_impedance_no_current():
    with pytest.raises(MeasureError, match="no current"):
        measure.pin_impedance(np.ones(3), np.ones(3), np.ones(3))
