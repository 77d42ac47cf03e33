import math

import pytest

from sulma.edges import MeasureError
from sulma.offset_split import main, read_logs, read_values, summary, table


def write_values(folder, rows):
    (folder / "spec").mkdir(parents=True)
    path = folder / "spec/values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row},tt sample {number},{value},ps,schematic\n"
                                                                for number, (row, value) in enumerate(rows, 1)))
    return path


def write_logs(folder, offsets):
    for number, (low, middle, high) in enumerate(offsets, 1):
        sample = folder / f"spec/mux_mismatch/tt_sample_{number}"
        sample.mkdir(parents=True)
        (sample / "command.log").write_text(f"vctrl 0.6 V: rough zero +1.00 ps\noffset_0p3_ps = {low}\n"
                                            f"lock_skew_0p6_ps = 99\noffset_0p6_ps = {middle}\n"
                                            f"offset_0p9_ps = {high}\noffset_ps = 99\n")


def test_read_logs_takes_each_voltage(tmp_path):
    write_logs(tmp_path, [(1.0, 2.0, 3.0), (-4.0, 5.5, 6.0)])
    assert read_logs(tmp_path, 2) == {"0.3": [1.0, -4.0], "0.6": [2.0, 5.5], "0.9": [3.0, 6.0]}


def test_read_logs_refuses_a_missing_log_or_figure(tmp_path):
    write_logs(tmp_path, [(1.0, 2.0, 3.0)])
    with pytest.raises(MeasureError):
        read_logs(tmp_path, 2)
    (tmp_path / "spec/mux_mismatch/tt_sample_1/command.log").write_text("offset_0p3_ps = 1\noffset_0p6_ps = x\n")
    with pytest.raises(MeasureError):
        read_logs(tmp_path, 1)
    (tmp_path / "spec/mux_mismatch/tt_sample_1/command.log").write_text(
        "offset_0p3_ps = 1\noffset_0p6_ps = 2\noffset_0p6_ps = 3\noffset_0p9_ps = 4\n")
    with pytest.raises(MeasureError):
        read_logs(tmp_path, 1)


def test_summary_gives_the_sigma_at_each_voltage():
    found = summary([2.0, 4.0, 6.0], {"0.3": [1.0, 2.0, 3.0], "0.6": [0.0, 4.0, 8.0]})
    assert found["sigma 0.3 V"] == pytest.approx(1.0)
    assert found["sigma 0.6 V"] == pytest.approx(4.0)
    with pytest.raises(MeasureError):
        summary([2.0, 4.0, 6.0], {"0.3": [1.0, 2.0]})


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
    write_logs(tmp_path / "none", [(1.0, 0.5, -1.0), (3.0, 0.5, 1.0)])
    assert main(["--samples", "2", str(tmp_path / "none")]) == 0
    assert f"| none | 2 | +3.00 | +2.00 | {math.sqrt(2):.2f} | {math.sqrt(2):.2f} | 0.00 | {math.sqrt(2):.2f} |" \
        in capsys.readouterr().out
    assert main(["--samples", "2", str(tmp_path / "none"), str(tmp_path / "pfd")]) == 1
