import math

import pytest

from sulma.edges import MeasureError
from sulma.offset_split import main, read_values, summary, table


def write_values(folder, rows):
    (folder / "spec").mkdir(parents=True)
    path = folder / "spec/values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row},tt sample {number},{value},ps,schematic\n"
                                                                for number, (row, value) in enumerate(rows, 1)))
    return path


def test_read_values_takes_the_offset_row_only(tmp_path):
    path = write_values(tmp_path, [("injection_offset", 12.5), ("other_row", 99), ("injection_offset", -3.25)])
    assert read_values(path, 2) == [12.5, -3.25]


def test_read_values_refuses_missing_short_and_garbled_input(tmp_path):
    with pytest.raises(MeasureError):
        read_values(tmp_path / "no_such.csv", 2)
    short = write_values(tmp_path / "short", [("injection_offset", 1.0)])
    with pytest.raises(MeasureError):
        read_values(short, 2)
    garbled = write_values(tmp_path / "garbled", [("injection_offset", 1.0), ("injection_offset", "failed")])
    with pytest.raises(MeasureError):
        read_values(garbled, 2)
    infinite = write_values(tmp_path / "infinite", [("injection_offset", 1.0), ("injection_offset", "inf")])
    with pytest.raises(MeasureError):
        read_values(infinite, 2)


def test_summary_known_answer():
    found = summary([2.0, 4.0, 6.0])
    assert found["samples"] == 3
    assert found["mean"] == pytest.approx(4.0)
    assert found["sigma"] == pytest.approx(2.0)
    assert found["worst"] == 6.0
    # a factor of two in every figure doubles mean and sigma
    doubled = summary([4.0, 8.0, 12.0])
    assert doubled["sigma"] == pytest.approx(2 * found["sigma"])


def test_summary_worst_keeps_its_sign_in_both_orders():
    assert summary([3.0, -8.0, 5.0])["worst"] == -8.0
    assert summary([5.0, -8.0, 3.0][::-1])["worst"] == -8.0
    assert summary([-3.0, 8.0])["worst"] == 8.0
    assert summary([8.0, -3.0])["mean"] == pytest.approx(2.5)


def test_summary_needs_two_samples():
    with pytest.raises(MeasureError):
        summary([1.0])
    with pytest.raises(MeasureError):
        summary([])


def test_table_lists_every_setting_in_order():
    text = table({"none": summary([1.0, 3.0]), "pfd": summary([-2.0, 0.0])})
    lines = text.splitlines()
    assert lines[2] == f"| none | 2 | +3.00 | +2.00 | {math.sqrt(2):.2f} |"
    assert lines[3].startswith("| pfd | 2 | -2.00 | -1.00 |")


def test_main_prints_the_table_and_fails_on_a_missing_run(tmp_path, capsys):
    write_values(tmp_path / "none", [("injection_offset", 1.0), ("injection_offset", 3.0)])
    assert main(["--samples", "2", str(tmp_path / "none")]) == 0
    assert "| none | 2 | +3.00 |" in capsys.readouterr().out
    assert main(["--samples", "2", str(tmp_path / "none"), str(tmp_path / "pfd")]) == 1
