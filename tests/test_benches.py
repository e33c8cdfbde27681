import math

import numpy as np
import pytest

from measure import common, ifbw, ifloop, noise, s11
from helpers import write_raw

PROBE = "i(lreturn_p)"


def write_op(path, current=480e-6, name=PROBE):
    """Operating point with twelve CB units of the given current on the rfp return."""
    current = 12 * current
    write_raw(path, [("Operating Point", [(name, "current", [current])])])


# s11

def s11_folder(folder, reflections):
    frequency = np.linspace(5.5e9, 6.0e9, 51)
    source = np.full(51, 1.0 + 0j)
    reflection = np.full(51, 0.1 + 0j)
    for target, value in reflections.items():
        reflection[np.argmin(np.abs(frequency - target))] = value
    port = (1 + reflection) / 2 * source
    write_raw(str(folder / "s11.raw"), [("AC Analysis", [
        ("frequency", "frequency", frequency), ("v(rf)", "voltage", port), ("v(rf_open)", "voltage", source)])])
    return str(folder)


@pytest.mark.parametrize("reflections", [{5.6e9: 0.5, 5.9e9: 0.3j}, {5.6e9: 0.3, 5.9e9: -0.5j}])
def test_s11_worst_in_both_orders(tmp_path, reflections):
    figures = s11.measure(s11_folder(tmp_path, reflections))
    assert figures["s11_max_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-9)


def test_s11_ignores_out_of_band(tmp_path):
    figures = s11.measure(s11_folder(tmp_path, {5.5e9: 0.9, 5.95e9: 0.9}))
    assert figures["s11_max_db"] == pytest.approx(-20.0, abs=1e-9)


def test_s11_missing_vector(tmp_path):
    write_raw(str(tmp_path / "s11.raw"), [("AC Analysis", [
        ("frequency", "frequency", [5.6e9, 5.7e9]), ("v(rf)", "voltage", [0.5 + 0j, 0.5 + 0j])])])
    with pytest.raises(common.MeasureError, match="v\\(rf_open\\)"):
        s11.measure(str(tmp_path))


# ifbw and ifloop

def held_folder(folder, name, transfers, frequency, current=480e-6):
    drive_p = np.full(frequency.size, 0.5 + 0j)
    vectors = [("frequency", "frequency", frequency), ("v(drive_p)", "voltage", drive_p), ("v(drive_n)", "voltage", -drive_p)]
    vectors += [(f"v({channel})", "voltage", transfer) for channel, transfer in zip(("if_i", "if_q"), transfers)]
    write_raw(str(folder / f"{name}.raw"), [("AC Analysis", vectors)])
    write_op(str(folder / f"{name}_op.raw"), current)
    return str(folder)


def low_pass(frequency, corner, gain=1.5):
    return gain / (1 + 1j * frequency / corner)


def resonant(frequency, corner, damping):
    ratio = frequency / corner
    return 1.5 / (1 - ratio ** 2 + 2j * damping * ratio)


@pytest.mark.parametrize("corners", [(300e6, 200e6), (200e6, 300e6)])
def test_bandwidth_of_weaker_channel_in_both_orders(tmp_path, corners):
    frequency = np.logspace(6, 10, 81)
    transfers = [low_pass(frequency, corner) for corner in corners]
    figures = ifbw.measure(held_folder(tmp_path, "ifbw", transfers, frequency))
    assert figures["bw_mhz"] == pytest.approx(200.0, rel=0.01)
    assert figures["cb_current_ua"] == pytest.approx(480.0)


def test_bandwidth_flat_sweep_gives_sweep_top(tmp_path, capsys):
    frequency = np.logspace(6, 8, 21)
    figures = ifbw.measure(held_folder(tmp_path, "ifbw", [np.ones(21), np.ones(21)], frequency))
    assert figures["bw_mhz"] == pytest.approx(100.0)
    assert "within 3 dB" in capsys.readouterr().err


@pytest.mark.parametrize("dampings", [(0.3, 0.7), (0.7, 0.3)])
def test_peaking_of_worse_channel_in_both_orders(tmp_path, dampings):
    frequency = np.logspace(6, math.log10(20e9), 400)
    transfers = [resonant(frequency, 3e9, damping) for damping in dampings]
    figures = ifloop.measure(held_folder(tmp_path, "ifloop", transfers, frequency))
    expected = -20 * math.log10(2 * 0.3 * math.sqrt(1 - 0.3 ** 2))
    assert figures["peaking_db"] == pytest.approx(expected, abs=0.05)


def test_peaking_never_negative(tmp_path):
    frequency = np.logspace(6, math.log10(20e9), 100)
    transfers = [low_pass(frequency, 1e8), low_pass(frequency, 2e8)]
    assert ifloop.measure(held_folder(tmp_path, "ifloop", transfers, frequency))["peaking_db"] == 0.0


def test_missing_operating_point(tmp_path):
    frequency = np.logspace(6, 10, 21)
    folder = held_folder(tmp_path, "ifbw", [low_pass(frequency, 1e8)] * 2, frequency)
    (tmp_path / "ifbw_op.raw").unlink()
    with pytest.raises(common.MeasureError, match="ifbw_op.raw"):
        ifbw.measure(folder)


# noise

def noise_folder(folder, densities, resistor=1e-9):
    frequency = np.linspace(30e6, 50e6, 5)
    for channel, density in zip(("i", "q"), densities):
        write_raw(str(folder / f"noise_{channel}.raw"), [("Noise Spectral Density Curves", [
            ("frequency", "frequency", frequency),
            ("inoise_spectrum", "voltage-density", np.full(5, density)),
            ("onoise_spectrum", "voltage-density", np.full(5, 10 * density)),
            ("onoise_n.xcore.xi.xrla.nr1", "voltage-density", np.full(5, resistor)),
            ("onoise_q.xcore.xi.xcbp1.qnpn13g2", "voltage-density", np.full(5, 2e-9)),
        ])])
    write_op(str(folder / "noise_op.raw"))
    return str(folder)


def source_density():
    return math.sqrt(4 * noise.BOLTZMANN * noise.REFERENCE_TEMPERATURE * noise.SOURCE_RESISTANCE)


@pytest.mark.parametrize("factors", [(3.0, 1.0), (1.0, 3.0)])
def test_noise_figure_of_worse_channel_in_both_orders(tmp_path, factors):
    densities = [factor * source_density() for factor in factors]
    figures = noise.measure(noise_folder(tmp_path, densities))
    assert figures["nf_dsb_db"] == pytest.approx(10 * math.log10(10) + 10 * math.log10(math.pi ** 2 / 4))
    assert figures["cb_current_ua"] == pytest.approx(480.0)


def test_noise_without_resistor_contribution_fails(tmp_path):
    folder = noise_folder(tmp_path, [source_density()] * 2, resistor=0.0)
    with pytest.raises(common.MeasureError, match="poly resistors"):
        noise.measure(folder)


def test_noise_garbled_file(tmp_path, capsys):
    noise_folder(tmp_path, [source_density()] * 2)
    (tmp_path / "noise_q.raw").write_bytes(b"Title: x\nFlags: real\n")
    assert common.main(noise.measure, ["noise", str(tmp_path)]) == 1
    assert "noise_q.raw" in capsys.readouterr().err
