import argparse
import math
import sys

from beatank import measure, wrdata
from beatank.cli import number, numbers, run


def figures(path, vector, frequencies, start, stop):
    table = wrdata.read(path, [vector], scale="time")
    results = measure.tones(table.scale, table.real(vector), frequencies, start, stop)
    if len(results) == 1:
        labels = [""]
    else:
        labels = [str(index + 1) for index in range(len(results))]

    figures = {}
    for label, (amplitude, phase) in zip(labels, results):
        figures[f"{vector}_amp{label}"] = amplitude
        figures[f"{vector}_phase{label}_deg"] = math.degrees(phase)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="beatank.tones", description="Amplitude and phase of tones in a transient."
    )
    parser.add_argument("file", help="wrdata output of a transient")
    parser.add_argument("--vector", required=True, help="real vector to measure")
    parser.add_argument("--freq", required=True, type=numbers,
                        help="tone frequency in Hz, or several separated by commas")
    parser.add_argument("--start", required=True, type=number, help="window start in s")
    parser.add_argument("--stop", required=True, type=number, help="window stop in s")
    args = parser.parse_args(argv)
    return run(parser.prog, args.file,
               lambda: figures(args.file, args.vector, args.freq, args.start, args.stop))


if __name__ == "__main__":
    sys.exit(main())
