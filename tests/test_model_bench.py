import pytest

from sulma import model_analysis
from sulma.edges import MeasureError
from sulma.model_bench import (NEVER_US, ModelError, cases, compile_model, figures, main, parse_lock, reachable,
                               run_lock)
from sulma.model_measure import read_parameters

CASES = "tests/cases"
STUB = f"{CASES}/model_stub"
PARAMETERS = f"{CASES}/model_params_tt.txt"

LOCKED = """lock_time_s = 6.1e-06
cal_fail = 0
band = 3
preset_code = 12
pump_code = 55
vctrl_lock = 0.55
k_loop = 0.135
runt_count = 0
"""


@pytest.fixture(scope="module")
def simulation(tmp_path_factory):
    return compile_model(STUB, tmp_path_factory.mktemp("model") / "tb_lock.vvp")


def run(fref, k, lock=6e-6):
    return fref, {"lock_time_s": lock, "cal_fail": 0 if lock > 0 else 1, "band": 3, "preset_code": 12,
                  "pump_code": 55, "vctrl_lock": 0.5, "k_loop": k, "runt_count": 0}


def test_runner_passes_its_arguments(simulation):
    low = run_lock(simulation, PARAMETERS, 187.5e6, 0.0)
    high = run_lock(simulation, PARAMETERS, 250e6, 1.2)
    assert low["lock_time_s"] == pytest.approx(5e-6) and low["band"] == 3
    assert high["lock_time_s"] == pytest.approx(6.7e-6) and high["band"] == 5
    forced = run_lock(simulation, PARAMETERS, 250e6, 0.6, band_override=6, cycles=100)
    assert forced["band"] == 6 and forced["k_loop"] == pytest.approx(0.14)


def test_runner_fails_on_a_missing_parameter_file(simulation, tmp_path):
    with pytest.raises(ModelError):
        run_lock(simulation, tmp_path / "none.params", 250e6, 0.6)


def test_compile_needs_tb_lock(tmp_path):
    (tmp_path / "model").mkdir()
    with pytest.raises(ModelError):
        compile_model(tmp_path, tmp_path / "tb_lock.vvp")


def test_lock_lines_must_all_come_once():
    assert parse_lock(LOCKED + "$finish called at 0\n")["pump_code"] == 55
    with pytest.raises(ModelError):
        parse_lock(LOCKED.replace("k_loop = 0.135\n", ""))
    with pytest.raises(ModelError):
        parse_lock(LOCKED + "band = 4\n")
    with pytest.raises(ModelError):
        parse_lock(LOCKED + "lock_count = 3\n")
    with pytest.raises(ModelError):
        parse_lock(LOCKED.replace("band = 3", "band = 3.5"))
    with pytest.raises(ModelError):
        parse_lock(LOCKED.replace("pump_code = 55", "pump_code = 128"))
    with pytest.raises(ModelError):
        parse_lock(LOCKED.replace("k_loop = 0.135", "k_loop = fast"))


def test_worst_figures_in_both_orders():
    runs = [run(187.5e6, 0.126, 7e-6), run(250e6, 0.145, 5e-6), run(250e6, 0.135, 8e-6)]
    for order in (runs, runs[::-1]):
        found = figures(order, 0.0)
        assert found["lock_time_us"] == pytest.approx(8.0)
        assert found["bandwidth_min_mhz"] == pytest.approx(model_analysis.bandwidth(0.126, 187.5e6) / 1e6)
        assert found["bandwidth_max_mhz"] == pytest.approx(model_analysis.bandwidth(0.145, 250e6) / 1e6)
        assert found["peaking_db"] == pytest.approx(0.50, abs=0.01)


def test_carry_reaches_bandwidth_and_peaking():
    runs = [run(187.5e6, 0.126), run(250e6, 0.135)]
    found = figures(runs, -0.3)
    assert found["peaking_db"] == pytest.approx(model_analysis.peaking_db(0.135, -0.3))
    assert found["peaking_db"] > figures(runs, 0.0)["peaking_db"] + 2
    assert found["bandwidth_min_mhz"] == pytest.approx(model_analysis.bandwidth(0.126, 187.5e6, -0.3) / 1e6)


def test_a_lock_that_never_came_fails_the_lock_row():
    found = figures([run(187.5e6, 0.13), run(250e6, 0.2, lock=-1)], 0.0)
    assert found["lock_time_us"] == NEVER_US
    assert found["peaking_db"] == pytest.approx(model_analysis.peaking_db(0.13))
    with pytest.raises(MeasureError):
        figures([run(250e6, 0.2, lock=-1)], 0.0)
    with pytest.raises(MeasureError):
        figures([run(250e6, 2.5)], 0.0)


def test_forced_bands_are_the_neighbours_that_reach():
    parameters = read_parameters(PARAMETERS)
    target = 250e6
    for band in range(8):
        low, high = parameters["ring"][(band, 0.3)], parameters["ring"][(band, 0.9)]
        assert reachable(parameters, band, target) == (low <= 16 * target <= high)
    assert not reachable(parameters, 8, target) and not reachable(parameters, -1, target)
    chosen = next(band for band in range(8) if reachable(parameters, band, target))
    assert all(abs(band - chosen) == 1 and reachable(parameters, band, target)
               for band in cases(parameters, target, chosen))


def committed_folder(tmp_path, change=None):
    """A folder of committed files holding the test set at tt, with one line changed."""
    folder = tmp_path / "committed"
    folder.mkdir(exist_ok=True)
    text = open(PARAMETERS).read()
    if change:
        assert change[0] in text
        text = text.replace(*change, 1)
    (folder / "tt.params").write_text(text)
    return str(folder)


def test_bench_end_to_end_with_the_stand_in(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert main(["--parameters", PARAMETERS, "--model-root", STUB, "--committed", committed_folder(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "lock_time_us = 6.7\n" in printed and "params_difference_pct = 0\n" in printed
    assert "bandwidth_min_mhz = " in printed and "peaking_db = " in printed
    assert read_parameters(tmp_path / "model.params") == read_parameters(PARAMETERS)


def test_bench_prints_how_far_the_committed_file_is(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    folder = committed_folder(tmp_path, ("cap 2.0042e-12", "cap 2.1042e-12"))
    assert main(["--parameters", PARAMETERS, "--model-root", STUB, "--committed", folder]) == 0
    assert "params_difference_pct = 4.75" in capsys.readouterr().out

    # a committed file that is missing or lacks a key stops the bench
    folder = committed_folder(tmp_path, ("carry 0\n", ""))
    assert main(["--parameters", PARAMETERS, "--model-root", STUB, "--committed", folder]) == 1
    assert main(["--parameters", PARAMETERS, "--model-root", STUB, "--committed", str(tmp_path / "none")]) == 1


def test_bench_fails_on_a_garbled_parameter_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    garbled = tmp_path / "garbled.params"
    garbled.write_text(open(PARAMETERS).read().replace("cap ", "cap 2p ", 1))
    assert main(["--parameters", str(garbled), "--model-root", STUB]) == 1
