"""Reference-current ratings table"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))

import ratings  # noqa: E402

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def write_run(folder, current, rows):
    table = folder / f"ratings_{current}" / "spec" / "table.md"
    table.parent.mkdir(parents=True)
    table.write_text(HEADER + "".join(f"| {name} | at least 9 | {worst} | dB | {where} | 1 | 2 | {status} |\n"
                                      for name, worst, where, status in rows))
    return table.parents[1]


def test_ratings_name_the_currents_where_every_row_holds(tmp_path):
    low = write_run(tmp_path, "180u", [("S21", "8.9", "slow_cold", "missed"), ("NF", "4.1", "fast_hot", "met")])
    high = write_run(tmp_path, "220u", [("S21", "11.2", "slow_cold", "met"), ("NF", "4.4", "fast_hot", "met")])
    for order in ([low, high], [high, low]):
        table, held = ratings.ratings(order)
        assert held == [220.0]
        lines = table.splitlines()
        assert lines[0] == "| Row | Limit | 180 uA | 220 uA |"
        assert lines[2] == "| S21 | at least 9 dB | 8.9 at slow_cold (missed) | 11.2 at slow_cold |"


def test_a_missed_stretch_row_does_not_narrow_the_rating(tmp_path):
    first = write_run(tmp_path, "180u", [("S21", "11.0", "typical", "met"), ("GD", "23.4", "slow_cold", "missed (stretch)")])
    second = write_run(tmp_path, "220u", [("S21", "8.9", "slow_cold", "missed"), ("GD", "15.0", "typical", "met (stretch)")])
    assert ratings.ratings([first, second])[1] == [180.0]


def test_ratings_fail_on_a_missing_or_garbled_table(tmp_path):
    good = write_run(tmp_path, "200u", [("S21", "11.0", "typical", "met")])
    with pytest.raises(ValueError, match="missing"):
        ratings.ratings([good, tmp_path / "ratings_240u"])
    garbled = write_run(tmp_path, "160u", [("S21", "11.0", "typical", "met")])
    (garbled / "spec" / "table.md").write_text(HEADER.replace("Worst", "Best") + "| S21 | x | 1 | dB | t | 1 | 2 | met |\n")
    with pytest.raises(ValueError, match="columns"):
        ratings.ratings([good, garbled])


def test_ratings_refuse_runs_of_other_rows(tmp_path):
    first = write_run(tmp_path, "180u", [("S21", "11.0", "typical", "met")])
    second = write_run(tmp_path, "220u", [("NF", "4.0", "typical", "met")])
    with pytest.raises(ValueError, match="other rows"):
        ratings.ratings([first, second])


def test_ratings_read_the_current_from_the_folder_name():
    assert ratings.current_ua("ratings_180u") == 180.0
    with pytest.raises(ValueError):
        ratings.current_ua("ratings_typical")
