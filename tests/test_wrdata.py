import subprocess
import sys
from pathlib import Path

import pytest

from beatank import DataError, rx_ac, rx_tran, tones, wrdata

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
HEADER = " time           out           \n"


def test_truncated_file():
    with pytest.raises(DataError, match=r"truncated\.dat: line \d+ has a different number of fields .*cut short"):
        wrdata.read(CASES / "truncated.dat", ["out"], scale="time")


def test_truncated_file_command():
    result = subprocess.run(
        [sys.executable, "-m", "beatank.tones", str(CASES / "truncated.dat"),
         "--vector", "out", "--freq", "300meg", "--start", "20n", "--stop", "110n"],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert result.returncode != 0
    assert result.stdout == ""
    assert "truncated.dat" in result.stderr and "cut short" in result.stderr


def test_cut_inside_last_number(tmp_path):
    # "e-01" cut to "e-0" still parses, so only the missing line end shows it
    text = (CASES / "two_tone.dat").read_text()
    path = tmp_path / "cut.dat"
    path.write_text(text[:-3])
    with pytest.raises(DataError, match="no line end"):
        wrdata.read(path, ["out"])


def test_empty_file():
    with pytest.raises(DataError, match=r"empty\.dat: file is empty"):
        wrdata.read(CASES / "empty.dat")
    assert rx_ac.main([str(CASES / "empty.dat")]) != 0


def test_missing_vector(capsys):
    with pytest.raises(DataError, match="no vector 'pin'"):
        wrdata.read(CASES / "two_tone.dat", ["out", "pin"], scale="time")
    assert rx_tran.main([str(CASES / "two_tone.dat"), "--freq", "300meg", "--start", "20n", "--stop", "110n"]) != 0
    assert "no vector 'pin'" in capsys.readouterr().err


def test_missing_file():
    with pytest.raises(DataError, match="no such file"):
        wrdata.read(CASES / "absent.dat")


@pytest.mark.parametrize("text, pattern", [
    (" time  out  pin\n 0 1\n 1 2\n 2 3\n", "line 2 has a different number of fields"),
    (HEADER + " 0 1\n 1 x\n 2 3\n", "line 3, column 2 .out.: 'x' is not a finite number"),
    (HEADER + " 0 1\n 1 nan\n 2 3\n", "'nan' is not a finite number"),
    (HEADER + " 0 1\n 2 2\n 1 3\n", "time does not increase at line 4"),
    (HEADER + " 0 1\n 1 2\n 1 3\n", "printed precision"),
    (HEADER + " 0 1\n 1 2\n", "2 data rows, at least 3"),
    (" 0 1\n 1 2\n 2 3\n", "set wr_vecnames"),
    (" time out time pin\n 0 1 0 1\n 1 2 1 2\n 2 3 2 3\n", "set wr_singlescale"),
    (" frequency out out\n 1 1 0\n 2 2 0\n 3 3 0\n", "scale is 'frequency', 'time' is needed"),
])
def test_malformed(tmp_path, text, pattern):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(DataError, match=pattern):
        wrdata.read(path, ["out"], scale="time")


def test_complex_pairs(tmp_path):
    path = tmp_path / "ac.dat"
    path.write_text(" frequency out out emf emf\n 1 1 2 1 0\n 2 3 4 1 0\n 3 5 6 1 0\n")
    table = wrdata.read(path, ["out", "emf"], scale="frequency")
    assert list(table.complex("out")) == [1 + 2j, 3 + 4j, 5 + 6j]
    with pytest.raises(DataError, match="complex, a real one"):
        table.real("out")
    assert tones.main([str(path), "--vector", "out", "--freq", "1", "--start", "1", "--stop", "3"]) != 0
