import argparse
import sys

from beatank import MeasureError, measure, wrdata
from beatank.cli import glue_negative, number, numbers, run, windows

VECTORS = ("out", "emf")
LEVEL_TOLERANCE_DB = 0.2


def figures(path, frequency, powers, steps):
    if len(powers) != len(steps):
        raise MeasureError(f"{len(powers)} powers but {len(steps)} step windows")
    table = wrdata.read(path, VECTORS, scale="time")
    time = table.scale
    out, emf = (table.real(name) for name in VECTORS)

    gains = []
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

    return {
        "p1db_dbm": measure.compression_point(powers, gains),
        "gain_small_db": gains[0],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="beatank.p1db", description="Input 1 dB compression point from a stepped-power transient."
    )
    parser.add_argument("file", help="wrdata output with real out and emf")
    parser.add_argument("--freq", required=True, type=number, help="tone frequency in Hz")
    parser.add_argument("--powers", required=True, type=numbers,
                        help="available source power of each step in dBm, separated by commas")
    parser.add_argument("--steps", required=True, type=windows,
                        help="analysis window of each step, START:STOP in s, separated by commas")
    argv = sys.argv[1:] if argv is None else argv
    args = parser.parse_args(glue_negative(argv, ("--powers",)))
    return run(parser.prog, args.file, lambda: figures(args.file, args.freq, args.powers, args.steps))


if __name__ == "__main__":
    sys.exit(main())
