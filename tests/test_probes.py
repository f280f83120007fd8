import pytest

from finsco import netlist, probes


def schematic(cases):
    return netlist.with_includes(cases / "probe_bench.spice", cases)


def test_probes_stay_on_the_schematic(cases):
    text = schematic(cases)
    mapped = probes.map_probes(text, text, text)
    assert "let gm1 = (@m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[gm])" in mapped
    assert "let gm3 = (@m.xdut.xm3.msky130_fd_pr__nfet_01v8_lvt[gm])" in mapped


def test_probes_sum_the_extracted_fingers(cases):
    text = schematic(cases)
    bench = (cases / "probe_bench.spice").read_text().replace(".include probe_core.spice", "")
    actual = (cases / "probe_extracted.spice").read_text() + bench
    mapped = probes.map_probes(text, text, actual)
    line = next(line for line in mapped.splitlines() if line.startswith("let gm1"))
    # both M1 fingers, one turned round; not M2 and not the dummy
    assert line == (
        "let gm1 = (@m.xdut.x1.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.x2.msky130_fd_pr__nfet_01v8_lvt[gm])"
    )
    line = next(line for line in mapped.splitlines() if line.startswith("let gm3"))
    assert line.count("[gm]") == 4


def test_probe_with_no_device_in_its_place_fails(cases):
    text = schematic(cases)
    bench = (cases / "probe_bench.spice").read_text().replace(".include probe_core.spice", "")
    actual = (cases / "probe_extracted.spice").read_text().replace("X1 da gb", "X1 da ga").replace(
        "X2 vss gb da", "X2 vss ga da") + bench
    with pytest.raises(netlist.NetlistError):
        probes.map_probes(text, text, actual)


def test_probe_of_an_unknown_device_fails(cases):
    text = schematic(cases)
    with pytest.raises(netlist.NetlistError):
        probes.map_probes(text.replace("xm1.", "xm9."), text, text)


def test_assembled_deck_takes_the_cells_from_sign_off(cases, tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text((cases / "probe_extracted.spice").read_text())
    deck = probes.assemble(cases / "probe_bench.spice", cases, "/header.spice", cells)
    assert deck.splitlines()[:3] == ["* bench around a two-device core", ".include /header.spice", f".include {cells}"]
    assert ".subckt core" not in deck
    assert "@m.xdut.x8.msky130_fd_pr__nfet_01v8_lvt[gm]" in deck


def test_missing_include_fails(tmp_path):
    (tmp_path / "bench.spice").write_text("* bench\n.include nowhere.spice\n.end\n")
    with pytest.raises(netlist.NetlistError):
        netlist.with_includes(tmp_path / "bench.spice", tmp_path)
