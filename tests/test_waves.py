import numpy as np
import pytest

from analysis.waves import read_wrdata
from conftest import format_wrdata

NAMES = ["time", "v(ref)", "v(div)", "i(vdd)"]


def good_columns():
    time = np.array([0.0, 1e-12, 2.5e-12, 4e-12])
    return [time, time * 1e11, -time * 1e11, np.full(4, -1.2e-3)]


def test_reads_columns_by_name(write_wrdata):
    path = write_wrdata(format_wrdata(NAMES, good_columns()))
    waves = read_wrdata(path, ["V(DIV)", "i(vdd)"])
    assert list(waves) == NAMES
    np.testing.assert_allclose(waves["time"], good_columns()[0])
    np.testing.assert_allclose(waves["v(div)"], good_columns()[2])
    assert waves["i(vdd)"][0] == pytest.approx(-1.2e-3)


def test_missing_vector_names_it(write_wrdata):
    path = write_wrdata(format_wrdata(NAMES, good_columns()))
    with pytest.raises(ValueError, match=r"wave.txt:1: missing v\(out\)"):
        read_wrdata(path, ["v(out)"])


def test_missing_file(tmp_path):
    with pytest.raises(ValueError, match="nothere.txt"):
        read_wrdata(tmp_path / "nothere.txt")


@pytest.mark.parametrize("text, where", [
    ("", ":1: empty"),
    (" time            v(a)            \n", ":1: header only"),
    (" 0.0  1.0\n 1e-12  2.0\n", ":1: no header"),
    (" time   time   v(a)\n 0 0 1\n", ":1: repeated"),
    (" v(a)   v(b)\n 0 1\n 1 2\n", ":1: first column"),
    (" time  v(a)\n 0  1\n 1e-12  1.0e-0x\n 2e-12  1\n", ":3: cannot parse '1.0e-0x'"),
    (" time  v(a)\n 0  1\n 1e-12\n 2e-12  1\n", ":3: expected 2 columns"),
    (" time  v(a)\n 0  1\n 1e-12  2\n 1e-12  3\n", ":4: time does not increase"),
    (" time  v(a)\n 0  1\n 2e-12  2\n 1e-12  3\n", ":4: time does not increase"),
    (" time  v(a)\n 0  1\n\n 1e-12  nan\n", ":4: v\\(a\\) is nan"),
    (" time  v(a)\n 0  1\n", ":2: fewer than two"),
])
def test_bad_input_fails_with_line(write_wrdata, text, where):
    path = write_wrdata(text)
    with pytest.raises(ValueError, match=f"wave.txt{where}"):
        read_wrdata(path)
