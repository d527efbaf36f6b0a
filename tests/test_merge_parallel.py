import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("merge_parallel", ROOT / "layout" / "merge_parallel.py")
merge_parallel = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_parallel)


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def count(fields):
    for field in fields:
        if field.startswith("m="):
            return int(field[2:])
    return 1


def test_parallel_devices_merge():
    text, devices, merged = merge_parallel.merge((CASES / "parallel.spice").read_text())
    rows = instances(text)

    assert devices == 9
    assert merged == len(rows) == 6
    assert sum(count(row) for row in rows) == devices

    # fingers written either way round fall into one group with vss as source
    bit0 = [row for row in rows if row[2] == "b0"]
    assert len(bit0) == 1 and bit0[0][1:5] == ["a0", "b0", "vss", "vss"] and count(bit0[0]) == 2

    # the end finger keeps its larger junction on the source side
    bit1 = sorted((row for row in rows if row[2] == "b1"), key=count)
    assert [count(row) for row in bit1] == [1, 2]
    assert "as=3.72" in bit1[1] and "ad=1.98" in bit1[1]


def test_capacitors_and_ports_kept():
    source = (CASES / "parallel.spice").read_text()
    text, _, _ = merge_parallel.merge(source)

    assert [line for line in text.splitlines() if line.startswith("C")] == [
        line for line in source.splitlines() if line.startswith("C")
    ]
    assert ".subckt pair out b0 b1 mid vss" in text
    assert text.rstrip().endswith(".ends pair")


def test_parallel_resistors_kept_apart():
    # the kit's wrapped resistor gives one resistance whatever its m, so each stays its own instance
    source = "\n".join([
        ".subckt hold vmid a7 vss",
        "X0 vmid a7 vss sky130_fd_pr__res_high_po_0p35 l=215",
        "X1 vmid a7 vss sky130_fd_pr__res_high_po_0p35 l=215",
        ".ends hold",
    ])
    text, devices, merged = merge_parallel.merge(source)
    rows = instances(text)

    assert devices == merged == len(rows) == 2
    assert all(count(row) == 1 and "mult=2" not in row for row in rows)


def test_multiplied_device_refused():
    source = "\n".join([".subckt one a b", "X0 a b sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7 m=2", ".ends one"])
    with pytest.raises(merge_parallel.NetlistError):
        merge_parallel.merge(source)


def test_missing_netlist_fails(tmp_path):
    assert merge_parallel.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
