import argparse
import sys

import numpy as np

from beatank import MeasureError, measure, wrdata
from beatank.cli import number, numbers, run

BAND_DB = 0.5


def envelope(time, out, frequency, start, stop, window, stride):
    """Tone amplitude over windows that start at start and end by stop, with the end time of each."""
    ends = np.arange(start + window, stop + 1e-15, stride)
    amplitudes = np.array([measure.tone(time, out, frequency, end - window, end)[0] for end in ends])
    return ends, amplitudes


def settling(time, out, frequency, edge, stop, window, stride, final):
    """Time from edge to the end of the last window whose amplitude lies outside the band round the final value."""
    ends, amplitudes = envelope(time, out, frequency, edge, stop, window, stride)
    final_amplitude = measure.tone(time, out, frequency, stop - final, stop)[0]
    if final_amplitude == 0 or np.any(amplitudes == 0):
        raise MeasureError(f"no tone at {frequency:.6g} Hz after the edge at {edge:.6g} s")
    error = np.abs(measure.db20(amplitudes / final_amplitude))
    outside = np.nonzero(error > BAND_DB)[0]
    end = ends[outside[-1]] if outside.size else ends[0]
    if outside.size and ends[outside[-1]] > stop - final:
        raise MeasureError(f"the tone is still moving in the last {final:.3g} s before {stop:.6g} s")
    return end - edge, final_amplitude


def figures(path, frequency, edges, stop, window, stride, final):
    table = wrdata.read(path, ["out"], scale="time")
    time, out = table.scale, table.real("out")
    bounds = list(edges[1:]) + [stop]
    result = {}
    amplitudes = [measure.tone(time, out, frequency, edges[0] - final, edges[0])[0]]
    for number, (edge, end) in enumerate(zip(edges, bounds), 1):
        settle, amplitude = settling(time, out, frequency, edge, end, window, stride, final)
        result[f"settle{number}_us"] = settle * 1e6
        amplitudes.append(amplitude)
    result["step_settle_us"] = max(result.values())
    for number in range(1, len(amplitudes)):
        result[f"change{number}_db"] = float(measure.db20(amplitudes[number] / amplitudes[number - 1]))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="beatank.step_settle",
        description="Settling of a tone's amplitude after each gain step edge in a transient.",
    )
    parser.add_argument("file", help="wrdata output with real out")
    parser.add_argument("--freq", required=True, type=number, help="tone frequency in Hz")
    parser.add_argument("--edges", required=True, type=numbers, help="times of the gain edges in s, separated by commas")
    parser.add_argument("--stop", required=True, type=number, help="end of the record in s")
    parser.add_argument("--window", type=number, default=20e-9, help="length of each amplitude window in s")
    parser.add_argument("--stride", type=number, default=5e-9, help="step between windows in s")
    parser.add_argument("--final", type=number, default=200e-9,
                        help="length before the next edge over which the final amplitude is taken, in s")
    args = parser.parse_args(argv)
    return run(parser.prog, args.file, lambda: figures(args.file, args.freq, args.edges, args.stop,
                                                       args.window, args.stride, args.final))


if __name__ == "__main__":
    sys.exit(main())
