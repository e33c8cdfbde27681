import math

import numpy as np
import pytest

from measure import analysis, common, ip3
from measure.common import MeasureError
from helpers import write_raw
from test_analysis import uneven_time

PIN_LOW, PIN_HIGH = -30.0, -20.0
RF_TONES = (5.800e9, 5.810e9)
# IF fundamental and IM3 product of each side
SIDES = {"lower": (40e6, 30e6), "upper": (50e6, 60e6)}
IIP3 = {("i", "lower"): -3.0, ("i", "upper"): 1.0, ("q", "lower"): 2.0, ("q", "upper"): -1.0}
GAINS = {"lower": 4.0, "upper": -2.0}
FIGURES = ["iip3_i_dbm", "iip3_q_dbm", "iip3_dbm", "im3_slope_min", "im3_slope_max", "fund_slope_min",
           "fund_slope_max"]


def source_amplitude(pin_dbm):
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (pin_dbm / 10))


def two_tone_run(pin_dbm, iip3=None, im3_slopes=None, compression_db=0.0, tone_step_db=0.0, seed=1):
    """Time, v(rf_open) and IF outputs whose IIP3 at PIN_LOW is iip3 per (channel, side)."""
    iip3 = {**IIP3, **(iip3 or {})}
    im3_slopes = im3_slopes or {}
    time = uneven_time(seed=seed, stop=135e-9, step=16e-12)
    rf_open = (source_amplitude(pin_dbm) * np.cos(2 * np.pi * RF_TONES[0] * time + 0.3)
               + source_amplitude(pin_dbm + tone_step_db) * np.cos(2 * np.pi * RF_TONES[1] * time - 1.1))
    outputs = {}
    for index, channel in enumerate(("i", "q")):
        output = 1.1 + 0.2 * index + 2e6 * time
        output += 1e-3 * np.sin(2 * np.pi * 5.76e9 * time + index)
        output += 0.4e-3 * np.cos(2 * np.pi * 5.8e9 * time) - 0.3e-3 * np.sin(2 * np.pi * 5.81e9 * time)
        output += 3e-3 * np.cos(2 * np.pi * 11.52e9 * time + 1.0 + index)
        output += 0.5e-3 * np.cos(2 * np.pi * 11.56e9 * time)
        output += 0.2e-3 * np.cos(2 * np.pi * 10e6 * time + 0.5)

        # tones with an exact 1:1 and 3:1 growth unless told otherwise
        for number, (side, (fundamental, product)) in enumerate(SIDES.items()):
            reference = 10 ** (GAINS[side] / 20) * source_amplitude(PIN_LOW) / 2
            fundamental_amplitude = reference * 10 ** ((pin_dbm - PIN_LOW) / 20)
            if pin_dbm > PIN_LOW:
                fundamental_amplitude *= 10 ** (-compression_db / 20)
            slope = im3_slopes.get((channel, side), 3.0)
            product_amplitude = (reference / 10 ** ((iip3[channel, side] - PIN_LOW) / 10)
                                 * 10 ** (slope * (pin_dbm - PIN_LOW) / 20))
            phase = index * np.pi / 2 + number
            output += fundamental_amplitude * np.cos(2 * np.pi * fundamental * time + phase)
            output += product_amplitude * np.cos(2 * np.pi * product * time + 2 * phase + 0.4)
        outputs[channel] = output
    return time, rf_open, outputs


def two_levels(**options):
    return two_tone_run(PIN_LOW, seed=1, **options), two_tone_run(PIN_HIGH, seed=2, **options)


def write_runs(folder, runs, names=ip3.RAW_NAMES, drop=()):
    for name, (time, rf_open, outputs) in zip(names, runs):
        vectors = [("time", "time", time), ("v(rf_open)", "voltage", rf_open)]
        vectors += [(f"v(if_{channel})", "voltage", output) for channel, output in outputs.items()]
        write_raw(str(folder / name), [("Transient Analysis", [v for v in vectors if v[0] not in drop])])
    return str(folder)


def test_joint_fit_matches_fit_tone():
    time, _, outputs = two_tone_run(PIN_LOW)
    joint = ip3.amplitudes_at(time, outputs["q"], [30e6, 50e6], *ip3.WINDOW)
    for frequency, amplitude in zip([30e6, 50e6], joint):
        alone, _ = analysis.fit_tone(time, outputs["q"], frequency, *ip3.WINDOW, spurs=ip3.TONES)
        assert amplitude == pytest.approx(alone, rel=1e-9)


def test_known_intercept_beside_dc_slope_and_feedthrough():
    figures = ip3.two_tone(*two_levels())
    assert list(figures) == FIGURES
    assert figures["iip3_i_dbm"] == pytest.approx(-3.0, abs=0.1)
    assert figures["iip3_q_dbm"] == pytest.approx(-1.0, abs=0.1)
    assert figures["iip3_dbm"] == pytest.approx(-3.0, abs=0.1)
    assert figures["im3_slope_min"] == pytest.approx(3.0, abs=0.01)
    assert figures["im3_slope_max"] == pytest.approx(3.0, abs=0.01)
    assert figures["fund_slope_min"] == pytest.approx(1.0, abs=0.01)
    assert figures["fund_slope_max"] == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("intercept", [10.0, -12.0])
def test_intercept_far_from_input(intercept):
    # 40 and 18 dB above the input: 20*log10 in place of 10*log10 doubles that distance,
    # and A^2/(2*50) in place of the available A^2/(8*50) moves it by 6 dB
    iip3 = {key: intercept + 2.0 for key in IIP3}
    iip3["q", "lower"] = intercept
    figures = ip3.two_tone(*two_levels(iip3=iip3))
    assert figures["iip3_dbm"] == pytest.approx(intercept, abs=0.1)
    assert figures["iip3_i_dbm"] == pytest.approx(intercept + 2.0, abs=0.1)


@pytest.mark.parametrize("lower, upper", [(-3.0, 5.0), (5.0, -3.0)])
def test_each_side_pairs_its_own_products(lower, upper):
    # The fundamentals sit 6 dB apart, so 40 MHz taken with 60 MHz, or the two
    # fundamentals swapped, reads 3 dB off on one side or the other.
    figures = ip3.two_tone(*two_levels(iip3={("i", "lower"): lower, ("i", "upper"): upper,
                                             ("q", "lower"): 8.0, ("q", "upper"): 8.0}))
    assert figures["iip3_i_dbm"] == pytest.approx(-3.0, abs=0.1)
    assert figures["iip3_q_dbm"] == pytest.approx(8.0, abs=0.1)


@pytest.mark.parametrize("channel_i, channel_q", [(-6.0, 0.0), (0.0, -6.0)])
def test_worse_channel_in_both_orders(channel_i, channel_q):
    iip3 = {("i", "lower"): channel_i, ("i", "upper"): channel_i + 1.0,
            ("q", "lower"): channel_q + 1.0, ("q", "upper"): channel_q}
    figures = ip3.two_tone(*two_levels(iip3=iip3))
    assert figures["iip3_i_dbm"] == pytest.approx(channel_i, abs=0.1)
    assert figures["iip3_q_dbm"] == pytest.approx(channel_q, abs=0.1)
    assert figures["iip3_dbm"] == pytest.approx(-6.0, abs=0.1)


def test_levels_in_either_order():
    low, high = two_levels()
    figures = ip3.two_tone(high, low)
    assert figures["iip3_dbm"] == pytest.approx(-3.0, abs=0.1)
    assert figures["im3_slope_min"] == pytest.approx(3.0, abs=0.01)


@pytest.mark.parametrize("slope", [2.0, 1.0])
def test_im3_growing_too_slowly_fails(slope):
    with pytest.raises(MeasureError, match=f"IM3 of channel q, upper side, grows {slope:.2f} dB/dB") as error:
        ip3.two_tone(*two_levels(im3_slopes={("q", "upper"): slope}))
    assert "channel i" not in str(error.value)


def test_compressed_fundamental_fails():
    with pytest.raises(MeasureError, match="fundamental of channel i, lower side, grows 0.50 dB/dB"):
        ip3.two_tone(*two_levels(compression_db=5.0))


@pytest.mark.parametrize("step", [2.0, 0.0])
def test_levels_too_close_fail(step):
    with pytest.raises(MeasureError, match=f"{step:.2f} dB apart"):
        ip3.two_tone(two_tone_run(PIN_LOW), two_tone_run(PIN_LOW + step, seed=2))


def test_unequal_tones_fail():
    with pytest.raises(MeasureError, match="RF tones differ by 1.00 dB"):
        ip3.two_tone(*two_levels(tone_step_db=1.0))


def broken_run(fault):
    time, rf_open, outputs = two_tone_run(PIN_LOW)
    if fault == "nan":
        outputs["q"][500] = np.nan
    elif fault == "zero tone":
        rf_open = np.zeros_like(time)
    elif fault == "no output":
        outputs["i"] = np.zeros_like(time)
    elif fault == "short":
        time, rf_open, outputs = np.array([30e-9, 130e-9]), np.zeros(2), {"i": np.zeros(2), "q": np.zeros(2)}
    elif fault == "not covering":
        keep = time < 100e-9
        time, rf_open, outputs = time[keep], rf_open[keep], {key: value[keep] for key, value in outputs.items()}
    elif fault == "lengths":
        rf_open = rf_open[:-1]
    return time, rf_open, outputs


@pytest.mark.parametrize("fault, message", [
    ("nan", "v\\(if_q\\) holds NaN"),
    ("zero tone", "no tone at 5.800 GHz"),
    ("no output", "channel i holds no fundamental at 40 MHz"),
    ("short", "only 2 samples"),
    ("not covering", "not the window"),
    ("lengths", "v\\(rf_open\\) holds"),
])
def test_broken_run_fails(fault, message):
    with pytest.raises(MeasureError, match=message):
        ip3.two_tone(broken_run(fault), two_tone_run(PIN_HIGH, seed=2))


@pytest.mark.parametrize("start, stop, message", [(20e-9, 120e-9, "before"), (30e-9, 125e-9, "whole periods")])
def test_window_outside_the_method_fails(start, stop, message):
    with pytest.raises(MeasureError, match=message):
        ip3.two_tone(*two_levels(), start=start, stop=stop)


def test_main_prints_figures(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", write_runs(tmp_path, two_levels()))
    assert common.main(ip3.measure, ["ip3"]) == 0
    values = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(values) == FIGURES
    assert float(values["iip3_dbm"]) == pytest.approx(-3.0, abs=0.1)


def test_cli_takes_file_names_in_either_order(tmp_path, capsys):
    folder = write_runs(tmp_path, reversed(two_levels()), names=("a.raw", "b.raw"))
    assert ip3.cli(["ip3", folder, "a.raw", "b.raw"]) == 0
    values = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(values["iip3_q_dbm"]) == pytest.approx(-1.0, abs=0.1)
    assert ip3.cli(["ip3", folder, "a.raw"]) == 1
    assert "both raw file names" in capsys.readouterr().err


def test_main_reports_missing_empty_and_garbled(tmp_path, capsys):
    assert common.main(ip3.measure, ["ip3", str(tmp_path / "none")]) == 1
    assert "does not exist" in capsys.readouterr().err
    assert common.main(ip3.measure, ["ip3", str(tmp_path)]) == 1
    assert "two_tone_low.raw" in capsys.readouterr().err
    (tmp_path / "two_tone_low.raw").write_bytes(b"")
    assert common.main(ip3.measure, ["ip3", str(tmp_path)]) == 1
    assert "empty" in capsys.readouterr().err
    (tmp_path / "two_tone_low.raw").write_bytes(
        b"Title: x\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: 100\n"
        b"Variables:\n\t0\ttime\ttime\n\t1\tv(rf_open)\tvoltage\nBinary:\n1234")
    assert common.main(ip3.measure, ["ip3", str(tmp_path)]) == 1
    assert "truncated" in capsys.readouterr().err


def test_main_reports_missing_vector(tmp_path, capsys):
    folder = write_runs(tmp_path, two_levels(), drop=("v(if_q)",))
    assert common.main(ip3.measure, ["ip3", folder]) == 1
    error = capsys.readouterr().err
    assert "two_tone_low.raw" in error and "v(if_q)" in error
