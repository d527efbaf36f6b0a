import argparse
import sys

from beatank.cli import run
from beatank.code_step import centre_settling


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="beatank.code_settle",
        description="Time after each receive-mode code edge until the probed centre settles.",
    )
    parser.add_argument("file", help="centre probes: edge, time after it and centre")
    args = parser.parse_args(argv)
    return run(parser.prog, args.file, lambda: centre_settling(args.file))


if __name__ == "__main__":
    sys.exit(main())
