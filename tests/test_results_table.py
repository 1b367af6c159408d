import pytest

from prelna.results_table import main, model_by_corner, worst_by_corner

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


def model_run(tmp_path, corners=("tt", "slow_cold", "slow_hot", "fast_cold"), s21="11.523"):
    for index, corner in enumerate(corners):
        folder = tmp_path / "run" / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"code = 13\nmodel_s11_max_db = -11.{index}\nmodel_nf_db = 11.4\n"
                                            f"model_s21_db = {s21}\ns21_error_db = 0.1\n")
    return tmp_path / "run"


def test_model_figures_by_corner(tmp_path):
    found = model_by_corner(model_run(tmp_path))
    assert found[("s21", "tt")] == 11.523 and found[("s21_stretch", "fast_cold")] == 11.523
    assert found[("s11", "slow_hot")] == -11.2
    assert found[("nf", "slow_cold")] == 11.4
    assert ("p1db", "tt") not in found


def test_model_run_missing_a_corner_or_garbled_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        model_by_corner(model_run(tmp_path / "a", corners=("tt", "slow_cold", "slow_hot")))
    with pytest.raises(ValueError, match="not a 'name = number' line"):
        model_by_corner(model_run(tmp_path / "b", s21="11.5x"))


def test_table_with_the_model_column(tmp_path, capsys):
    schematic = values(tmp_path, [("s21", "tt", 10.9)])
    (tmp_path / "e").mkdir()
    extracted = values(tmp_path / "e", [("s21", "tt", 11.6)])
    assert main([str(schematic), str(extracted), "--model", str(model_run(tmp_path))]) == 0
    line = [text for text in capsys.readouterr().out.splitlines() if text.startswith("| s21 |")][0]
    assert "| 10.9 / 11.6 / 11.52 |" in line


def test_rst_table(tmp_path, capsys):
    schematic = values(tmp_path, [("s21", "tt", 10.9)])
    assert main([str(schematic), str(schematic), "--rst"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:4] == [".. list-table::", "   :header-rows: 1", "", "   * - Row"]
    start = lines.index("   * - s21")
    assert lines[start + 1:start + 3] == ["     - at least 10 dB", "     - 10.9 / 10.9"]
