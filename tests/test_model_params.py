import pytest

import copy

from sulma.model_measure import (GRID, ParameterError, check, difference_pct, pump_current, read_parameters,
                                 ring_frequency, write_parameters)

PARAMETERS = "tests/cases/model_params_tt.txt"


def lines_without(text, start):
    return "\n".join(line for line in text.splitlines() if not line.startswith(start)) + "\n"


def test_round_trip(tmp_path):
    parameters = read_parameters(PARAMETERS)
    write_parameters(tmp_path / "again.params", parameters)
    assert read_parameters(tmp_path / "again.params") == parameters


def test_comments_and_blank_lines_are_allowed(tmp_path):
    text = open(PARAMETERS).read().replace("cap ", "\n# the loop capacitor\ncap ", 1)
    (tmp_path / "commented.params").write_text(text.replace("\nvdd ", "\nvdd  ", 1) + "\n\n# end\n")
    assert read_parameters(tmp_path / "commented.params") == read_parameters(PARAMETERS)


@pytest.mark.parametrize("start", ["cap ", "corner ", "pump_octave 2", "ring 7 0.9", "bias_settle", "pfd_offset",
                                   "carry", "park_slip"])
def test_missing_line_fails(tmp_path, start):
    path = tmp_path / "missing.params"
    path.write_text(lines_without(open(PARAMETERS).read(), start))
    with pytest.raises(ParameterError):
        read_parameters(path)


@pytest.mark.parametrize("old, new", [
    ("cap ", "cap 2p "),                # a second field
    ("\ncap ", "\ncapacitor "),         # an unknown key
    ("ring 3 0.5 ", "ring 3 0.55 "),    # off the grid
    ("ring 3 0.5 ", "ring 9 0.5 "),     # no such band
    ("pump_octave 1 ", "pump_octave 4 "),
    ("corner tt", "corner typical"),
    ("pfd_gain ", "pfd_gain -"),        # a negative gain
    ("vdd ", "vdd nan #"),
    ("carry 0", "carry 1.2"),           # a carry that no stable line has
    ("park_slip 0", "park_slip 2e-9"),  # a slip of eight periods
])
def test_garbled_line_fails(tmp_path, old, new):
    text = open(PARAMETERS).read()
    assert old in text
    path = tmp_path / "garbled.params"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(ParameterError):
        read_parameters(path)


def test_repeated_line_fails(tmp_path):
    text = open(PARAMETERS).read()
    for line in ("cap 2e-12", "ring 0 0.3 2e9", "pump_octave 0 1"):
        path = tmp_path / "repeated.params"
        path.write_text(text + line + "\n")
        with pytest.raises(ParameterError):
            read_parameters(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ParameterError):
        read_parameters(tmp_path / "none.params")


def test_writer_refuses_an_incomplete_set(tmp_path):
    parameters = read_parameters(PARAMETERS)
    del parameters["ring"][(4, 0.6)]
    with pytest.raises(ParameterError):
        write_parameters(tmp_path / "incomplete.params", parameters)
    assert not (tmp_path / "incomplete.params").exists()
    parameters = read_parameters(PARAMETERS)
    parameters["preset_low"], parameters["preset_high"] = parameters["preset_high"], parameters["preset_low"]
    with pytest.raises(ParameterError):
        check(parameters)


def test_code_law_and_ring_interpolation():
    parameters = read_parameters(PARAMETERS)
    unit, octaves = parameters["pump_unit"], parameters["pump_octave"]
    assert pump_current(parameters, 0) == pytest.approx(35 * unit)
    assert pump_current(parameters, 127) == pytest.approx(66 * unit * octaves[3])
    low, high = parameters["ring"][(2, 0.5)], parameters["ring"][(2, 0.6)]
    assert ring_frequency(parameters, 2, 0.55) == pytest.approx((low + high) / 2)
    # clamped to vdd above it, extended from the last segment between 0.9 V and vdd
    top, below = parameters["ring"][(2, 0.9)], parameters["ring"][(2, 0.8)]
    assert ring_frequency(parameters, 2, 5.0) == pytest.approx(top + (top - below) / 0.1 * (parameters["vdd"] - 0.9))
    assert ring_frequency(parameters, 2, -1.0) == pytest.approx(ring_frequency(parameters, 2, 0.0))
    assert [round(vctrl, 1) for vctrl in GRID] == [0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9]


def test_written_file_says_how_it_was_made(tmp_path):
    write_parameters(tmp_path / "tt.params", read_parameters(PARAMETERS))
    text = (tmp_path / "tt.params").read_text()
    assert "make params" in text and "Do not edit by hand" in text and "carry 0" in text


def test_equal_sets_differ_by_nothing(tmp_path):
    write_parameters(tmp_path / "again.params", read_parameters(PARAMETERS))
    assert difference_pct(read_parameters(tmp_path / "again.params"), read_parameters(PARAMETERS))[0] == 0


def test_a_changed_entry_gives_its_difference():
    committed = read_parameters(PARAMETERS)
    measured = copy.deepcopy(committed)
    measured["ring"][(5, 0.7)] *= 1.03
    assert difference_pct(measured, committed) == (pytest.approx(3.0), "ring 5 0.7")
    measured = copy.deepcopy(committed)
    measured["pump_octave"][2] *= 0.96
    assert difference_pct(measured, committed) == (pytest.approx(4.0), "pump_octave 2")
    # relative to the committed entry, so a rise and a fall of the same size read alike
    measured = copy.deepcopy(committed)
    measured["cap"] = committed["cap"] * 0.98
    assert difference_pct(measured, committed)[0] == pytest.approx(2.0)


def test_an_entry_near_zero_is_taken_against_its_floor():
    committed = read_parameters(PARAMETERS)
    committed["mux_skew"] = 0.0
    measured = copy.deepcopy(committed)
    measured["mux_skew"] = 0.05e-12
    assert difference_pct(measured, committed) == (pytest.approx(5.0), "mux_skew")
    measured["mux_skew"] = -0.05e-12
    assert difference_pct(measured, committed)[0] == pytest.approx(5.0)
    # above its floor an entry is taken against itself
    committed["pfd_offset"], measured["pfd_offset"] = 4e-12, 4.2e-12
    measured["mux_skew"] = 0.0
    assert difference_pct(measured, committed) == (pytest.approx(5.0), "pfd_offset")


def test_the_largest_difference_wins_in_either_order():
    committed = read_parameters(PARAMETERS)
    for first, second in (("cap", "pfd_gain"), ("pfd_gain", "cap")):
        measured = copy.deepcopy(committed)
        measured[first] *= 1.01
        measured[second] *= 1.07
        assert difference_pct(measured, committed) == (pytest.approx(7.0), second)


def test_a_missing_or_extra_key_fails():
    committed = read_parameters(PARAMETERS)
    measured = copy.deepcopy(committed)
    del measured["v2i_settle"]
    with pytest.raises(ParameterError, match="v2i_settle"):
        difference_pct(measured, committed)
    with pytest.raises(ParameterError, match="v2i_settle"):
        difference_pct(committed, measured)
    measured = copy.deepcopy(committed)
    del measured["ring"][(3, 0.4)]
    with pytest.raises(ParameterError, match="ring 3 0.4"):
        difference_pct(measured, committed)


def test_another_corner_or_a_garbled_entry_fails():
    committed = read_parameters(PARAMETERS)
    measured = copy.deepcopy(committed)
    measured["corner"] = "ss"
    with pytest.raises(ParameterError):
        difference_pct(measured, committed)
    measured = copy.deepcopy(committed)
    measured["cap"] = float("nan")
    with pytest.raises(ParameterError):
        difference_pct(measured, committed)
    measured = copy.deepcopy(committed)
    committed["pfd_gain"] = 0.0
    with pytest.raises(ParameterError):
        difference_pct(measured, committed)
