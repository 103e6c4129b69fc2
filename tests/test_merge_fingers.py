import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "merge_fingers.py"
_spec = importlib.util.spec_from_file_location("merge_fingers", SCRIPT)
merge_fingers = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(merge_fingers)

CASES = Path(__file__).parent / "cases"


def merged(tmp_path):
    target = tmp_path / "merged.spice"
    assert merge_fingers.main([str(CASES / "fingers.spice"), str(target)]) == 0
    lines = target.read_text().splitlines()
    devices = {}
    for line in lines:
        if line.startswith(merge_fingers.MERGED):
            words = line.split()
            devices[tuple(words[1:6])] = dict(word.split("=") for word in words[6:])
    return lines, devices


def test_fingers_become_one_device(tmp_path):
    _, devices = merged(tmp_path)
    step = devices[("VDD", "step_gate", "leg", "VDD", "sg13_hv_pmos")]
    assert float(step["w"]) == pytest.approx(12e-6)
    assert step["ng"] == "3"
    assert step["l"] == "1u" and step["pre_layout"] == "0"


def test_junctions_follow_their_nets_whichever_way_a_finger_points(tmp_path):
    _, devices = merged(tmp_path)
    step = devices[("VDD", "step_gate", "leg", "VDD", "sg13_hv_pmos")]
    assert float(step["ad"]) == pytest.approx(0.76e-12 + 0.76e-12 + 0.76e-12)
    assert float(step["as"]) == pytest.approx(1.36e-12 + 0.5e-12 + 0.76e-12)
    assert float(step["pd"]) == pytest.approx(3 * 4.38e-6)
    assert float(step["ps"]) == pytest.approx(8.68e-6 + 3e-6 + 4.38e-6)


def test_other_devices_and_lines_are_kept(tmp_path):
    lines, devices = merged(tmp_path)
    assert ("leg", "HIB", "x", "VDD", "sg13_hv_pmos") in devices
    assert ("VSS", "feed", "feed", "VSS", "sg13_hv_nmos") in devices
    assert len(devices) == 5
    assert "X7 cascode B E VSS npn13g2 nx=1" in lines
    assert "X9 B E cap_cmim l=27.08u w=27.08u" in lines
    assert "Cw0 B E 1.16228e-14" in lines
    assert lines[-1] == ".ends lna_core"


def test_shorted_dummies_are_dropped(tmp_path):
    lines, devices = merged(tmp_path)
    assert not any(line.startswith(("X3 ", "X8 ")) for line in lines)
    assert all(len(set(key[:4])) > 1 for key in devices)


def test_capacitor_with_one_net_on_both_ends(tmp_path):
    _, devices = merged(tmp_path)
    capacitor = devices[("PB", "VDD", "PB", "VDD", "sg13_hv_pmos")]
    assert float(capacitor["ad"]) + float(capacitor["as"]) == pytest.approx(1.52e-12)


@pytest.mark.parametrize("bad, message", [
    ("X0 VDD g leg VDD sg13_hv_pmos w=4u l=1u ad=0.7p as=0.7p ps=4u pd=4x", "unreadable value"),
    ("X0 VDD g leg VDD sg13_hv_pmos w=4u l=1u ad=0.7p as=0.7p ps=4u", "without pd"),
    ("X0 VDD g leg VDD sg13_hv_pmos w=4u l=1u ad=0.7p as=0.7p ps=4u pd", "unreadable parameter"),
])
def test_garbled_devices_fail(tmp_path, capsys, bad, message):
    source = tmp_path / "bad.spice"
    source.write_text(f".subckt lna_core VDD\n{bad}\n.ends lna_core\n")
    assert merge_fingers.main([str(source), str(tmp_path / "out.spice")]) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


def test_missing_or_empty_netlist_fails(tmp_path):
    assert merge_fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    assert merge_fingers.main([str(empty), str(tmp_path / "out.spice")]) == 1
