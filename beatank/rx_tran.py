import argparse
import sys

from beatank import MeasureError, measure, wrdata
from beatank.cli import number, run

VECTORS = ("out", "pin", "supply_power")


def figures(path, frequency, start, stop):
    table = wrdata.read(path, VECTORS, scale="time")
    time = table.scale
    out, pin, power = (table.real(name) for name in VECTORS)

    out_amplitude = measure.tone(time, out, frequency, start, stop)[0]
    pin_amplitude = measure.tone(time, pin, frequency, start, stop)[0]
    if pin_amplitude == 0 or out_amplitude == 0:
        raise MeasureError(f"no tone at {frequency:.6g} Hz on {'pin' if pin_amplitude == 0 else 'out'}")

    power_w = measure.mean(time, power, start, stop)
    if power_w <= 0:
        raise MeasureError(
            f"mean supply_power is {power_w:.4g} W; power drawn from the supply must be positive"
        )
    return {
        "gain_db": float(measure.db20(out_amplitude / pin_amplitude)),
        "power_mw": power_w * 1e3,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="beatank.rx_tran", description="Tone gain and mean supply power from a transient."
    )
    parser.add_argument("file", help="wrdata output with real out, pin and supply_power")
    parser.add_argument("--freq", required=True, type=number, help="tone frequency in Hz")
    parser.add_argument("--start", required=True, type=number, help="window start in s")
    parser.add_argument("--stop", required=True, type=number, help="window stop in s")
    args = parser.parse_args(argv)
    return run(parser.prog, args.file, lambda: figures(args.file, args.freq, args.start, args.stop))


if __name__ == "__main__":
    sys.exit(main())
