import math

import numpy as np
import pytest

from measure.common import MeasureError
from model import bench, characterise


def test_switching_factor_limits():
    assert characterise.switching_factor(200.0) == pytest.approx(2 / math.pi, rel=1e-3)
    assert characterise.switching_factor(1e-3) == pytest.approx(0.5e-3, rel=1e-4)
    assert characterise.switching_factor(2.0) < characterise.switching_factor(4.0) < 2 / math.pi


def test_sweep_fit_recovers_cubic():
    drive = np.linspace(-characterise.SWEEP, characterise.SWEEP, 121)
    curve = 0.7 + 5.0 * drive - 30.0 * drive ** 3
    span, fits = characterise.sweep_fits(drive, {"out": curve})
    assert span == pytest.approx(characterise.SWEEP)
    coefficients, residual = fits["out"]
    assert coefficients[1] == pytest.approx(5.0, rel=1e-6)
    assert coefficients[3] == pytest.approx(-30.0, rel=1e-6)
    assert residual < 1e-9


def test_sweep_fit_narrows_on_clipping():
    drive = np.linspace(-characterise.SWEEP, characterise.SWEEP, 121)
    clipped = np.clip(40.0 * drive, -0.5, 0.5)
    span, fits = characterise.sweep_fits(drive, {"out": clipped})
    assert span < characterise.SWEEP
    assert fits["out"][0][1] == pytest.approx(40.0, rel=1e-3)


def test_sweep_fit_fails_on_a_step():
    drive = np.linspace(-characterise.SWEEP, characterise.SWEEP, 121)
    with pytest.raises(MeasureError, match="no span"):
        characterise.sweep_fits(drive, {"out": np.sign(drive + 1e-4)})


def test_flat_sweep_fails():
    drive = np.linspace(-characterise.SWEEP, characterise.SWEEP, 121)
    with pytest.raises(MeasureError, match="does not move"):
        characterise.sweep_fits(drive, {"out": np.full_like(drive, 0.7)})


def test_golden_minimum():
    assert characterise.golden_minimum(lambda x: (x - 1.37) ** 2, 0.5, 4.0) == pytest.approx(1.37, abs=1e-6)


def test_model_library_cards():
    values = {"g1": 0.01, "g3": -0.03, "n": 1.4}
    text = characterise.model_library({"i": values, "q": dict(values, n=1.5)})
    assert ".subckt iq_core_model rfp rfn vb lo_ip lo_in lo_qp lo_qn if_i if_q en vdd gnd" in text
    assert "ni rfp rfn vb lo_ip lo_in if_i vdd gnd wasiq_core_i" in text
    assert "nq rfp rfn vb lo_qp lo_qn if_q vdd gnd wasiq_core_q" in text
    assert ".model wasiq_core_q wasiq_core g1=0.01 g3=-0.03 n=1.5" in text


def test_conv_body_swaps_only_the_core():
    body = bench.conv_body(True)
    assert "iq_core_model" in body and ".include wasiq_core_model.lib" in body
    assert "wasiq_model loss_cpl_db" in body
    assert "mixer_core.sp" not in body and "hbt_nodes.inc" not in body
    transistors = bench.conv_body(False)
    assert "iq_core_model" not in transistors and "xdut rf lo if_i if_q iref en vdd 0 wasiq loss" in transistors


def test_conv_body_two_tone_default():
    body = bench.conv_body(True, prf=-20, two_tone=True)
    assert "vrf rf_open rf_second dc 0 sin(0 {rf_amplitude} 5.8e+09)" in body
    assert "vrf_second rf_second 0 dc 0 sin(0 {rf_amplitude} 5.81e+09)" in body


def test_conv_body_two_tone_and_band():
    body = bench.conv_body(True, prf=-22.5, two_tone=True, lo_frequency=5.685e9, rf_frequency=5.725e9)
    assert ".param prf=-22.5" in body
    assert "vrf rf_open rf_second dc 0 sin(0 {rf_amplitude} 5.725e+09)" in body
    assert "vrf_second rf_second 0 dc 0 sin(0 {rf_amplitude} 5.735e+09)" in body
    assert f".tran {bench.TWO_TONE_STEP} 1.3e-07 0 {bench.TWO_TONE_STEP}" in body
    assert "2*pi*5.685e+09*time" in body


def test_environment_needs_signoff(monkeypatch):
    from model import spice
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"):
        monkeypatch.delenv(variable, raising=False)
    with pytest.raises(spice.SimulationError, match="not set"):
        spice.environment()
