import argparse
import sys

from beatank import measure, wrdata
from beatank.cli import run
from beatank.rx_ac import BAND

VECTORS = ("term", "emf")


def figures(path):
    table = wrdata.read(path, VECTORS, scale="frequency")
    term, emf = (table.complex(name) for name in VECTORS)
    zin = measure.input_impedance(term, emf)
    return {"s11_db": measure.s11_worst_db(table.scale, zin, BAND)}


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="beatank.cg_alone", description="Worst S11 over the band of the input stage alone."
    )
    parser.add_argument("file", help="wrdata output with complex term and emf")
    args = parser.parse_args(argv)
    return run(parser.prog, args.file, lambda: figures(args.file))


if __name__ == "__main__":
    sys.exit(main())
