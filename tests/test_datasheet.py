import json
import math
import shutil
from pathlib import Path

import pytest
from PIL import Image

from finsco import datasheet, model

ROOT = Path(__file__).parent.parent
BUILD = Path(__file__).parent / "cases" / "datasheet_build"
MODEL = Path(__file__).parent / "cases" / "datasheet_model"
PENDING = Path(__file__).parent / "cases" / "datasheet_pending"


def write(tmp_path, model_folder=MODEL, build=BUILD):
    path = datasheet.build(ROOT, build, model_folder, tmp_path / "doc", pending=PENDING)
    return path.read_text()


@pytest.fixture(scope="module")
def sheet(tmp_path_factory):
    """The datasheet of the fixture run and model, written once for the tests that only read it."""
    return write(tmp_path_factory.mktemp("sheet"))


def line_of(text, start):
    found = [line for line in text.splitlines() if line.startswith(start)]
    assert found, f"no line starting '{start}'"
    return found[0]


# GENERATED FILES
def test_generated_header_and_plot_metadata(tmp_path):
    text = write(tmp_path)
    assert text.splitlines()[0] == datasheet.GENERATED
    pictures = sorted((tmp_path / "doc").glob("datasheet_*.png"))
    assert [path.name for path in pictures] == ["datasheet_data_step.png", "datasheet_frequency.png",
                                                "datasheet_phase_noise.png"]
    for path in pictures:
        image = Image.open(path)
        assert image.size == (640, 400)
        assert image.text["Software"].startswith("finsco/plots.py")
        assert "S1" in image.text["Source"] or "M1" in image.text["Source"]
        assert path.stat().st_size < 60_000
        assert f"]({path.name})" in text


def test_every_figure_names_its_run(sheet):
    text = sheet
    assert "| S1 | sign-off run" in text
    assert "test fixture written by hand, not a simulation" in line_of(text, "| M1 |")
    # the fixture build sits in no checkout of its own, so its revision is not taken from the project's
    assert line_of(text, "| S1 |").split("|")[3].strip() == "not recorded"
    assert line_of(text, "| `ready_time` enable to ready").endswith("| startup, ext., S1 |")
    assert "noise, model, M1" in line_of(text, "| Phase noise at 3 MHz")


# MISSING FIGURES
def test_missing_figure_is_printed_with_its_reason(sheet):
    text = sheet
    current = line_of(text, "| Supply current after ready")
    assert "missing (startup at tt printed no idd_ma)" in current
    assert "missing at every corner" in current
    assert "0.00" not in current
    # the fixture model has tt and ss_cold only
    assert "missing at ss_hot, ff_cold, ff_hot" in line_of(text, "| Effective noise factor")


def test_without_make_model_the_model_figures_are_missing(tmp_path):
    empty = tmp_path / "model"
    empty.mkdir()
    text = write(tmp_path, model_folder=empty)
    noise = line_of(text, "| Phase noise at 3 MHz")
    assert "missing (no " in noise and "make model has not run" in noise
    row = line_of(text, "| `phase_noise` model estimate")
    assert "not measured in S1 (there is no [[bench]] named noise yet)" in row
    assert "-1" not in row.split("|")[3]
    assert "Enable to ready: missing (" in text
    assert "Phase noise: missing (" in text
    assert not (tmp_path / "doc" / "datasheet_phase_noise.png").exists()


def test_model_figures_fill_a_row_the_sign_off_run_lacks(sheet):
    text = sheet
    cells = [cell.strip() for cell in line_of(text, "| `phase_noise` model estimate").split("|")]
    record = json.loads((MODEL / "tt" / "noise" / "noise.json").read_text())
    assert cells[3] == f"{record['pn_3mhz_dbc']:.1f} (M1)"
    assert cells[5] == "missing"


def test_data_step_log_short_of_a_code(tmp_path):
    build = tmp_path / "build"
    shutil.copytree(BUILD, build)
    log = build / "signoff" / "finsco" / "spec" / "datastep" / "tt" / "command.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("code 7:")))
    text = write(tmp_path, build=build)
    assert "Data step: missing (datastep at tt printed 15 of 16 codes" in text


def test_missing_report_fails(tmp_path):
    build = tmp_path / "build"
    shutil.copytree(BUILD, build)
    (build / "signoff" / "finsco" / "report.json").unlink()
    with pytest.raises(datasheet.DatasheetError):
        write(tmp_path, build=build)


# UNMET ROWS
def test_unmet_row_is_listed_with_its_figure(sheet):
    text = sheet
    line = line_of(text, "- `terminal_voltage`")
    assert "(binding row, at most 1.95 V): missed, 2.100 V at ss_cold (stress, ext., S1)" in line
    assert "2.1 V at ss_cold against 1.95 V, in a test record" in line
    stretch = line_of(text, "- `pushing_stretch`")
    assert "(stretch row, at most 40 MHz/V): missed, 52.0 MHz/V at tt" in stretch
    assert "- `bank:off_node_min`: -0.6 V against -0.1 V" in text
    assert "`terminal_voltage` misses (2.100 V at ss_cold against at most 1.95 V)" in text


def test_worst_corner_is_found_in_either_order(tmp_path):
    build = tmp_path / "build"
    shutil.copytree(BUILD, build)
    values = build / "signoff" / "finsco" / "spec" / "values.csv"
    lines = values.read_text().splitlines()
    stress = [line for line in lines if line.startswith("terminal_voltage")]
    others = [line for line in lines if not line.startswith("terminal_voltage")]
    values.write_text("\n".join(others + stress[::-1]) + "\n")
    text = write(tmp_path, build=build)
    assert "missed, 2.100 V at ss_cold" in line_of(text, "- `terminal_voltage`")


def test_pending_keys():
    assert datasheet.row_key("finsco:spec:terminal_voltage") == "terminal_voltage"
    assert datasheet.row_key("crossed:data_step_min") is None
    assert datasheet.row_key("ci:time") is None


# READ WINDOWS
WINDOW_DECK = """* window
venable endrive 0 pwl(0 0 7n 0 7.1n {vdd})
.control
  meas tran first when tank=0 rise=1 td=150n
  meas tran last when tank=0 rise=41 td=150n
.endc
"""


def test_read_window_counts_from_the_enable_edge():
    assert datasheet.read_window(WINDOW_DECK) == (pytest.approx(143.0), 40)
    assert datasheet.read_window(WINDOW_DECK.replace("pwl(0 0 7n", "pwl(0 0 27n")) == (pytest.approx(123.0), 40)


def test_read_windows_of_the_committed_benches():
    words = datasheet.read_windows(ROOT)
    assert words["pushing"] == "read over 80 cycles from 115 ns after enable, while vb still settles"
    assert words["pulling"] == "read over 80 cycles from 125 ns after enable, while vb still settles"


@pytest.mark.parametrize("garbled", [
    WINDOW_DECK.replace("venable", "vstart"),
    WINDOW_DECK.replace("rise=41 td=150n", "rise=41 td=160n"),
    WINDOW_DECK.replace("td=150n\n  meas", "td=15x0n\n  meas").replace("rise=41 td=150n", "rise=41 td=15x0n"),
])
def test_unreadable_read_window_fails(garbled):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_window(garbled)


def test_early_reads_are_named_beside_their_figures(sheet):
    text = sheet
    assert line_of(text, "| Supply pushing, magnitude").endswith("from 115 ns after enable, while vb still settles |")
    assert line_of(text, "| `pushing_stretch`").endswith("from 115 ns after enable, while vb still settles |")
    assert "from 125 ns after enable, while vb still settles" in line_of(text, "| Pulling by the PA-driver load")
    assert "Gn / (Gn + Re Y)" in text


# README
def test_readme_block_is_rewritten(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"# x\n\n## Results\n\n{datasheet.README_START}\nstale table\n{datasheet.README_END}\n\nafter\n")
    datasheet.build(ROOT, BUILD, MODEL, tmp_path / "doc", readme=readme, pending=PENDING)
    text = readme.read_text()
    assert "stale table" not in text and text.endswith(f"{datasheet.README_END}\n\nafter\n")
    assert "| `terminal_voltage` largest voltage" in text
    assert datasheet.LOOP_GAIN in text


def test_readme_without_markers_fails(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("# x\n\n## Results\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.build(ROOT, BUILD, MODEL, tmp_path / "doc", readme=readme, pending=PENDING)


# MAKE MODEL INPUTS
def test_corner_settings_from_a_header():
    header = "* ss_cold\n.include /pdk/corners/ss.spice\n.option seed=1 \n.temp 0\n.param vdd=0.9\n"
    assert model.corner_settings(header) == {"vdd": "0.9", "temp": "0", "process": "ss", "seed": "1"}
    with pytest.raises(model.ModelRunError):
        model.corner_settings("* tt\n.temp 27\n")


def test_waveform_deck_writes_the_tank_and_bias(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=1.0\n")
    cells = tmp_path / "cells.spice"
    cells.write_text("* none\n")
    deck = model.waveform_deck(ROOT, header, cells)
    write_line = [line for line in deck.splitlines() if line.startswith("write startup.raw")]
    assert len(write_line) == 1
    for vector in model.WAVEFORM_VECTORS:
        assert f" {vector}" in write_line[0]
    assert model.deck_times(deck) == pytest.approx(260e-9)


# START-UP TIME
def test_start_up_table_sets_the_model_beside_the_bench(sheet):
    # fixture tt, code 15: Q 8, g 3.15 at 2.319 GHz, 900 mV at ready, budget times of 30 and 25 ns
    tau = 2 * 8.0 / ((3.15 - 1) * 2 * math.pi * 2.319e9)
    expected = (30e-9 + tau * math.log(0.9 / 50e-6) + 25e-9) * 1e9
    assert line_of(sheet, "| 15 |") == f"| 15 | {expected:.1f} |"
    assert line_of(sheet, "| startup bench, code 15") == "| startup bench, code 15 (ext., S1) | 30.2 |"
    ss_cold = line_of(sheet, "- ss_cold:")
    assert "(enable-to-ready budget)" in ss_cold
    assert "start-up time missing (no startup run at ss_cold in S1)" in ss_cold


def test_a_voided_run_of_signoff_sim_is_a_failure():
    log = ("startup tt: ngspice: Error during 'write': no writable vector found.; see run.log\n"
           "range tt: first=1.40e-07, f_low_ghz=2.4933, f_high_ghz=2.9443\n"
           "row coarse_low, missed on the schematic: 2.49333 GHz (at most 2.4) at tt\n")
    assert model.run_failures(log, ("range",), ("tt",)) == []
    assert model.run_failures(log, ("startup", "range"), ("tt", "ss_cold")) == [
        "startup at tt made no figures", "startup at ss_cold made no figures", "range at ss_cold made no figures"]


def test_garbled_values_fail(tmp_path):
    build = tmp_path / "build"
    shutil.copytree(BUILD, build)
    values = build / "signoff" / "finsco" / "spec" / "values.csv"
    values.write_text(values.read_text() + "ready_time,ff_hot,,ns,schematic\n")
    with pytest.raises(datasheet.DatasheetError):
        write(tmp_path, build=build)
