import math
import pathlib

import pytest

from harko import model_run

ROOT = pathlib.Path(__file__).resolve().parent.parent
TT = ROOT / "tests" / "cases" / "model_tt.txt"
T_REF_NS = 1000.0 / 6.0


@pytest.fixture(scope="module")
def tt_figures(tmp_path_factory):
    return model_run.run_model(model_run.read_parameters(TT), tmp_path_factory.mktemp("model"))


def test_every_figure_is_finite(tt_figures):
    for name in model_run.FIGURES:
        assert math.isfinite(tt_figures[name]), name


def test_rate_ratio(tt_figures):
    assert 9.0 < tt_figures["ratio_pct"] < 13.0
    assert 9.0 < tt_figures["ratio_cal_pct"] < 13.0


def test_supply_power_falls_with_rate(tt_figures):
    powers = [tt_figures[f"psup_{rate}k_uw"] for rate in (3000, 1500, 750, 300)]
    assert all(later < earlier for earlier, later in zip(powers, powers[1:])), powers
    assert powers[-1] > 14.5


@pytest.mark.parametrize("label, target", [("m10", -10.0), ("m7", -7.0), ("m4", -4.0)])
def test_calibrated_power_near_target(tt_figures, label, target):
    assert abs(tt_figures[f"pcal_{label}_dbm"] - target) <= 1.5
    assert 1 <= tt_figures[f"code_{label}"] <= 15


def test_codes_rise_with_target(tt_figures):
    assert tt_figures["code_m10"] < tt_figures["code_m7"] < tt_figures["code_m4"] == 6


def test_code15_power(tt_figures):
    assert tt_figures["pout15_dbm"] > tt_figures["pcal_m4_dbm"]


def test_first_pulse_after_enable(tt_figures):
    # en 1 ns after edge 0, the first slot at edge 10
    assert 9 * T_REF_NS < tt_figures["t_first_ns"] < 10 * T_REF_NS + 1.0


def test_missing_parameter_is_refused(tmp_path):
    parameters = model_run.read_parameters(TT)
    del parameters["idle_uw"]
    with pytest.raises(model_run.ModelError, match="idle_uw"):
        model_run.run_model(parameters, tmp_path)


def test_model_stops_on_a_missing_plusarg(tmp_path):
    image = tmp_path / "top.vvp"
    model_run.compile_bench([model_run.RTL, model_run.MODEL, model_run.TOP], "harko_model_top", image, tmp_path)
    arguments = [argument for argument in model_run.plusargs(model_run.read_parameters(TT))
                 if not argument.startswith("+t_wake_ns=")]
    with pytest.raises(model_run.ModelError, match="vvp failed"):
        model_run.run_image(image, arguments, tmp_path, tmp_path / "top.log")
    assert "t_wake_ns" in (tmp_path / "top.log").read_text()


def test_unparsed_figure_line():
    with pytest.raises(model_run.ModelError):
        model_run.parse_figures("ratio_pct = nan")
    with pytest.raises(model_run.ModelError):
        model_run.parse_figures("ratio_pct = 12 %")
