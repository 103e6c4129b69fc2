from pathlib import Path

import pytest

import model.emitter as emitter
from model.emitter import bus_figures, mirror_deck, read_resistances, with_emitter_resistors
from model.extract import ExtractionError

CASES = Path(__file__).parent / "cases"
NETLIST = (CASES / "emitter_netlist.spice").read_text()


def core_lines(text):
    lines = text.splitlines()
    return lines[lines.index(".subckt lna_core B E C VDD VSS IBIAS HIB PB"):lines.index(".ends lna_core")]


# netlist rewrite

def test_resistors_sit_at_their_nodes():
    lines = core_lines(with_emitter_resistors(NETLIST, 0.5, 1.25))
    assert "re_q1 q1_emitter E 0.5" in lines
    assert "re_qref qref_emitter VSS 1.25" in lines
    assert sum(line.startswith("X") and line.split()[3] == "q1_emitter" for line in lines) == 10
    assert sum(line.startswith("X") and line.split()[3] == "qref_emitter" for line in lines) == 4
    assert sum(line.split()[1:4] == ["C", "cascode_base", "cascode"] for line in lines) == 10


def test_qref_keeps_its_base_and_collector():
    lines = core_lines(with_emitter_resistors(NETLIST, 0.5, 1.25))
    assert "X1797 x ref_base qref_emitter VSS npn13g2 nx=1" in lines


def test_other_subcircuits_and_wires_untouched():
    text = with_emitter_resistors(NETLIST, 0.5, 1.25)
    assert "X1 A A E VSS npn13g2 nx=1" in text
    assert "Cw0 B E 1.16228e-14" in text


def test_a_missing_qref_unit_fails():
    text = NETLIST.replace("X1800 x ref_base VSS VSS npn13g2 nx=1\n", "")
    with pytest.raises(ExtractionError):
        with_emitter_resistors(text, 0.5, 1.25)


def test_an_extra_q1_unit_fails():
    text = NETLIST.replace("Cw0", "X1900 cascode B E VSS npn13g2 nx=1\nCw0")
    with pytest.raises(ExtractionError):
        with_emitter_resistors(text, 0.5, 1.25)


def test_no_core_fails():
    with pytest.raises(ExtractionError):
        with_emitter_resistors(NETLIST.replace("lna_core", "lna_cor"), 0.5, 1.25)


def test_unterminated_core_fails():
    with pytest.raises(ExtractionError):
        with_emitter_resistors(NETLIST.split(".ends lna_core")[0], 0.5, 1.25)


# resistances from the layout

def test_read_resistances():
    assert read_resistances(CASES / "emitter_resistances.json") == pytest.approx((0.49517, 1.23982))
    assert read_resistances(CASES / "emitter_resistances.json", "typical") == pytest.approx((0.28827, 0.72229))


@pytest.mark.parametrize("name", ["emitter_resistances_garbled.json", "emitter_resistances_negative.json",
                                  "emitter_resistances_no_high.json", "emitter_resistances_missing.json"])
def test_read_resistances_rejects(name):
    with pytest.raises(ExtractionError):
        read_resistances(CASES / name)


# mirror deck and figures

def test_mirror_deck_includes_header_and_netlist():
    lines = mirror_deck(Path("/corner/header.spice"), Path("/run/core.spice")).splitlines()
    assert lines[1:3] == [".include /corner/header.spice", ".include /run/core.spice"]
    assert f".include {emitter.ROOT}/cells/coil.sp" in lines


def test_mirror_deck_without_the_coil_fails(tmp_path, monkeypatch):
    deck = tmp_path / "mirror.sp"
    deck.write_text("mirror\n.end\n")
    monkeypatch.setattr(emitter, "MIRROR", deck)
    with pytest.raises(ExtractionError):
        mirror_deck(Path("header"), Path("netlist"))


def test_bus_figures():
    plain = {"current_low_ma": 2.0, "current_high_ma": 10.0, "ratio": 5.0}
    with_bus = {"current_low_ma": 1.98, "current_high_ma": 9.5, "ratio": 4.798}
    figures = bus_figures(plain, with_bus)
    assert figures["high_change_pct"] == pytest.approx(-5.0)
    assert figures["low_change_pct"] == pytest.approx(-1.0)
    assert figures["ratio_bus"] == pytest.approx(4.798)
    assert figures["ratio_plain"] == pytest.approx(5.0)


def test_bus_figures_sign_follows_the_bus_run():
    low, high = {"current_low_ma": 2.0, "current_high_ma": 9.5, "ratio": 4.75}, \
        {"current_low_ma": 2.0, "current_high_ma": 10.0, "ratio": 5.0}
    assert bus_figures(low, high)["high_change_pct"] == pytest.approx(100 * 0.5 / 9.5)
    assert bus_figures(high, low)["high_change_pct"] == pytest.approx(-5.0)


def test_bus_figures_without_current_fails():
    dead = {"current_low_ma": 0.0, "current_high_ma": 0.0, "ratio": 1.0}
    live = {"current_low_ma": 2.0, "current_high_ma": 10.0, "ratio": 5.0}
    with pytest.raises(ExtractionError):
        bus_figures(dead, live)
    with pytest.raises(ExtractionError):
        bus_figures(live, dead)
