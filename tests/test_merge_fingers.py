import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout"))
import merge_fingers  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "merge")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def merged_devices(path, tmp_path):
    target = tmp_path / "merged.spice"
    merge_fingers.merge_file(path, str(target))
    lines = target.read_text().splitlines()
    # the devices of the first subcircuit
    devices = {}
    for line in lines[:lines.index(".ends pair")]:
        words = line.split()
        if words and not words[0].startswith("*"):
            devices[words[0]] = words
    return lines, devices


def parameters(words):
    return {key: merge_fingers.number(value) for key, value in (word.split("=") for word in words if "=" in word)}


def test_swapped_fingers_merge_with_areas_on_their_nodes(tmp_path):
    _, devices = merged_devices(os.path.join(CASES, "fingers.spice"), tmp_path)
    assert "X2" not in devices
    merged = devices["X1"]
    assert merged[1:6] == ["a", "g", "b", "gnd", "sg13_hv_nmos"]
    values = parameters(merged)
    # X2 has its drain on b, so its as (4p on a) joins X1's ad (1p on a)
    assert values["w"] == pytest.approx(5e-6)
    assert values["ad"] == pytest.approx(5e-12)
    assert values["as"] == pytest.approx(5e-12)
    assert values["pd"] == pytest.approx(14e-6)
    assert values["ps"] == pytest.approx(14e-6)
    assert values["l"] == pytest.approx(0.5e-6)
    # two fingers, so the model sees each finger's width
    assert values["ng"] == 2


def test_a_lone_finger_keeps_one_gate(tmp_path):
    _, devices = merged_devices(os.path.join(CASES, "fingers.spice"), tmp_path)
    assert parameters(devices["X3"])["ng"] == 1


def test_fingers_that_differ_stay_apart(tmp_path):
    _, devices = merged_devices(os.path.join(CASES, "fingers.spice"), tmp_path)
    # another length, another gate, another bulk and model
    for name in ("X3", "X4", "X5"):
        assert name in devices
    assert parameters(devices["X3"])["w"] == pytest.approx(2e-6)
    assert parameters(devices["X4"])["w"] == pytest.approx(2e-6)
    assert parameters(devices["X5"])["w"] == pytest.approx(3e-6)
    assert "X6" not in devices


def test_fingers_merge_within_their_own_subcircuit(tmp_path):
    lines, _ = merged_devices(os.path.join(CASES, "fingers.spice"), tmp_path)
    other = lines[lines.index(".subckt other a b gnd"):]
    assert any(line.startswith("X1 a a b gnd sg13_hv_nmos") for line in other)
    assert not any(line.startswith("X2 ") for line in other)
    assert sum(1 for line in lines if line.startswith("X1 ")) == 2


def test_every_other_device_survives_unchanged(tmp_path):
    lines, _ = merged_devices(os.path.join(CASES, "fingers.spice"), tmp_path)
    source = open(os.path.join(CASES, "fingers.spice")).read().splitlines()
    kept = [line for line in source if line.split()[0][0] in "C" or "rppd" in line or "npn13g2" in line]
    assert len(kept) == 7
    for line in kept:
        assert lines.count(line) == source.count(line)


def test_each_hbt_gets_a_thermal_guess_in_its_own_subcircuit(tmp_path):
    lines, _ = merged_devices(os.path.join(CASES, "fingers.spice"), tmp_path)
    pair = lines[:lines.index(".ends pair")]
    other = lines[lines.index(".subckt other a b gnd"):]
    assert [line for line in pair if line.startswith(".nodeset")] == [".nodeset v(X9.t)=0"]
    # the guess comes after the devices, before the subcircuit ends
    assert pair[-1] == ".nodeset v(X9.t)=0"
    assert not any(line.startswith(".nodeset") for line in other)


def test_drawn_core_has_a_thermal_guess_for_every_hbt(tmp_path):
    source = os.path.join(ROOT, "build", "extracted", "iq_core.spice")
    if not os.path.isfile(source):
        pytest.fail(f"{source} is missing: run make build first")
    target = tmp_path / "merged.spice"
    merge_fingers.merge_file(source, str(target))
    hbts = [line.split()[0] for line in open(source) if line.split()[5:6] == ["npn13g2"]]
    guessed = [word[2:-len(".t)=0")] for line in target.read_text().splitlines() if line.startswith(".nodeset")
               for word in line.split()[1:]]
    assert hbts and sorted(guessed) == sorted(hbts)


def test_widths_are_unchanged(tmp_path):
    source = open(os.path.join(CASES, "fingers.spice")).read().splitlines()
    lines, _ = merged_devices(os.path.join(CASES, "fingers.spice"), tmp_path)
    before, after = merge_fingers.mos_width(source), merge_fingers.mos_width(lines)
    assert before.keys() == after.keys() == {"sg13_hv_nmos", "sg13_hv_pmos"}
    for model in before:
        assert after[model] == pytest.approx(before[model])
    assert before["sg13_hv_nmos"] == pytest.approx(11e-6)


@pytest.mark.parametrize("cell", ["iq_core", "bias"])
def test_drawn_cells_keep_width_and_capacitance(cell, tmp_path):
    source = os.path.join(ROOT, "build", "extracted", f"{cell}.spice")
    if not os.path.isfile(source):
        pytest.fail(f"{source} is missing: run make build first")
    lines = open(source).read().splitlines()
    target = tmp_path / "merged.spice"
    merge_fingers.merge_file(source, str(target))
    merged = target.read_text().splitlines()
    before, after = merge_fingers.mos_width(lines), merge_fingers.mos_width(merged)
    assert before and before.keys() == after.keys()
    for model in before:
        assert after[model] == pytest.approx(before[model], rel=1e-9)
    assert len(list(merge_fingers.mos_lines(merged))) < len(list(merge_fingers.mos_lines(lines)))
    capacitors = [line for line in lines if line.startswith("C")]
    assert capacitors
    assert [line for line in merged if line.startswith("C")] == capacitors


@pytest.mark.parametrize("case, message", [
    ("truncated.spice", "no .ends"),
    ("garbled.spice", "has no w"),
    ("bad_number.spice", "not a number"),
])
def test_broken_netlist_fails_and_writes_nothing(case, message, tmp_path):
    target = tmp_path / "merged.spice"
    with pytest.raises(merge_fingers.MergeError, match=message):
        merge_fingers.merge_file(os.path.join(CASES, case), str(target))
    assert not target.exists()
    assert not (tmp_path / "merged.spice.part").exists()


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(merge_fingers.MergeError, match="cannot read"):
        merge_fingers.merge_file(str(tmp_path / "none.spice"), str(tmp_path / "merged.spice"))


def test_command_removes_an_old_output_on_failure(tmp_path, capsys):
    target = tmp_path / "merged.spice"
    target.write_text("old\n")
    assert merge_fingers.main([os.path.join(CASES, "truncated.spice"), str(target)]) == 1
    assert not target.exists()
    assert "error" in capsys.readouterr().err


def named_devices(tmp_path):
    target = tmp_path / "merged.spice"
    merge_fingers.merge_file(os.path.join(CASES, "named.spice"), str(target),
                             [os.path.join(CASES, "named_schematic.sp")])
    return {line.split()[0]: line.split() for line in target.read_text().splitlines()
            if line.split() and line.split()[0][0] in "Xx"}


def test_merged_devices_take_their_schematic_names(tmp_path):
    devices = named_devices(tmp_path)
    # xi's xa drawn as two fingers, xq's as one: each named as Magic names the hierarchy
    assert devices["xi_xa"][1:6] == ["xi_n", "in", "gnd", "gnd", "sg13_hv_nmos"]
    assert parameters(devices["xi_xa"])["w"] == pytest.approx(2e-6)
    assert devices["xq_xa"][1:3] == ["xq_n", "in"]
    # a device on continuation lines in the schematic
    assert devices["xlong"][1:3] == ["mid", "out"]
    assert not {"X1", "X2", "X3", "X6"} & devices.keys()


def test_devices_without_one_schematic_match_keep_magic_names(tmp_path):
    devices = named_devices(tmp_path)
    # two schematic devices with the same nodes and size, and one of another width
    assert "X4" in devices and "X5" in devices
    assert not {"xtwin1", "xtwin2", "xwide"} & devices.keys()


def test_a_schematic_without_the_cell_fails(tmp_path):
    with pytest.raises(merge_fingers.MergeError, match="no subcircuit 'pair'"):
        merge_fingers.merge_file(os.path.join(CASES, "fingers.spice"), str(tmp_path / "merged.spice"),
                                 [os.path.join(CASES, "named_schematic.sp")])
    assert not (tmp_path / "merged.spice").exists()


@pytest.mark.parametrize("cell, schematic", [
    ("iq_core", ["ip/iq_core.sp", "ip/mixer_core.sp"]),
    ("bias", ["ip/bias.sp"]),
])
def test_drawn_cells_name_every_schematic_mos(cell, schematic, tmp_path):
    source = os.path.join(ROOT, "build", "extracted", f"{cell}.spice")
    if not os.path.isfile(source):
        pytest.fail(f"{source} is missing: run make build first")
    target = tmp_path / "merged.spice"
    merge_fingers.merge_file(source, str(target), [os.path.join(ROOT, path) for path in schematic])
    names = {words[0] for words in merge_fingers.mos_lines(target.read_text().splitlines())}
    wanted = {device[0] for device in merge_fingers.schematic_devices(
        [os.path.join(ROOT, path) for path in schematic], cell)}
    # every schematic MOS is found by its nodes and size; the rest are dummies
    assert wanted <= names
