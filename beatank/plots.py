import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from beatank import BeatankError, measure, rx_ac, wrdata

CODES = (0, 128, 255)
STYLE = {"figure.figsize": (5.0, 3.2), "figure.dpi": 100, "font.size": 8}


def runs(root, bench, corner):
    folder = Path(root) / f"beatank.sim.{bench}" / "spec" / bench
    paths = {code: folder / f"{corner}_code_{code}" for code in CODES}
    missing = [str(path) for path in paths.values() if not path.is_dir()]
    if missing:
        raise BeatankError(f"no run folder {', '.join(missing)}; run the bench first")
    return paths


def gain_and_s11(root, corner, out):
    figure_gain, axis_gain = plt.subplots()
    figure_s11, axis_s11 = plt.subplots()
    for code, folder in runs(root, "rx_ac", corner).items():
        table = wrdata.read(folder / "rx_ac.txt", ("out", "pin", "term", "emf"), scale="frequency")
        megahertz = table.scale / 1e6
        gain = measure.db20(table.complex("out") / table.complex("pin"))
        zin = measure.input_impedance(table.complex("term"), table.complex("emf"))
        s11 = measure.db20((zin - measure.REFERENCE_OHMS) / (zin + measure.REFERENCE_OHMS))
        axis_gain.plot(megahertz, gain, label=f"code {code}")
        axis_s11.plot(megahertz, s11, label=f"code {code}")

    axis_gain.set(xlabel="frequency (MHz)", ylabel="gain, pins to tank (dB)", ylim=(-10, 35))
    axis_s11.set(xlabel="frequency (MHz)", ylabel="S11 (dB)", ylim=(-40, 0))
    axis_s11.axvspan(200, 512, color="0.9", zorder=0)
    axis_s11.axhline(-10, color="0.4", linestyle="--", linewidth=0.8)
    for figure, axis, name in ((figure_gain, axis_gain, "gain"), (figure_s11, axis_s11, "s11")):
        axis.grid(True, linewidth=0.3)
        axis.legend()
        figure.tight_layout()
        figure.savefig(Path(out) / f"{name}_{corner}.png")
        plt.close(figure)


def noise_figure(root, corner, out):
    figure, axis = plt.subplots()
    for code, folder in runs(root, "rx_noise", corner).items():
        table = wrdata.read(folder / "nf_sweep.txt", ("nf",), scale="frequency")
        axis.plot(table.scale / 1e6, table.real("nf"), label=f"code {code}")
    axis.axhline(5.5, color="0.4", linestyle="--", linewidth=0.8)
    axis.set(xlabel="frequency (MHz)", ylabel="noise figure (dB)", ylim=(0, 12))
    axis.grid(True, linewidth=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(Path(out) / f"nf_{corner}.png")
    plt.close(figure)


def gain_steps(root, corner, out, code=128):
    figure, axis = plt.subplots()
    folder = runs(root, "gain_steps", corner)[code]
    for step in range(4):
        table = wrdata.read(folder / f"gain_steps_g{step}.txt", ("out", "pin"), scale="frequency")
        gain = measure.db20(table.complex("out") / table.complex("pin"))
        axis.plot(table.scale / 1e6, gain, label=f"g = {step}")
    axis.set(xlabel="frequency (MHz)", ylabel=f"gain, pins to tank, code {code} (dB)", ylim=(-25, 35))
    axis.grid(True, linewidth=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(Path(out) / f"gain_steps_{corner}.png")
    plt.close(figure)


def tuning_curve(root, corner, out):
    folder = Path(root) / "beatank.sim.model" / "spec" / "model" / corner
    table = folder / "model_codes.csv"
    if not table.is_file():
        raise BeatankError(f"no {table}; run the model bench first")
    lines = [line for line in table.read_text().splitlines() if line and not line.startswith("#")]
    header = lines[0].split(",")
    try:
        data = np.array([[float(field or "nan") for field in line.split(",")] for line in lines[1:]])
    except ValueError as err:
        raise BeatankError(f"{table}: {err}") from err
    if data.shape != (256, len(header)):
        raise BeatankError(f"{table} holds {data.shape[0]} codes, not 256")
    code = data[:, header.index("code")]
    centre = data[:, header.index("fc_mhz")]
    step = data[:, header.index("step_pct")]

    # the whole circuit at the same corner, from the model bench's own runs
    points = {}
    for sample in CODES:
        points[sample] = rx_ac.figures(folder / f"rx_ac_code{sample}" / "rx_ac.txt")["fc_mhz"]

    figure, (axis_fc, axis_step) = plt.subplots(2, 1, sharex=True, figsize=(5.0, 4.2))
    axis_fc.plot(code, centre, label="model")
    axis_fc.plot(list(points), list(points.values()), "o", label="transistors")
    axis_fc.axhline(512, color="0.4", linestyle="--", linewidth=0.8)
    axis_fc.axhline(200, color="0.4", linestyle="--", linewidth=0.8)
    axis_fc.set(ylabel="centre frequency (MHz)")
    axis_fc.legend()
    axis_step.plot(code[:-1], step[:-1])
    axis_step.set(xlabel="code", ylabel="step to next code (%)", ylim=(0, None))
    for axis in (axis_fc, axis_step):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(Path(out) / f"tuning_{corner}.png")
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="beatank.plots", description="Datasheet curves from signoff sim runs.")
    parser.add_argument("--runs", default="build/signoff", help="folder that holds the signoff sim runs")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    plt.rcParams.update(STYLE)
    try:
        gain_and_s11(args.runs, args.corner, args.out)
        noise_figure(args.runs, args.corner, args.out)
        tuning_curve(args.runs, args.corner, args.out)
        gain_steps(args.runs, args.corner, args.out)
    except BeatankError as err:
        print(f"{parser.prog}: error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
