import argparse
import sys

from beatank import MeasureError, measure, wrdata
from beatank.cli import number, run, windows

BAND = (120e6, 800e6)


def figures(path, count, window, rx_stop, osc_span=None, divide=4):
    table = wrdata.read(path, ("out", "pin"), scale="time")
    centre, _ = measure.impulse_peak(table.scale, table.real("out"), table.real("pin"), table.scale[0], rx_stop, BAND)
    if count < 0 or count != int(count):
        raise MeasureError(f"the count {count:g} is not a whole number")
    counted = divide * count / window
    result = {
        "fc_mhz": centre / 1e6,
        "f_count_mhz": counted / 1e6,
        "count_err_pct": abs(counted - centre) / centre * 100,
    }

    # test-mode frequency from the tank itself, over a span that ends before
    # the record does, to give the offset from the receive centre with its sign
    if osc_span is not None:
        before_start, before_stop = osc_span
        end = table.scale[-1]
        oscillation = measure.oscillation_frequency(table.scale, table.real("out"), end - before_start, end - before_stop)
        result["f_osc_mhz"] = oscillation / 1e6
        result["osc_offset_pct"] = (oscillation / centre - 1) * 100
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="beatank.selftest",
        description="Receive centre from an impulse response and the error of a test-mode count against it.",
    )
    parser.add_argument("file", help="wrdata output with real out and pin, receive mode up to --rx-stop")
    parser.add_argument("--count", required=True, type=number, help="osc_clk edges counted in the window")
    parser.add_argument("--window", required=True, type=number, help="window length in s")
    parser.add_argument("--rx-stop", required=True, type=number, help="end of the receive-mode record in s")
    parser.add_argument(
        "--osc-span", type=windows,
        help="test-mode span for the oscillation frequency, as times before the record's end, EARLY:LATE",
    )
    args = parser.parse_args(argv)
    span = args.osc_span[0] if args.osc_span else None
    return run(parser.prog, args.file, lambda: figures(args.file, args.count, args.window, args.rx_stop, span))


if __name__ == "__main__":
    sys.exit(main())
