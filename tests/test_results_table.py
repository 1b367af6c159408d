import pytest

from prelna.results_table import main, worst_by_corner

SPECS = {"s21": {"min": 10}, "nf": {"max": 7}, "trim_code": {"min": 1, "max": 30}}


def values(tmp_path, rows):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},,x\n"
                                                            for row, where, value in rows))
    return path


@pytest.mark.parametrize("first, second", [(12.0, 9.0), (9.0, 12.0)])
def test_least_gain_is_worst_in_either_order(tmp_path, first, second):
    found = worst_by_corner(values(tmp_path, [("s21", "tt", first), ("s21", "tt_sample_2", second)]), SPECS)
    assert found[("s21", "tt")] == 9.0


@pytest.mark.parametrize("first, second", [(6.5, 7.5), (7.5, 6.5)])
def test_most_noise_is_worst_in_either_order(tmp_path, first, second):
    found = worst_by_corner(values(tmp_path, [("nf", "slow_hot", first), ("nf", "slow_hot", second)]), SPECS)
    assert found[("nf", "slow_hot")] == 7.5


@pytest.mark.parametrize("first, second", [(29.0, 3.0), (3.0, 29.0)])
def test_code_nearest_an_end_is_worst(tmp_path, first, second):
    found = worst_by_corner(values(tmp_path, [("trim_code", "fast_cold", first),
                                              ("trim_code", "fast_cold", second)]), SPECS)
    assert found[("trim_code", "fast_cold")] == 29.0


def test_source_resistance_and_sample_fold_into_their_corner(tmp_path):
    found = worst_by_corner(values(tmp_path, [("nf", "tt rsource=25", 6.0), ("nf", "tt rsource=100 sample 8", 6.9),
                                              ("nf", "fast_cold rsource=25", 9.0)]), SPECS)
    assert found[("nf", "tt")] == 6.9 and found[("nf", "fast_cold")] == 9.0


def test_corners_kept_apart(tmp_path):
    found = worst_by_corner(values(tmp_path, [("nf", "slow_cold", 6.0), ("nf", "slow_hot", 8.0)]), SPECS)
    assert found[("nf", "slow_cold")] == 6.0 and found[("nf", "slow_hot")] == 8.0


def test_garbled_or_missing_values_fail(tmp_path, capsys):
    garbled = values(tmp_path, [("nf", "tt", "seven")])
    assert main([str(garbled), str(garbled)]) == 1
    assert main([str(tmp_path / "none.csv"), str(garbled)]) == 1
    assert "results_table:" in capsys.readouterr().err
