import argparse
import sys

from beatank import measure, wrdata
from beatank.cli import run


def figures(path):
    table = wrdata.read(path, ("outp", "outn", "pin"), scale="frequency")
    pin = table.complex("pin")
    centres = []
    for name in ("outp", "outn"):
        frequency, _ = measure.peak(table.scale, measure.db20(table.complex(name) / pin))
        centres.append(frequency)
    mean = 0.5 * (centres[0] + centres[1])
    return {
        "fc_p_mhz": centres[0] / 1e6,
        "fc_n_mhz": centres[1] / 1e6,
        "pn_pct": abs(centres[0] - centres[1]) / mean * 100,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="beatank.imbalance", description="Centre of each output alone and their difference."
    )
    parser.add_argument("file", help="wrdata output with complex outp, outn and pin")
    args = parser.parse_args(argv)
    return run(parser.prog, args.file, lambda: figures(args.file))


if __name__ == "__main__":
    sys.exit(main())
