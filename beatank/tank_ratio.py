import argparse
import sys

from beatank import MeasureError, measure, wrdata
from beatank.cli import run


def centre(path):
    table = wrdata.read(path, ("out", "pin"), scale="frequency")
    gain = measure.db20(table.complex("out") / table.complex("pin"))
    frequency, _ = measure.peak(table.scale, gain)
    return frequency


def figures(top_path, bottom_path):
    top, bottom = centre(top_path), centre(bottom_path)
    if top <= bottom:
        raise MeasureError(f"code 0 centre {top / 1e6:.6g} MHz is not above code 255 centre {bottom / 1e6:.6g} MHz")
    return {"fc_code0_mhz": top / 1e6, "fc_code255_mhz": bottom / 1e6, "cap_ratio": (top / bottom) ** 2}


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="beatank.tank_ratio", description="Tank capacitance ratio from the centres at codes 0 and 255."
    )
    parser.add_argument("code0", help="wrdata output at code 0 with complex out and pin")
    parser.add_argument("code255", help="wrdata output at code 255 with complex out and pin")
    args = parser.parse_args(argv)
    return run(parser.prog, args.code0, lambda: figures(args.code0, args.code255))


if __name__ == "__main__":
    sys.exit(main())
