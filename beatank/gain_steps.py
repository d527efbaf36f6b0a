import argparse
import sys

import numpy as np

from beatank import MeasureError, rx_ac
from beatank.cli import run

STEPS = (0, 1, 2, 3)
STEP_DB = 20 * np.log10(2)


def figures(paths):
    steps = [rx_ac.figures(path) for path in paths]
    full = steps[0]
    if full["gain_db"] <= max(step["gain_db"] for step in steps[1:]):
        raise MeasureError("a lower gain step is not below full gain")

    result = {}
    for number, step in zip(STEPS, steps):
        result[f"gain_g{number}_db"] = step["gain_db"]
        result[f"fc_g{number}_mhz"] = step["fc_mhz"]
    gaps = [abs(full["gain_db"] - step["gain_db"] - STEP_DB * number) for number, step in zip(STEPS, steps)]
    shifts = [abs(step["fc_mhz"] / full["fc_mhz"] - 1) * 100 for step in steps]
    result.update({
        "step_gap_db": max(gaps),
        "fc_shift_pct": max(shifts),
        "s11_db": max(step["s11_db"] for step in steps),
        "rej20_db": min(step["rej20_db"] for step in steps),
    })
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="beatank.gain_steps",
        description="Each gain step's gain, centre, rejection and S11 from four AC sweeps, against full gain.",
    )
    parser.add_argument("files", nargs=len(STEPS), help="wrdata outputs at steps 0 to 3, each as rx_ac writes it")
    args = parser.parse_args(argv)
    return run(parser.prog, args.files[0], lambda: figures(args.files))


if __name__ == "__main__":
    sys.exit(main())
