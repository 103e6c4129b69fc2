from pathlib import Path

import pytest

from measure.area import (ROUTING, AreaError, area_figures, configured_cells, footprint, instance,
                          leaf_estimate, main, read_subcircuits, value)

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]
NETLIST = (CASES / "area_leaves.spice").read_text()
HIERARCHY = (CASES / "area_hierarchy.spice").read_text()
LEAVES = ["leaf_a", "leaf_b", "leaf_drawn"]
DRAWN = ["leaf_drawn"]


def figures(netlist=NETLIST, hierarchy=HIERARCHY, leaves=LEAVES, drawn=DRAWN, top="top"):
    return area_figures(netlist, [("hierarchy", hierarchy)], leaves, drawn, top)


def device(line):
    return instance(line.split(), "test")


def leaf(text):
    return next(iter(read_subcircuits(text, "test").values()))


# known answers

def test_mim_of_each_leaf_and_of_the_ip():
    result = figures()
    assert result["mim_leaf_a_um2"] == pytest.approx(225)
    assert result["mim_leaf_b_um2"] == 0
    assert result["mim_leaf_drawn_um2"] == pytest.approx(800)
    assert result["mim_um2"] == pytest.approx(2 * 225 + 800)


def test_instances_counted_through_the_levels():
    result = figures()
    assert (result["instances_leaf_a"], result["instances_leaf_b"], result["instances_leaf_drawn"]) == (2, 1, 1)


def test_a_level_placed_twice_doubles_its_leaves():
    twice = HIERARCHY.replace("xmid A B VDD VSS mid\n", "xmid A B VDD VSS mid\nxmid2 B A VDD VSS mid\n")
    result = figures(hierarchy=twice)
    assert result["instances_leaf_a"] == 4
    assert result["mim_um2"] == pytest.approx(4 * 225 + 800)
    assert result["area_undrawn_um2"] == pytest.approx(2 * figures()["area_undrawn_um2"])


def test_only_undrawn_leaves_are_estimated():
    result = figures()
    assert "area_leaf_drawn_um2" not in result
    assert result["area_undrawn_um2"] == pytest.approx(2 * result["area_leaf_a_um2"] + result["area_leaf_b_um2"])


def test_leaf_estimates():
    result = figures()
    mim = (10 + 1.2) * (20 + 1.2) + (5 + 1.2) * (5 + 1.2)
    assert result["area_leaf_a_um2"] == pytest.approx(ROUTING * (mim + 1.4 * 11.22))
    assert result["area_leaf_b_um2"] == pytest.approx(ROUTING * (6.7 * 7.11 + 3.6 * 6.04 + 2.92 * 11.24))


# footprints against the outlines of the kit's PCells

@pytest.mark.parametrize("line, outline", [
    ("x1 a b c d npn13G2", 6.7 * 7.11),
    ("x1 a b c rppd w=0.5u l=10u b=0", 0.9 * 11.22),
    ("x1 a b c rppd w=4u l=3.5u", 4.4 * 4.72),
    ("x1 a b c rppd w=2u l=6.43u b=1", 2 * 2.4 * 7.65),
    ("x1 a b cap_cmim w=73u l=73u", 74.2 * 74.2),
    ("x1 a b c d sg13_hv_nmos w=1u l=0.45u", 1.67 * 2.04),
    ("x1 a b c d sg13_hv_nmos w=16u l=1u ng=4", 6.36 * 5.04),
    ("x1 a b c d sg13_hv_pmos w=160u l=1u ng=16", 23.62 * 11.24),
    ("x1 a b c d sg13_hv_pmos w=160u l=0.45u ng=16", 14.82 * 11.24),
    ("x1 a b c schottky_nbl1 l=1u w=0.3u Nx=10 Ny=10", 30.5 * 20.5),
    ("x1 a b c schottky_nbl1 l=1u w=0.3u Nx=2 Ny=1", 6.5 * 2.5),
    ("x1 a b cparasitic c=10f", 0),
])
def test_footprint(line, outline):
    assert footprint(device(line)) == pytest.approx(outline)


def test_mos_capacitor_under_a_larger_mim():
    text = """.subckt c A B
x1 A B cap_cmim w=20u l=20u
x2 B A B B sg13_hv_nmos w=10u l=4u
.ends c"""
    assert leaf_estimate(leaf(text)) == pytest.approx(ROUTING * 21.2 * 21.2)


def test_mim_over_a_larger_mos_capacitor():
    text = """.subckt c A B
x1 A B cap_cmim w=5u l=5u
x2 B A B B sg13_hv_nmos w=40u l=4u ng=4
.ends c"""
    assert leaf_estimate(leaf(text)) == pytest.approx(ROUTING * (16 + 0.38 * 5 + 0.46) * (10 + 1.04))


def test_a_mos_with_its_own_drain_is_not_a_capacitor():
    text = """.subckt c A B
x1 A B cap_cmim w=20u l=20u
x2 A B B B sg13_hv_nmos w=10u l=4u
.ends c"""
    assert leaf_estimate(leaf(text)) == pytest.approx(ROUTING * (21.2 * 21.2 + (4 + 0.76 + 0.46) * 11.04))


def test_a_shorted_mos_is_no_capacitor():
    text = """.subckt c A B
x1 A B cap_cmim w=20u l=20u
x2 B B B B sg13_hv_nmos w=10u l=4u
.ends c"""
    assert leaf_estimate(leaf(text)) == pytest.approx(ROUTING * (21.2 * 21.2 + (4 + 0.76 + 0.46) * 11.04))


# numbers and units

@pytest.mark.parametrize("text, number", [
    ("57.7u", 57.7e-6), ("57.7U", 57.7e-6), ("5.77e-5", 57.7e-6), ("0.004096", 4.096e-3),
    ("10f", 1e-14), ("2meg", 2e6), ("3m", 3e-3), (".5n", 0.5e-9), ("4", 4.0),
])
def test_value(text, number):
    assert value(text, "test") == pytest.approx(number)


@pytest.mark.parametrize("text", ["57.7um", "57.7x", "u", "", "1e", "57,7u", "nan", "inf", "1e999", "{w}"])
def test_value_rejects(text):
    with pytest.raises(AreaError):
        value(text, "test")


def test_metres_and_micrometres_agree():
    in_metres = NETLIST.replace("w=10u l=20u", "w=1e-05 l=2e-05")
    assert figures(netlist=in_metres)["mim_um2"] == pytest.approx(figures()["mim_um2"])


def test_a_size_in_micrometres_without_its_scale_fails():
    with pytest.raises(AreaError, match="unit"):
        figures(netlist=NETLIST.replace("w=10u l=20u", "w=10 l=20"))


def test_a_size_in_millimetres_instead_of_micrometres_fails():
    with pytest.raises(AreaError, match="unit"):
        figures(netlist=NETLIST.replace("w=10u l=20u", "w=10m l=20m"))


# failures

@pytest.mark.parametrize("old, new", [
    ("xc1 A B cap_cmim w=10u l=20u", "xc1 A B cap_cmim w=10u l="),
    ("xc1 A B cap_cmim w=10u l=20u", "xc1 A B cap_cmim w=10u l = 20u"),
    ("xc1 A B cap_cmim w=10u l=20u", "xc1 A B cap_cmim w=10u"),
    ("xc1 A B cap_cmim w=10u l=20u", "xc1 A B cap_cmim w=10u l=20u A"),
    ("xc1 A B cap_cmim w=10u l=20u", "xc1 A B w=10u l=20u"),
    ("xc1 A B cap_cmim w=10u l=20u", "xc1 A cap_cmim w=10u l=20u"),
    ("xc1 A B cap_cmim w=10u l=20u", "xc1 A B cap_cmim w=10x l=20u"),
    ("xc1 A B cap_cmim w=10u l=20u", "xc1 A B cap_mim w=10u l=20u"),
    ("xc1 A B cap_cmim w=10u l=20u", "garbage line"),
    ("xc1 A B cap_cmim w=10u l=20u", ".param w=10u"),
    ("xc1 A B cap_cmim w=10u l=20u", "C1 A B 1p"),
    ("xq1 OUT IN VSS VSS npn13G2 Nx=1", "xq1 OUT IN VSS VSS npn13G2 Nx=2"),
    ("xq1 OUT IN VSS VSS npn13G2 Nx=1", "q1 OUT IN VSS npn13g2"),
    ("xm1 OUT IN VSS VSS sg13_hv_nmos w=10u l=1u ng=2", "xm1 OUT IN VSS VSS sg13_hv_nmos w=10u l=1u ng=1.5"),
    ("xm1 OUT IN VSS VSS sg13_hv_nmos w=10u l=1u ng=2", "xm1 OUT IN VSS VSS sg13_hv_nmos w=10u l=1u ng=0"),
    ("Cw0 A B 1.2e-15", "Cw0 A B one"),
    ("Cw0 A B 1.2e-15", "Cw0 A B"),
    (".ends leaf_b", ""),
    (".ends leaf_drawn", ""),
    (".ends leaf_a", ".ends leaf_a\n.ends leaf_a"),
    ("XC2 A VSS CAP_CMIM W=5U", "+ XC2 A VSS CAP_CMIM W=5U"),
    ("* leaves for the area tests, one drawn in the extracted style", "+ w=1u"),
    ("* leaves for the area tests, one drawn in the extracted style", "xstray a b cap_cmim w=1u l=1u"),
    (".subckt leaf_b IN OUT VDD VSS", ".subckt leaf_a IN OUT VDD VSS"),
])
def test_garbled_netlist_fails(old, new):
    assert old in NETLIST
    with pytest.raises(AreaError):
        figures(netlist=NETLIST.replace(old, new))


def test_a_leaf_missing_from_the_netlist_fails():
    start, end = NETLIST.index(".subckt leaf_b"), NETLIST.index(".ends leaf_b") + len(".ends leaf_b")
    with pytest.raises(AreaError, match="leaf_b"):
        figures(netlist=NETLIST[:start] + NETLIST[end:])


def test_a_subcircuit_that_is_no_leaf_fails():
    with pytest.raises(AreaError, match="not leaves"):
        figures(leaves=["leaf_a", "leaf_drawn"], drawn=DRAWN)


def test_a_drawn_cell_that_is_no_leaf_fails():
    with pytest.raises(AreaError):
        figures(drawn=["leaf_c"])


@pytest.mark.parametrize("old, new", [
    ("xdrawn A B VSS leaf_drawn\n", ""),
    ("xb A B VDD VSS leaf_b", "xb A B VDD VSS leaf_c"),
    ("xb A B VDD VSS leaf_b", "xb A B VDD leaf_b"),
    ("xa2 B A VSS leaf_a", "xa2 B A VDD VSS top"),
    ("xa2 B A VSS leaf_a", "ra2 B A 1k"),
    ("xmid A B VDD VSS mid", "xmid A B VDD VSS middle"),
    (".ends top", ""),
    (".subckt top", ".subckt toplevel"),
])
def test_broken_hierarchy_fails(old, new):
    assert old in HIERARCHY
    with pytest.raises(AreaError):
        figures(hierarchy=HIERARCHY.replace(old, new))


def test_a_leaf_defined_again_in_the_hierarchy_fails():
    with pytest.raises(AreaError, match="twice"):
        figures(hierarchy=HIERARCHY + "\n.subckt leaf_b IN OUT VDD VSS\n.ends leaf_b\n")


def test_an_ideal_element_is_allowed_only_in_a_drawn_leaf():
    with_capacitor = NETLIST.replace("xr1 A B VSS rppd", "C1 A B 1p\nxr1 A B VSS rppd")
    with pytest.raises(AreaError, match="footprint"):
        figures(netlist=with_capacitor)
    assert figures(netlist=with_capacitor, drawn=DRAWN + ["leaf_a"])["mim_leaf_a_um2"] == pytest.approx(225)


# configuration and command

def test_configured_cells():
    assert configured_cells(CASES / "area_config.toml") == (LEAVES, ["leaf_drawn"])


@pytest.mark.parametrize("name", ["area_config_garbled.toml", "area_config_missing.toml", "area_leaves.spice"])
def test_configured_cells_rejects(name):
    with pytest.raises(AreaError):
        configured_cells(CASES / name)


def test_main_prints_figures(capsys):
    arguments = ["--netlist", str(CASES / "area_leaves.spice"), "--hierarchy", str(CASES / "area_hierarchy.spice"),
                 "--top", "top", "--config", str(CASES / "area_config.toml")]
    assert main(arguments) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["mim_um2"]) == pytest.approx(1250)
    assert "area_leaf_drawn_um2" not in lines


def test_main_takes_the_netlist_from_the_environment(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "area_leaves.spice"))
    arguments = ["--hierarchy", str(CASES / "area_hierarchy.spice"), "--top", "top",
                 "--leaves", *LEAVES, "--drawn", *DRAWN]
    assert main(arguments) == 0
    assert "mim_um2 = 1250\n" in capsys.readouterr().out


@pytest.mark.parametrize("arguments", [
    ["--netlist", str(CASES / "area_missing.spice")],
    ["--hierarchy", str(CASES / "area_missing.spice")],
    ["--config", str(CASES / "area_config_garbled.toml")],
])
def test_main_fails_on_missing_or_garbled_input(arguments, capsys):
    base = {"--netlist": str(CASES / "area_leaves.spice"), "--hierarchy": str(CASES / "area_hierarchy.spice"),
            "--config": str(CASES / "area_config.toml")}
    base[arguments[0]] = arguments[1]
    flat = [word for pair in base.items() for word in pair] + ["--top", "top"]
    assert main(flat) == 1
    assert capsys.readouterr().out == ""


def test_main_without_a_netlist_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert main(["--leaves", *LEAVES, "--drawn", *DRAWN]) == 1
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err


# the project's own cells

def test_project_hierarchy_places_each_leaf():
    leaves, drawn = configured_cells(ROOT / "signoff" / "lna.toml")
    netlist = "\n".join((ROOT / "cells" / f"{name}.sp").read_text() for name in leaves)
    hierarchy = [(name, (ROOT / "cells" / name).read_text()) for name in ("lna_path.sp", "lna_top.sp")]
    result = area_figures(netlist, hierarchy, leaves, drawn)

    # one comparator for the collector detector and one for the input detector
    expected = [2 if name == "lna_cmp" else 1 for name in leaves]
    assert [result[f"instances_{name}"] for name in leaves] == expected
    assert result["mim_um2"] > 0
