"""Tank model of the receive path over all 256 tuning codes.

Each output node sees the parallel sum of its loads, in receive mode

    Y = Y_inductor + Y_pads + Y_mixer + Y_lna + Y_limiter + Y_pair(code[7:5]) + Y_array(code)

The array is its code 0 admittance plus the change that each set bit makes
when it alone is on, plus a correction for each pair of set bits. The
correction is the coupling between the two bits' bottom-plate nets, which
carries current while one bit is off and the other on, and none when both
are on. The input stage drives each node with its short-circuit current
gm v_pin, so the output is H v_pin with H = gm_p / Y_p - gm_n / Y_n. The
cascodes send a little of the output back to the pins (r = v_pin / v_out
with the source at rest), and the gain from the pins is H / (1 + r H). In test
mode the oscillator pair's negative conductance faces the loss of the same
tank with the input stage and limiter in their test-mode states.
"""

import argparse
import csv
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq, minimize_scalar

from beatank import MeasureError, blocks, rx_ac
from beatank.cli import run

BOLTZMANN = 1.380649e-23
SOURCE_KELVIN = 290.0
SOURCE_OHMS = 50.0
REJECTION_OFFSET = 1.2
CODES = np.arange(256)
GRID_RATIO = 1.0005
CSV_NAME = "model_codes.csv"


def array_coupling(data):
    """Y(both on) - Y(low alone) - Y(high alone) + Y(code 0) for each pair of bits."""
    return np.array([data.array_pair[number] - data.array_bit[low] - data.array_bit[high] + data.array_off
                     for number, (low, high) in enumerate(blocks.BIT_PAIRS)])


def bits(code):
    return np.array([(int(code) >> bit) & 1 for bit in range(blocks.BITS)], dtype=float)


def tail_step(code):
    """Index into blocks.TAIL_CODES of the tail current that the code selects."""
    code = int(code)
    if code < 64:
        return code >> 5
    return (code >> 6) + 1


def db20(values):
    return 20 * np.log10(np.abs(values))


class Tank:
    def __init__(self, data, temperature_c):
        def curve(values):
            return CubicSpline(data.frequency, values, axis=-1)

        self.band = (float(data.frequency[0]), float(data.frequency[-1]))
        self.grid = np.exp(np.arange(np.log(self.band[0]), np.log(self.band[1]), np.log(GRID_RATIO)))
        self.kelvin = temperature_c + 273.15

        self.inductor = curve(data.inductor)
        self.pads = curve(data.pads)
        self.mixer = curve(data.mixer)
        self.lna_rx = curve(data.lna_rx)
        self.lna_tm = curve(data.lna_tm)
        self.limiter_rx = curve(data.limiter_rx)
        self.limiter_tm = curve(data.limiter_tm)
        self.pair_rx = curve(data.pair_rx)
        self.pair_tm = curve(data.pair_tm)
        self.array_off = curve(data.array_off)
        self.array_step = curve(data.array_bit - data.array_off)
        self.array_coupling = curve(array_coupling(data))
        self.gm_pins = curve(data.gm_pins)
        self.gm_source = curve(data.gm_source)
        self.reverse = curve(data.reverse)
        self.lna_noise = curve(data.lna_noise)
        self.step_lna_rx = curve(data.step_lna_rx)
        self.step_gm_pins = curve(data.step_gm_pins)
        self.step_reverse = curve(data.step_reverse)
        self.array_noise_off = curve(data.array_noise[0])
        self.array_noise_step = curve(data.array_noise[1:] - data.array_noise[0])

    # admittance of each side, shape (2, len(f))

    def array(self, code, f):
        on = bits(code)
        both = np.array([on[low] * on[high] for low, high in blocks.BIT_PAIRS])
        return (self.array_off(f) + np.tensordot(on, self.array_step(f), axes=1)
                + np.tensordot(both, self.array_coupling(f), axes=1))

    def receive_loads(self, code, f):
        return self.inductor(f) + self.pads(f) + self.mixer(f) + self.limiter_rx(f) + self.pair_rx(f)[tail_step(code)]

    def lna(self, f, step=0):
        return self.lna_rx(f) if step == 0 else self.step_lna_rx(f)[step - 1]

    def receive(self, code, f, step=0):
        return self.receive_loads(code, f) + self.array(code, f) + self.lna(f, step)

    def array_noise(self, code, f):
        return self.array_noise_off(f) + np.tensordot(bits(code), self.array_noise_step(f), axes=1)

    def test_loss(self, code, f):
        return self.inductor(f) + self.pads(f) + self.mixer(f) + self.lna_tm(f) + self.limiter_tm(f) + self.array(code, f)

    def pair(self, code, f):
        return self.pair_tm(f)[tail_step(code)]

    # receive figures

    def gain(self, code, f, step=0):
        f = np.atleast_1d(np.asarray(f, dtype=float))
        load = self.receive(code, f, step)
        gm = self.gm_pins(f) if step == 0 else self.step_gm_pins(f)[step - 1]
        reverse = self.reverse(f) if step == 0 else self.step_reverse(f)[step - 1]
        forward = gm[0] / load[0] - gm[1] / load[1]
        return forward / (1 + reverse * forward)

    def gain_db(self, code, f, step=0):
        return db20(self.gain(code, f, step))

    def centre(self, code, step=0):
        """Frequency and height of the gain peak, refined between grid points."""
        curve = self.gain_db(code, self.grid, step)
        index = int(np.argmax(curve))
        if index == 0 or index == len(self.grid) - 1:
            raise MeasureError(f"code {code}: the gain peak lies on the edge of the model's band "
                               f"({self.grid[index] / 1e6:.6g} MHz)")
        low, high = self.grid[index - 1], self.grid[index + 1]
        result = minimize_scalar(lambda f: -self.gain_db(code, f, step)[0], bounds=(low, high), method="bounded",
                                 options={"xatol": 1e-8 * high})
        return float(result.x), float(-result.fun)

    def rejection_db(self, code, centre, peak_db):
        above = REJECTION_OFFSET * centre
        if above > self.band[1]:
            raise MeasureError(f"code {code}: {above / 1e6:.6g} MHz lies above the block simulations' sweep")
        return peak_db - float(self.gain_db(code, above)[0])

    def noise_factor(self, code, f):
        """Added output noise over that of the 290 K source, plus one.

        The input stage and the array give their differential short-circuit
        noise currents, which see the mean of the two sides' impedances. Every
        other load is a passive network at the circuit's temperature, so its
        noise current is 4kT Re(Y).
        """
        f = np.atleast_1d(np.asarray(f, dtype=float))
        impedance = 1 / self.receive(code, f)
        gm = self.gm_source(f)
        source = np.abs(gm[0] * impedance[0] - gm[1] * impedance[1]) ** 2 * 4 * BOLTZMANN * SOURCE_KELVIN * SOURCE_OHMS
        currents = (self.lna_noise(f) + self.array_noise(code, f)) * np.abs(impedance.mean(axis=0)) ** 2
        loads = 4 * BOLTZMANN * self.kelvin * np.sum(self.receive_loads(code, f).real * np.abs(impedance) ** 2, axis=0)
        return 1 + (currents + loads) / source

    # test mode

    def test_susceptance(self, code, f):
        f = np.atleast_1d(np.asarray(f, dtype=float))
        return (self.test_loss(code, f) + self.pair(code, f)).mean(axis=0).imag

    def test_resonance(self, code, near):
        """Zero of the test-mode susceptance, rising with frequency, nearest the receive centre."""
        values = self.test_susceptance(code, self.grid)
        rising = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
        if rising.size == 0:
            raise MeasureError(f"code {code}: the test-mode tank has no resonance in the model's band")
        index = rising[np.argmin(np.abs(self.grid[rising] - near))]
        return brentq(lambda f: self.test_susceptance(code, f)[0], self.grid[index], self.grid[index + 1],
                      xtol=1e-9 * self.grid[index])

    def loop_gain(self, code, near):
        """Negative conductance of the pair over the tank's loss, both at the test-mode resonance."""
        resonance = self.test_resonance(code, near)
        negative = -self.pair(code, [resonance]).mean(axis=0).real[0]
        loss = self.test_loss(code, [resonance]).mean(axis=0).real[0]
        if loss <= 0:
            raise MeasureError(f"code {code}: the test-mode tank loss is not positive ({loss:.3g} S)")
        return negative / loss, resonance

    # all codes

    def table(self):
        rows = []
        for code in CODES:
            centre, peak_db = self.centre(code)
            loop, resonance = self.loop_gain(code, centre)
            rows.append({
                "code": int(code),
                "fc_mhz": centre / 1e6,
                "gain_db": peak_db,
                "rej20_db": self.rejection_db(code, centre, peak_db),
                "nf_db": 10 * np.log10(self.noise_factor(code, centre)[0]),
                "loop_gain": loop,
                "f_test_mhz": resonance / 1e6,
                **{f"gain_g{step}_db": self.centre(code, step)[1] for step in blocks.GAIN_STEPS[1:]},
            })
        for row, lower in zip(rows, rows[1:]):
            row["step_pct"] = (row["fc_mhz"] - lower["fc_mhz"]) / row["fc_mhz"] * 100
        rows[-1]["step_pct"] = float("nan")
        return rows

    def crossing(self, code, centres, peaks):
        """Depth of the crossing of codes code and code + 1 below the higher of their two peaks.

        When neither curve passes the other between the two centres, the lower
        edge of the pair's envelope there is taken instead.
        """
        pair = (code, code + 1)
        low, high = sorted((centres[code], centres[code + 1]))
        reference = max(peaks[code], peaks[code + 1])

        def difference(f):
            return float(self.gain_db(pair[0], f)[0] - self.gain_db(pair[1], f)[0])

        if difference(low) * difference(high) < 0:
            meeting = brentq(difference, low, high, xtol=1e-9 * high)
            return reference - float(self.gain_db(code, meeting)[0])
        envelope = [max(self.gain_db(pair[0], f)[0], self.gain_db(pair[1], f)[0]) for f in (low, high)]
        return reference - float(min(envelope))


# worst cases

def least(values):
    """Smallest value and its index."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("a value to compare is missing or not finite")
    index = int(np.argmin(values))
    return float(values[index]), index


def most(values):
    value, index = least(-np.asarray(values, dtype=float))
    return -value, index


def fc_error_pct(model, transistor):
    """Worst |model / transistor - 1| in percent over the codes that both give."""
    if set(model) != set(transistor) or not model:
        raise MeasureError(f"the model gives codes {sorted(model)} and the transistors {sorted(transistor)}")
    codes = sorted(model)
    errors = [abs(model[code] / transistor[code] - 1) * 100 for code in codes]
    value, index = most(errors)
    return value, codes[index]


def monotonic(centres):
    return int(bool(np.all(np.diff(np.asarray(centres, dtype=float)) < 0)))


def step_gains(rows, code):
    """Each gain step's loss from full gain at one code, in dB, step 1 first."""
    row = rows[code]
    return np.array([row["gain_db"] - row[f"gain_g{step}_db"] for step in blocks.GAIN_STEPS[1:]])


def step_error_db(model_steps, transistor_steps):
    """Worst gap between the model's steps and the transistors' at the same code."""
    return float(np.max(np.abs(np.asarray(model_steps) - np.asarray(transistor_steps))))


def summary(tank, rows, transistor, data, transistor_steps=None):
    centres = [row["fc_mhz"] * 1e6 for row in rows]
    peaks = [row["gain_db"] for row in rows]
    model = {code: rows[code]["fc_mhz"] for code in transistor}

    loop_min, loop_code = least([row["loop_gain"] for row in rows])
    depth, depth_code = most([tank.crossing(code, centres, peaks) for code in CODES[:-1]])
    error, error_code = fc_error_pct(model, transistor)
    steps = [row["step_pct"] for row in rows[:-1]]

    figures = {
        "loop_gain_min": loop_min,
        "monotonic": monotonic(centres),
        "crossing_db": depth,
        "fc_err_pct": error,
        "loop_gain_min_code": loop_code,
        "crossing_code": depth_code,
        "fc_err_code": error_code,
    }
    for code in sorted(transistor):
        figures[f"fc_code{code}_mhz"] = model[code]
        figures[f"fc_transistor_code{code}_mhz"] = transistor[code]
    figures.update({
        "step_max_pct": max(steps),
        "step_min_pct": min(steps),
        "gain_min_db": min(peaks),
        "gain_max_db": max(peaks),
        "rej20_min_db": min(row["rej20_db"] for row in rows),
        "nf_min_db": min(row["nf_db"] for row in rows),
        "nf_max_db": max(row["nf_db"] for row in rows),
        "test_offset_max_pct": max(abs(row["f_test_mhz"] / row["fc_mhz"] - 1) * 100 for row in rows),
        "array_sum_err_pct": array_sum_error_pct(tank, data),
    })

    # gain steps against 6.02 dB a step, and against the transistors at STEP_CODE
    ideal = 20 * np.log10(2) * np.array(blocks.GAIN_STEPS[1:])
    gaps = [np.max(np.abs(step_gains(rows, code) - ideal)) for code in CODES]
    figures["step_gap_db"], figures["step_gap_code"] = most(gaps)
    model_steps = step_gains(rows, blocks.STEP_CODE)
    for step, loss in zip(blocks.GAIN_STEPS[1:], model_steps):
        figures[f"step{step}_db"] = loss
    if transistor_steps is not None:
        figures["step_err_db"] = step_error_db(model_steps, transistor_steps)
        for step, loss in zip(blocks.GAIN_STEPS[1:], transistor_steps):
            figures[f"step{step}_transistor_db"] = loss
    return figures


def array_sum_error_pct(tank, data):
    """How far the array's sum misses the check codes as simulated, worst over the sweep."""
    errors = [np.abs(tank.array(code, data.frequency) - simulated) / np.abs(simulated)
              for code, simulated in zip(blocks.CHECK_CODES, data.array_check)]
    return float(np.max(errors) * 100)


# outputs

def commit():
    try:
        result = subprocess.run(["git", "-C", str(blocks.ROOT), "describe", "--always", "--dirty", "--abbrev=12"],
                                capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return result.stdout.strip()


def write_table(path, rows, corner, temperature_c):
    columns = ["code", "fc_mhz", "gain_db", "rej20_db", "nf_db", "loop_gain", "f_test_mhz", "step_pct",
               *(f"gain_g{step}_db" for step in blocks.GAIN_STEPS[1:])]
    with open(path, "w", newline="") as handle:
        handle.write(f"# beatank.model at corner {corner} ({temperature_c:g} C), commit {commit()}, "
                     f"block simulations in {Path(path).parent}\n")
        writer = csv.writer(handle)
        writer.writerow(columns)
        for row in rows:
            writer.writerow([row["code"]] + ["" if np.isnan(row[name]) else f"{row[name]:.6g}" for name in columns[1:]])


def evaluate(folder, corner, temperature_c):
    folder = Path(folder)
    data = blocks.read(folder)
    runs = {(code, step): rx_ac.figures(blocks.transistor_output(folder, code, step))
            for code, step in blocks.transistor_runs()}
    tank = Tank(data, temperature_c)
    rows = tank.table()
    transistor = {code: runs[code, 0]["fc_mhz"] for code in blocks.TRANSISTOR_CODES}
    full = runs[blocks.STEP_CODE, 0]["gain_db"]
    transistor_steps = [full - runs[blocks.STEP_CODE, step]["gain_db"] for step in blocks.GAIN_STEPS[1:]]
    figures = summary(tank, rows, transistor, data, transistor_steps)
    write_table(folder / CSV_NAME, rows, corner, temperature_c)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="beatank.model",
        description="Tank model over all 256 codes from block simulations, checked against the transistors.",
    )
    parser.add_argument("folder", help="folder of the block decks and their outputs")
    parser.add_argument("--temp", required=True, type=float, help="circuit temperature in C, for the loads' noise")
    parser.add_argument("--corner", default="unnamed", help="corner name for the table's header")
    parser.add_argument("--simulate", action="store_true", help="write and run the decks first")
    parser.add_argument("--header", help="model and corner lines to include (with --simulate)")
    parser.add_argument("--netlist", help="cell netlist to include (with --simulate)")
    args = parser.parse_args(argv)
    if args.simulate and not (args.header and args.netlist):
        parser.error("--simulate needs --header and --netlist")

    def compute():
        if args.simulate:
            blocks.simulate(args.folder, args.header, args.netlist)
        return evaluate(args.folder, args.corner, args.temp)

    return run(parser.prog, args.folder, compute)


if __name__ == "__main__":
    sys.exit(main())
