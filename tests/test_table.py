from pathlib import Path

import numpy as np
import pytest

from prelna.table import MeasurementError, check_trace, read_table, read_values

CASES = Path(__file__).parent / "cases"

GOOD = """\
 time            v(det_out)      v(code4)
 0.00000000e+00  6.00000000e-01  0.00000000e+00
 1.00000000e-09  6.10000000e-01  1.80000000e+00
 2.00000000e-09  6.20000000e-01  1.80000000e+00
"""


def write(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    return path


def test_reads_requested_columns_in_any_case(tmp_path):
    table = read_table(write(tmp_path, GOOD), ["V(DET_OUT)", "v(code4)"])
    assert list(table) == ["time", "V(DET_OUT)", "v(code4)"]
    assert table["time"] == pytest.approx([0, 1e-9, 2e-9])
    assert table["V(DET_OUT)"] == pytest.approx([0.60, 0.61, 0.62])
    assert table["v(code4)"] == pytest.approx([0, 1.8, 1.8])


def test_complex_vector_is_a_pair_of_columns():
    table = read_table(CASES / "ac_wrdata.txt", ["v(rfin)", "v(emf)"])
    assert table["frequency"] == pytest.approx([2.40e9, 2.44e9, 2.48e9])
    assert np.iscomplexobj(table["v(rfin)"])
    assert table["v(rfin)"][1] == pytest.approx(5.10227600e-01 + 1.44050706e-02j)
    assert table["v(emf)"] == pytest.approx([1, 1, 1])


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n\n", "empty"),
    (" time v(det_out)\n", "no data"),
    (" 0.0 0.6\n 1e-9 0.6\n", "wr_vecnames"),
    (GOOD.replace(" v(det_out)", " v(det)"), "no vector v\\(det_out\\)"),
    (GOOD + " 3.0e-09 6.3e-01\n", "line 5: 2 fields where the header names 3"),
    (GOOD[:GOOD.rindex("  1.8")] + "\n", "line 4: 2 fields"),
    (GOOD[:-6], "line 4 has no line end: the file is truncated"),
    (GOOD.replace("6.10000000e-01", "6.1000O000e-01"), "line 3: '6.1000O000e-01' is not a number"),
    (GOOD.replace("6.10000000e-01", "nan"), "line 3: v\\(det_out\\) is nan"),
    (GOOD.replace("1.80000000e+00\n 2", "inf\n 2"), "v\\(code4\\) is inf"),
    (GOOD.replace("2.00000000e-09", "1.00000000e-09"), "line 4: time 1e-09 does not increase"),
])
def test_bad_table_fails(tmp_path, text, message):
    with pytest.raises(MeasurementError, match=message):
        read_table(write(tmp_path, text), ["v(det_out)"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_table(tmp_path / "absent.txt", ["v(det_out)"])


@pytest.mark.parametrize("scale, trace, message", [
    ([0.0], [1.0], "at least two"),
    ([0.0, 1.0, 1.0], [1.0, 2.0, 3.0], "increase"),
    ([0.0, 1.0, 2.0], [1.0, 2.0], "does not match"),
    ([0.0, 1.0, 2.0], [1.0, np.nan, 3.0], "NaN"),
])
def test_bad_trace_fails(scale, trace, message):
    with pytest.raises(MeasurementError, match=message):
        check_trace(scale, trace)


def test_read_values(tmp_path):
    path = tmp_path / "values.txt"
    path.write_text("load_op = 0.722931\nidd_op = -0.0113271\n")
    assert read_values(path, ["load_op", "idd_op"]) == {"load_op": 0.722931, "idd_op": -0.0113271}


@pytest.mark.parametrize("text, message", [
    ("load_op = 0.72\n", "missing idd_op"),
    ("load_op = 0.72\nidd_op = -2.42152Note: Starting\n", "not a 'name = number'"),
    ("load_op = 0.72\nidd_op = \n", "not a 'name = number'"),
    ("load_op = 0.72\nidd_op = -0.01\nload_op = 0.7\n", "twice"),
    ("load_op = 0.72\nidd_op = nan\n", "not finite"),
])
def test_read_values_bad_input_fails(tmp_path, text, message):
    path = tmp_path / "values.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        read_values(path, ["load_op", "idd_op"])


def test_read_values_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_values(tmp_path / "none.txt", ["load_op"])
