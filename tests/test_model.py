import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import make_cases as cases
from printed import parse_figures
from beatank import DataError, MeasureError, SimulationError, blocks, model

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "model_rlc"
KELVIN = 27 + 273.15
BOLTZMANN = 1.380649e-23


def ideal_tank(**changes):
    data = cases.model_blocks()
    data.update(changes)
    return model.Tank(blocks.Blocks(**data), 27)


def receive_capacitance(code):
    return cases.MODEL_C + code * cases.MODEL_UNIT + cases.MODEL_LNA_C + cases.MODEL_PAIR_C


def receive_conductance():
    return 1 / cases.MODEL_R + cases.MODEL_LNA_G


def resonance(capacitance):
    return 1 / (2 * math.pi * math.sqrt(cases.MODEL_L * capacitance))


def rejection_db(q):
    return 10 * math.log10(1 + q**2 * (1.2 - 1 / 1.2) ** 2)


@pytest.mark.parametrize("code", [0, 37, 128, 255])
def test_rlc_centre_gain_and_rejection(code):
    tank = ideal_tank()
    centre, peak_db = tank.centre(code)

    capacitance, conductance = receive_capacitance(code), receive_conductance()
    expected = resonance(capacitance)
    q = 2 * math.pi * expected * capacitance / conductance
    assert centre == pytest.approx(expected, rel=1e-6)

    # both sides drive the differential output, so the gain is 2 gm R
    assert peak_db == pytest.approx(20 * math.log10(2 * cases.MODEL_GM / conductance), abs=1e-4)
    assert tank.rejection_db(code, centre, peak_db) == pytest.approx(rejection_db(q), abs=1e-3)


def test_rejection_is_taken_above_centre():
    # a transconductance rising as f^2 tilts the curve, so 1.2 fc and fc / 1.2 differ by about 6 dB
    frequency = cases.MODEL_SWEEP
    rising = cases.MODEL_GM * (frequency / 300e6) ** 2
    tank = ideal_tank(gm_pins=np.array([rising, -rising]))
    centre, peak_db = tank.centre(128)

    grid = np.linspace(200e6, 350e6, 1500001)
    curve = 20 * np.log10(np.abs(2 * cases.MODEL_GM * (grid / 300e6) ** 2 / cases.model_receive(128, grid)))
    expected_centre = grid[np.argmax(curve)]
    above = 1.2 * expected_centre
    expected = curve.max() - 20 * np.log10(
        np.abs(2 * cases.MODEL_GM * (above / 300e6) ** 2 / cases.model_receive(128, above)))
    assert centre == pytest.approx(expected_centre, rel=1e-6)
    assert tank.rejection_db(128, centre, peak_db) == pytest.approx(expected, abs=1e-3)


def test_rlc_noise_factor():
    tank = ideal_tank()
    centre, _ = tank.centre(128)

    # the inductor's loss on each side at the circuit's temperature, the stage's
    # and array's noise currents, all against the 290 K source through gm
    added = cases.MODEL_LNA_NOISE + cases.MODEL_ARRAY_NOISE + 2 * 4 * BOLTZMANN * KELVIN / cases.MODEL_R
    source = (2 * cases.MODEL_GM * cases.MODEL_PIN_RATIO) ** 2 * 4 * BOLTZMANN * 290 * 50
    assert tank.noise_factor(128, centre)[0] == pytest.approx(1 + added / source, rel=1e-6)


def test_reverse_transfer_lowers_gain():
    # a real r = v_pin / v_out takes the gain from H to H / (1 + r H)
    reverse = np.full(cases.MODEL_SWEEP.size, 2e-3 + 0j)
    _, plain_db = ideal_tank().centre(0)
    _, loaded_db = ideal_tank(reverse=reverse).centre(0)
    forward = 2 * cases.MODEL_GM / receive_conductance()
    assert plain_db - loaded_db == pytest.approx(20 * math.log10(1 + 2e-3 * forward), abs=1e-4)


def tail_code(code):
    # code[7:6] always counts, code5 only while code[7:6] is zero
    return code & 0xC0 if code & 0xC0 else code & 0x20


@pytest.mark.parametrize("code", [0, 31, 32, 63, 64, 96, 127, 128, 160, 191, 192, 224, 255])
def test_loop_gain_uses_the_tail_current_of_each_code(code):
    tank = ideal_tank()
    gain, frequency = tank.loop_gain(code, tank.centre(code)[0])

    step = cases.MODEL_TAIL_CODES.index(tail_code(code))
    capacitance = cases.MODEL_C + code * cases.MODEL_UNIT + cases.MODEL_TEST_C + cases.MODEL_PAIR_C
    assert frequency == pytest.approx(resonance(capacitance), rel=1e-7)
    assert gain == pytest.approx(cases.MODEL_PAIR_G[step] / (1 / cases.MODEL_R + cases.MODEL_TEST_G), rel=1e-6)


def test_tail_step_follows_the_decode_at_every_code():
    assert [blocks.TAIL_CODES[model.tail_step(code)] for code in range(256)] == [tail_code(code) for code in range(256)]


def test_pair_deck_drives_every_tail_current():
    text = blocks.pair_deck("header.spice", "netlist.spice")
    assert blocks.TAIL_CODES == tuple(cases.MODEL_TAIL_CODES)
    for mode in blocks.MODES:
        for code in blocks.TAIL_CODES:
            tag = f"{mode}{code}"
            assert f"codepins code={code}" in text
            assert f"itail_{tag} b5_{tag} b6_{tag} b7_{tag} osc_on_{tag} vdd 0 osc_pair" in text


def test_array_pairs_restore_coupled_codes():
    # each bit and each pair of bits gets its own admittance, so a swapped bit
    # order or a lost pair term shows at some code
    frequency = cases.MODEL_SWEEP
    omega = 2j * np.pi * frequency
    single = [omega * (1 + bit) * 1e-13 + 1e-5 * bit for bit in range(8)]
    coupled = {pair: omega * (number + 1) * 1e-15 for number, pair in enumerate(cases.MODEL_BIT_PAIRS)}
    base = omega * 3e-12

    def exact(code):
        on = [bit for bit in range(8) if code >> bit & 1]
        value = base + sum(single[bit] for bit in on)
        value = value + sum(coupled[(low, high)] for low in on for high in on if low < high)
        return np.array([value, 1.01 * value])

    tank = ideal_tank(array_off=exact(0),
                      array_bit=np.array([exact(1 << bit) for bit in range(8)]),
                      array_pair=np.array([exact((1 << low) | (1 << high)) for low, high in cases.MODEL_BIT_PAIRS]))
    for code in (3, 100, 127, 128, 200, 255):
        assert np.allclose(tank.array(code, frequency), exact(code), rtol=1e-9, atol=0)


@pytest.mark.parametrize("values, expected", [([3.1, 2.4, 2.9], (2.4, 1)), ([2.4, 3.1, 2.9], (2.4, 0)),
                                              ([2.9, 3.1, 2.4], (2.4, 2))])
def test_least_in_any_order(values, expected):
    assert model.least(values) == expected
    assert model.most([-value for value in values]) == (-expected[0], expected[1])


def test_least_of_nothing_or_nan():
    with pytest.raises(MeasureError):
        model.least([])
    with pytest.raises(MeasureError):
        model.least([2.5, float("nan")])


@pytest.mark.parametrize("swap", [False, True])
def test_fc_error_takes_the_worst_code(swap):
    transistor = {0: 550.0, 128: 240.0, 255: 180.0}
    model_fc = {0: 551.1, 128: 240.0, 255: 177.3} if not swap else {0: 539.0, 128: 240.0, 255: 180.9}
    value, code = model.fc_error_pct(model_fc, transistor)
    if swap:
        assert (value, code) == (pytest.approx(2.0), 0)
    else:
        assert (value, code) == (pytest.approx(1.5), 255)


def test_fc_error_needs_the_same_codes():
    with pytest.raises(MeasureError, match="codes"):
        model.fc_error_pct({0: 550.0, 255: 180.0}, {0: 550.0, 128: 240.0, 255: 180.0})


@pytest.mark.parametrize("centres, expected", [([500, 490, 480], 1), ([500, 480, 490], 0), ([500, 500, 480], 0)])
def test_monotonic(centres, expected):
    assert model.monotonic(centres) == expected


def brute_crossing(tank, code, centres, peaks):
    low, high = sorted(centres[code:code + 2])
    grid = np.linspace(low, high, 200001)
    envelope = np.maximum(tank.gain_db(code, grid), tank.gain_db(code + 1, grid))
    return max(peaks[code:code + 2]) - envelope.min()


@pytest.mark.parametrize("extra_loss", [2e-4, -2e-4])
def test_crossing_from_the_higher_peak(extra_loss):
    # bit 0 adds or removes loss, so either code of the pair has the higher peak
    data = cases.model_blocks()
    omega = 2j * np.pi * data["frequency"]
    bit = data["array_bit"].copy()
    bit[0] = np.array([omega * cases.MODEL_UNIT + extra_loss] * 2)
    tank = ideal_tank(array_bit=bit)

    centres, peaks = zip(*(tank.centre(code) for code in (0, 1)))
    assert (peaks[0] > peaks[1]) == (extra_loss > 0)
    depth = tank.crossing(0, centres, peaks)
    assert depth == pytest.approx(brute_crossing(tank, 0, centres, peaks), abs=1e-6)
    assert depth > 0.05


def copy_case(tmp_path):
    folder = tmp_path / "model_rlc"
    shutil.copytree(CASE, folder)
    return folder


def test_command_on_ideal_tank(tmp_path):
    folder = copy_case(tmp_path)
    result = subprocess.run([sys.executable, "-m", "beatank.model", str(folder), "--temp", "27", "--corner", "tt"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)

    assert figures["fc_code0_mhz"] == pytest.approx(resonance(receive_capacitance(0)) / 1e6, rel=1e-6)
    assert figures["fc_code255_mhz"] == pytest.approx(resonance(receive_capacitance(255)) / 1e6, rel=1e-6)
    assert figures["fc_err_pct"] < 0.05
    assert figures["monotonic"] == 1
    assert figures["loop_gain_min"] == pytest.approx(
        cases.MODEL_PAIR_G[0] / (1 / cases.MODEL_R + cases.MODEL_TEST_G), rel=1e-6)
    assert figures["loop_gain_min_code"] == 0

    # the steps follow the simulated current fractions, and the transistor runs agree
    for step, fraction in enumerate(cases.MODEL_STEP_FRACTIONS, 1):
        assert figures[f"step{step}_db"] == pytest.approx(-20 * math.log10(fraction), abs=1e-4)
    assert figures["step_err_db"] < 0.01
    assert figures["step_gap_db"] == pytest.approx(
        max(abs(-20 * math.log10(fraction) - 20 * math.log10(2) * step)
            for step, fraction in enumerate(cases.MODEL_STEP_FRACTIONS, 1)), abs=1e-4)

    lines = (folder / model.CSV_NAME).read_text().splitlines()
    assert lines[0].startswith("# beatank.model at corner tt")
    assert lines[1].split(",")[:3] == ["code", "fc_mhz", "gain_db"]
    assert len(lines) == 2 + 256


def break_file(path, how):
    text = path.read_text()
    if how == "missing":
        path.unlink()
    elif how == "truncated":
        path.write_text(text[: len(text) // 2])
    elif how == "rows lost":
        path.write_text("".join(text.splitlines(keepends=True)[:-10]))
    elif how == "garbled":
        lines = text.splitlines(keepends=True)
        fields = lines[20].split()
        fields[-1] = "1.2e-0x"
        lines[20] = " ".join(fields) + "\n"
        path.write_text("".join(lines))
    elif how == "empty":
        path.write_text("")


@pytest.mark.parametrize("name", ["array.txt", "lna.txt", "lna_noise.txt", "array_noise_c64.txt", "pair.txt",
                                  "loads.txt", "rx_ac_code128/rx_ac.txt", "rx_ac_code128_gain3/rx_ac.txt"])
@pytest.mark.parametrize("how", ["missing", "truncated", "rows lost", "garbled", "empty"])
def test_broken_block_output_fails_the_command(tmp_path, capsys, name, how):
    folder = copy_case(tmp_path)
    break_file(folder / name, how)

    if name.startswith("rx_ac"):
        with pytest.raises((DataError, MeasureError)):
            model.evaluate(folder, "tt", 27)
    else:
        with pytest.raises(DataError):
            blocks.read(folder)
    assert model.main([str(folder), "--temp", "27"]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert Path(name).name in captured.err


def test_board_parts_cover_the_board():
    parts = blocks.board_parts()
    assert parts["board_inductor"][0] == ["out_p", "out_n", "vdd"]
    assert parts["board_input"][0] == ["emf", "rf_inp", "rf_inn", "cell_inp", "cell_inn", "vss"]
    assert "Rtp tlp out_p 0.5" in parts["board_inductor"][1]


def test_board_element_in_no_part(tmp_path):
    board = tmp_path / "board.spice"
    text = (ROOT / "benches" / "board.spice").read_text()
    board.write_text(text.replace(".ends board", "Cextra out_p vss 1p\n.ends board"))
    with pytest.raises(DataError, match="cextra"):
        blocks.board_parts(board)


def test_failed_simulation_raises(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    good = tmp_path / "good.sp"
    good.write_text("divider\nv1 a 0 dc 1 ac 1\nr1 a b 1k\nr2 b 0 1k\n.control\nset num_threads=1\n"
                    "ac lin 3 1meg 3meg\nprint v(b)\n.endc\n.end\n")
    blocks.run_ngspice(good)

    # a vector that does not exist leaves no output, though ngspice carries on
    bad = tmp_path / "bad.sp"
    bad.write_text(good.read_text().replace("print v(b)", "wrdata out.txt v(nowhere)"))
    with pytest.raises(SimulationError, match="bad.sp"):
        blocks.run_ngspice(bad)


def test_simulate_with_missing_header_fails(tmp_path, capsys):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder = tmp_path / "run"
    status = model.main([str(folder), "--temp", "27", "--simulate",
                         "--header", str(tmp_path / "absent.spice"), "--netlist", str(tmp_path / "absent.spice")])
    assert status != 0
    assert "ngspice failed" in capsys.readouterr().err
