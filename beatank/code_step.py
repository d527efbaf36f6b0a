import argparse
import sys
from pathlib import Path

import numpy as np

from beatank import DataError, MeasureError, wrdata
from beatank.cli import run

VECTORS = ("out_p", "out_n", "plate6_p", "plate6_n", "plate7_p", "plate7_n", "gate6", "gate7", "stress", "on_switch")
GATE_FULL = 0.99
CENTRE_BAND = 0.0025
STEADY_WINDOW = 100e-9
STEADY_TOLERANCE_V = 0.005


def read_edges(path):
    test_mode, t_on, t_off, vmid, code_a, code_b, vdd = _fields(path, 7)
    return bool(round(test_mode)), t_on, t_off, vmid, int(round(code_a)), int(round(code_b)), vdd


def switched_on(code_a, code_b):
    """Most significant bit that a step from code_a to code_b turns on."""
    rising = code_b & ~code_a
    if rising == 0:
        raise MeasureError(f"the step from {code_a} to {code_b} turns no bit on")
    return rising.bit_length() - 1


def _fields(path, count):
    path = Path(path)
    try:
        text = path.read_text().split()
    except FileNotFoundError:
        raise DataError(f"{path}: no such file") from None
    if len(text) != count:
        raise DataError(f"{path}: {len(text)} fields, {count} are needed")
    try:
        return [float(field) for field in text]
    except ValueError:
        raise DataError(f"{path}: a field is not a number") from None


def inside(time, start, stop):
    mask = (time >= start) & (time <= stop)
    if np.count_nonzero(mask) < 3:
        raise MeasureError(f"fewer than three points between {start:.6g} s and {stop:.6g} s")
    return mask


def falling_crossing(time, values, level, start):
    """First time after start at which values fall through level, interpolated."""
    index = np.nonzero((time[:-1] >= start) & (values[:-1] > level) & (values[1:] <= level))[0]
    if index.size == 0:
        raise MeasureError(f"the plate never falls through {level:.4g} V after {start:.6g} s")
    i = index[0]
    return time[i] + (level - values[i]) * (time[i + 1] - time[i]) / (values[i + 1] - values[i])


def period_average(time, values, period):
    """Mean of values over the period that ends at each point, which takes out the tank's ripple."""
    area = np.concatenate(([0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(time))))
    earlier = np.interp(time - period, time, area)
    span = np.minimum(time - time[0], period)
    average = values.copy()
    ready = span > 0
    average[ready] = (area[ready] - earlier[ready]) / span[ready]
    return average


def oscillation_period(time, differential, start, stop):
    mask = inside(time, start, stop)
    t, v = time[mask], differential[mask] - np.mean(differential[mask])
    rising = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    if rising.size < 3:
        raise MeasureError(f"no oscillation between {start:.6g} s and {stop:.6g} s")
    crossings = t[rising] - v[rising] * (t[rising + 1] - t[rising]) / (v[rising + 1] - v[rising])
    return (crossings[-1] - crossings[0]) / (crossings.size - 1)


def plate_fall(time, plate, t_on, stop, period=None):
    """10 to 90 % fall time of a plate after its switch's on-edge."""
    if period is not None:
        plate = period_average(time, plate, period)
    before = np.mean(plate[inside(time, t_on - 10e-9, t_on)])
    after = np.mean(plate[inside(time, stop - 20e-9, stop)])
    if before - after < 0.2:
        raise MeasureError(f"the plate moves only {before - after:.3g} V across the edge")
    upper = falling_crossing(time, plate, after + 0.9 * (before - after), t_on)
    lower = falling_crossing(time, plate, after + 0.1 * (before - after), upper)
    return lower - upper


def gate_rise(time, gate, t_on, end, vdd):
    """Time from the on-edge until the switch gate stays above GATE_FULL of the supply up to end."""
    span = (time >= t_on) & (time <= end)
    below = np.nonzero(span & (gate < GATE_FULL * vdd))[0]
    if below.size == 0:
        raise MeasureError(f"the gate is already high at the on-edge, {t_on:.6g} s")
    last = below[-1]
    if last + 1 >= time.size or time[last + 1] > end:
        raise MeasureError(f"the gate stays under {GATE_FULL:g} of the supply up to {end:.6g} s")
    return time[last + 1] - t_on


def steady_extremes(time, values, stop):
    """Largest and least value over the last window before stop, checked against the window before."""
    last = inside(time, stop - STEADY_WINDOW, stop)
    earlier = inside(time, stop - 2 * STEADY_WINDOW, stop - STEADY_WINDOW)
    high, low = np.max(values[last]), np.min(values[last])
    if max(abs(high - np.max(values[earlier])), abs(low - np.min(values[earlier]))) > STEADY_TOLERANCE_V:
        raise MeasureError(f"the tank is not steady in the {STEADY_WINDOW:.3g} s before {stop:.6g} s")
    return high, low


def receive_kick(time, node, t_on, t_off):
    """Largest excursion after the on-edge from the level that the node settles to before the off-edge."""
    settled = np.mean(node[inside(time, t_off - STEADY_WINDOW, t_off)])
    return float(np.max(np.abs(node[inside(time, t_on, t_off)] - settled)))


def test_kick(time, node, t_on, stop):
    """Largest excursion after the step beyond the larger of the steady swings before and after it."""
    high_before, low_before = steady_extremes(time, node, t_on)
    high_after, low_after = steady_extremes(time, node, stop)
    after = node[inside(time, t_on, stop)]
    return float(max(np.max(after) - max(high_before, high_after), min(low_before, low_after) - np.min(after), 0.0))


def centre_settling(path):
    """Time after each receive edge until the probed centre stays within the band of the final one."""
    table = _probes(path)
    result = {}
    for edge, name in ((1, "on"), (0, "off")):
        rows = sorted((after, centre) for kind, after, centre in table if kind == edge)
        if not rows or rows[0][0] != 0:
            raise DataError(f"{path}: no final centre for the {name}-edge")
        final = rows[0][1]
        times = np.array([after for after, _ in rows[1:]])
        errors = np.array([abs(centre / final - 1) for _, centre in rows[1:]])
        if times.size == 0:
            raise DataError(f"{path}: no probe after the {name}-edge")
        result[f"centre_{name}_worst_pct"] = float(100 * np.max(errors))
        outside = np.nonzero(errors >= CENTRE_BAND)[0]
        if outside.size == 0:
            settle = times[0]
        elif outside[-1] == times.size - 1:
            raise MeasureError(f"the centre is still {100 * errors[-1]:.3g} % from its final value "
                               f"{times[-1] * 1e6:.3g} us after the {name}-edge, the last probe")
        else:
            i = outside[-1]
            # the error falls about exponentially, so the band is met on a log scale
            fraction = np.log(errors[i] / CENTRE_BAND) / np.log(errors[i] / errors[i + 1])
            settle = times[i] + fraction * (times[i + 1] - times[i])
        result[f"settle_{name}_us"] = float(settle * 1e6)
    result["code_settle_us"] = max(result["settle_on_us"], result["settle_off_us"])
    return result


def _probes(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise DataError(f"{path}: no such file") from None
    if not lines or lines[0].split() != ["edge", "after_s", "centre_hz"]:
        raise DataError(f"{path}: the first line is not 'edge after_s centre_hz'")
    rows = []
    for lineno, line in enumerate(lines[1:], 2):
        fields = line.split()
        try:
            edge, after, centre = int(fields[0]), float(fields[1]), float(fields[2])
        except (IndexError, ValueError):
            raise DataError(f"{path}: line {lineno} is not an edge, a time and a centre: '{line}'") from None
        if not centre > 0:
            raise DataError(f"{path}: line {lineno} has no centre")
        rows.append((edge, after, centre))
    return rows


def figures(path, edges_path):
    test_mode, t_on, t_off, _, code_a, code_b, vdd = read_edges(edges_path)
    bit = switched_on(code_a, code_b)
    if bit < 6:
        raise MeasureError(f"the step from {code_a} to {code_b} turns on bit {bit}, and only bits 6 and 7 are recorded")
    plates = (f"plate{bit}_p", f"plate{bit}_n")
    table = wrdata.read(path, VECTORS, scale="time")
    time = table.scale
    out_p, out_n = table.real("out_p"), table.real("out_n")
    stop = time[-1]
    result = {}

    if test_mode:
        period = oscillation_period(time, out_p - out_n, t_on - STEADY_WINDOW, t_on)
        falls = [plate_fall(time, table.real(name), t_on, stop, period) for name in plates]
        kick = max(test_kick(time, node, t_on, stop) for node in (out_p, out_n))
    else:
        falls = [plate_fall(time, table.real(name), t_on, t_off) for name in plates]
        kick = max(receive_kick(time, node, t_on, t_off) for node in (out_p, out_n))
        settled = np.mean(out_p[inside(time, stop - 50e-9, stop)])
        result["kick_off_v"] = float(np.max(np.abs(out_p[inside(time, t_off, stop)] - settled)))

    result["plate_fall_ns"] = float(min(falls) * 1e9)
    result["plate_bit"] = float(bit)
    end = stop if test_mode else t_off
    result["gate_rise_us"] = gate_rise(time, table.real(f"gate{bit}"), t_on, end, vdd) * 1e6
    result["code_kick_v"] = kick
    result["code_step_v"] = float(np.max(table.real("stress")))
    result["on_switch_max_v"] = float(np.max(table.real("on_switch")))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="beatank.code_step",
        description="Plate fall, device voltage and tank kick after code steps.",
    )
    parser.add_argument("file", help="wrdata output with out_p, out_n, the plates of bits 6 and 7, stress and on_switch")
    parser.add_argument("--edges", required=True, help="file with test mode, on-edge, off-edge, vmid and the codes before and after")
    args = parser.parse_args(argv)
    return run(parser.prog, args.file, lambda: figures(args.file, args.edges))


if __name__ == "__main__":
    sys.exit(main())
