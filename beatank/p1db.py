import argparse
import sys

import numpy as np

from beatank import MeasureError, measure, wrdata
from beatank.cli import glue_negative, number, numbers, run, windows

VECTORS = ("out", "emf")
DEVICE_GROUPS = ("cascode", "steering", "common_gate", "osc_pair", "array_off", "limiter", "mixer")
ON_SWITCH = "on_switch"
LEVEL_TOLERANCE_DB = 0.2
DEVICE_LIMIT_V = 1.98


def figures(path, frequency, powers, steps, limit=DEVICE_LIMIT_V, safe_only=False):
    if len(powers) != len(steps):
        raise MeasureError(f"{len(powers)} powers but {len(steps)} step windows")
    table = wrdata.read(path, VECTORS + DEVICE_GROUPS + (ON_SWITCH,), scale="time")
    time = table.scale
    out, emf = (table.real(name) for name in VECTORS)
    stress = np.max([np.abs(table.real(name)) for name in DEVICE_GROUPS], axis=0)

    on_switch = table.real(ON_SWITCH)

    gains = []
    peaks = []
    on_peaks = []
    for power, (start, stop) in zip(powers, steps):
        out_amplitude = measure.tone(time, out, frequency, start, stop)[0]
        emf_amplitude = measure.tone(time, emf, frequency, start, stop)[0]
        if emf_amplitude == 0 or out_amplitude == 0:
            raise MeasureError(f"no tone at {frequency:.6g} Hz in the step at {start:.6g} s")

        # a listed power that the source does not deliver would shift the result unseen
        delivered = measure.available_power_dbm(emf_amplitude)
        if abs(delivered - power) > LEVEL_TOLERANCE_DB:
            raise MeasureError(
                f"the step at {start:.6g} s is listed at {power:.6g} dBm but emf gives "
                f"{delivered:.6g} dBm available into 50 ohm"
            )
        gains.append(float(measure.db20(out_amplitude / emf_amplitude)))
        peaks.append(measure.peak_in(time, stress, start, stop))
        on_peaks.append(measure.peak_in(time, on_switch, start, stop))

    result = {} if safe_only else {"p1db_dbm": measure.compression_point(powers, gains)}
    result["gain_small_db"] = gains[0]
    for power, peak in zip(powers, peaks):
        result[f"vdev_{power_label(power)}_v"] = peak
    safe, reached = measure.crossing_power(powers, peaks, limit)
    if safe_only and not reached:
        raise MeasureError(f"no step reaches {limit:g} V (at most {max(peaks):.4g} V at {powers[-1]:.6g} dBm), "
                           f"so the steps must reach higher powers")
    result["safe_dbm"] = safe
    result["safe_above_steps"] = 0.0 if reached else 1.0
    result["on_switch_max_v"] = max(on_peaks)
    return result


def power_label(power):
    text = f"{abs(power):g}".replace(".", "p")
    return f"{'m' if power < 0 else 'p'}{text}dbm"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="beatank.p1db",
        description="Input 1 dB compression point and the largest safe input from a stepped-power transient.",
    )
    parser.add_argument("file", help="wrdata output with real out, emf, the device-voltage groups and on_switch")
    parser.add_argument("--freq", required=True, type=number, help="tone frequency in Hz")
    parser.add_argument("--powers", required=True, type=numbers,
                        help="available source power of each step in dBm, separated by commas")
    parser.add_argument("--steps", required=True, type=windows,
                        help="analysis window of each step, START:STOP in s, separated by commas")
    parser.add_argument("--limit", type=number, default=DEVICE_LIMIT_V,
                        help=f"terminal-pair voltage that sets safe_dbm (default {DEVICE_LIMIT_V} V)")
    parser.add_argument("--safe-only", action="store_true",
                        help="give the safe input alone, and fail unless a step reaches the limit")
    argv = sys.argv[1:] if argv is None else argv
    args = parser.parse_args(glue_negative(argv, ("--powers",)))
    return run(parser.prog, args.file,
               lambda: figures(args.file, args.freq, args.powers, args.steps, args.limit, args.safe_only))


if __name__ == "__main__":
    sys.exit(main())
