import pytest

from finsco import extraction


def devices(text):
    found = {}
    for line in text.splitlines():
        card = extraction.mos_card(line)
        if card:
            nodes, values = card
            found[nodes[0]] = (nodes[1:], values)
    return found


@pytest.fixture
def merged(cases):
    return extraction.merge((cases / "fingers.spice").read_text())


def test_parallel_fingers_become_one_device(merged):
    nodes, values = devices(merged)["X0"]
    assert nodes == ["a", "g", "vss", "vss", "sky130_fd_pr__nfet_01v8_lvt"]
    assert float(values["w"]) == 15
    assert values["nf"] == "3"


def test_reversed_finger_keeps_drain_and_source_apart(merged):
    _, values = devices(merged)["X0"]
    assert float(values["ad"]) == pytest.approx(0.825 + 0.825 + 1.65)
    assert float(values["as"]) == pytest.approx(0.825 + 0.4 + 0)
    assert float(values["pd"]) == pytest.approx(5.33 + 5.33 + 10.66)
    assert float(values["ps"]) == pytest.approx(5.33 + 3 + 0)


def test_other_nets_and_widths_stay_apart(merged):
    found = devices(merged)
    assert set(found) == {"X0", "X3", "X4", "X5"}
    assert found["X3"][1]["nf"] == "1"
    assert found["X4"][1]["w"] == "3"


def test_scale_suffixes_are_read(merged):
    _, values = devices(merged)["X5"]
    assert float(values["ad"]) == pytest.approx(1200 + 0.66)
    assert float(values["pd"]) == pytest.approx(2000 + 4.33)


def test_every_other_card_is_kept(cases, merged):
    source = (cases / "fingers.spice").read_text().splitlines()
    kept = [line for line in source if extraction.mos_card(line) is None]
    assert [line for line in merged.splitlines() if extraction.mos_card(line) is None] == kept


def test_multiplier_is_refused():
    with pytest.raises(extraction.ExtractionError):
        extraction.merge("X0 a g vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=2\n")
