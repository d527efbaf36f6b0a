import argparse
import re
import sys

from beatank import BeatankError, MeasureError

SCALE_SUFFIXES = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3,
    "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)


def number(text):
    """A number, with an optional SPICE scale suffix (320meg, 1.5u)."""
    match = NUMBER.match(text.strip())
    if not match:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number")
    suffix = (match.group(2) or "").lower()
    return float(match.group(1)) * SCALE_SUFFIXES.get(suffix, 1.0)


def numbers(text):
    return [number(field) for field in text.split(",") if field.strip()]


def windows(text):
    result = []
    for field in text.split(","):
        parts = field.split(":")
        if len(parts) != 2:
            raise argparse.ArgumentTypeError(f"'{field}' is not a window START:STOP")
        result.append((number(parts[0]), number(parts[1])))
    return result


def glue_negative(argv, options):
    # argparse takes "-40,-30" for an option, so join it to its option
    argv = list(argv)
    glued = []
    index = 0
    while index < len(argv):
        if argv[index] in options and index + 1 < len(argv):
            glued.append(f"{argv[index]}={argv[index + 1]}")
            index += 2
        else:
            glued.append(argv[index])
            index += 1
    return glued


def run(program, path, compute):
    """Print the figures that compute returns, or the error, and give the exit code."""
    try:
        figures = compute()
    except BeatankError as err:
        message = f"{path}: {err}" if isinstance(err, MeasureError) else str(err)
        print(f"{program}: error: {message}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.7g}")
    return 0
