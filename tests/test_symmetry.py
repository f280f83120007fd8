import pytest

from finsco import symmetry

NETS = ["da", "db", "ga", "gb"]


def totals_of(cases, name):
    return symmetry.loads((cases / name).read_text(), NETS)


def exit_message(path):
    with pytest.raises(SystemExit) as stop:
        symmetry.main([str(path)])
    assert stop.value.code not in (0, None)
    return str(stop.value.code)


def test_dummy_on_one_well_is_counted_through_its_bulk(cases):
    totals = totals_of(cases, "symmetry_unbalanced.spice")
    # upper finger source and drain, the dummy's two ends, tail drain
    assert totals["da"]["area"] == pytest.approx(0.825 + 0.825 + 0.825 + 3.3 + 0.66)
    assert totals["da"]["perimeter"] == pytest.approx(5.33 + 5.33 + 5.33 + 21.32 + 4.66)
    assert totals["db"]["area"] == pytest.approx(0.825 + 0.825 + 0.66)
    assert totals["db"]["perimeter"] == pytest.approx(5.33 + 5.33 + 4.66)


def test_capacitors_are_summed_on_both_ends(cases):
    totals = totals_of(cases, "symmetry_unbalanced.spice")
    assert totals["da"]["capacitance"] == pytest.approx(2.5e-15)
    assert totals["db"]["capacitance"] == pytest.approx(1.5e-15)
    assert totals["ga"]["capacitance"] == pytest.approx(1.5e-15)
    assert totals["gb"]["capacitance"] == pytest.approx(1.2e-15)
    assert totals["ga"]["area"] == 0


def test_imbalance_fails_with_its_sign(cases, capsys):
    message = exit_message(cases / "symmetry_unbalanced.spice")
    assert "da/db area" in message and "ga/gb capacitance" in message
    assert "ga/gb area" not in message
    printed = capsys.readouterr().out
    assert "+94.34 %" in printed
    assert "+50.00 %" in printed
    assert "+22.22 %" in printed


def test_swapped_sides_flip_the_sign(cases, capsys):
    message = exit_message(cases / "symmetry_swapped.spice")
    assert "da/db capacitance" in message
    printed = capsys.readouterr().out
    assert "-94.34 %" in printed
    assert "-50.00 %" in printed
    assert "-22.22 %" in printed
    assert "+94.34 %" not in printed


def test_balanced_netlist_passes(cases, capsys):
    symmetry.main([str(cases / "symmetry_balanced.spice")])
    printed = capsys.readouterr().out
    assert "-0.33 %" in printed
    assert "every pair within 1 %" in printed


def test_limit_is_one_percent():
    totals = {net: {"area": 1.0, "perimeter": 1.0, "capacitance": 1e-15} for net in NETS}
    totals["db"]["area"] = 1.0099
    assert symmetry.report(totals)[1] == []
    totals["db"]["area"] = 1.0102
    assert symmetry.report(totals)[1] == ["da/db area"]


def test_missing_file_fails(cases):
    assert "cannot read" in exit_message(cases / "no_such_netlist.spice")


def test_garbled_line_fails(cases):
    message = exit_message(cases / "symmetry_garbled.spice")
    assert "line 6" in message and "Cw1 db vdd" in message


def test_net_on_no_card_fails(cases):
    assert "no card on gb" in exit_message(cases / "symmetry_no_gb.spice")
