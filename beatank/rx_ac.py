import argparse
import sys

import numpy as np

from beatank import MeasureError, measure, wrdata
from beatank.cli import run

VECTORS = ("out", "pin", "term", "emf")
BAND = (200e6, 512e6)


def figures(path):
    table = wrdata.read(path, VECTORS, scale="frequency")
    frequency = table.scale
    out, pin, term, emf = (table.complex(name) for name in VECTORS)

    with np.errstate(divide="ignore", invalid="ignore"):
        gain = measure.db20(out / pin)
    if not np.all(np.isfinite(gain)):
        raise MeasureError("out/pin is zero or infinite at some frequency")
    centre, peak_db = measure.peak(frequency, gain)

    # rejection
    try:
        above = measure.gain_at(frequency, gain, 1.2 * centre)
    except MeasureError as err:
        raise MeasureError(f"1.2 fc is beyond the sweep: {err}") from None

    zin = measure.input_impedance(term, emf)

    # one side of the balanced input, so half the differential impedance
    side = measure.pin_impedance(pin, term, emf) / 2
    return {
        "fc_mhz": centre / 1e6,
        "gain_db": peak_db,
        "rej20_db": peak_db - above,
        "s11_db": measure.s11_worst_db(frequency, zin, BAND),
        "rin_ohm": measure.value_at(frequency, side.real, centre),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="beatank.rx_ac", description="Centre, gain, rejection, S11 and input resistance from an AC sweep."
    )
    parser.add_argument("file", help="wrdata output with complex out, pin, term and emf")
    args = parser.parse_args(argv)
    return run(parser.prog, args.file, lambda: figures(args.file))


if __name__ == "__main__":
    sys.exit(main())
