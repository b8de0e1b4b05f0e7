# ==============================================================================
# test_bench_calibrated.py : deck assembly of the calibrated benches
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import calibrated  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def signoff_files(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text(".param mismatch_factor=1\n.temp 27\n.param vdd=1.8\n.param ibias_dc=9e-06\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_PROCESS", "ss")
    return header, netlist


# ------------------------------------------------------------------------------
# Assembly
# ------------------------------------------------------------------------------

def test_assembly_replaces_the_kit_and_the_leaf_blocks(signoff_files):
    header, netlist = signoff_files
    lines = calibrated.assemble(ROOT / "bench" / "pins.sp", {"code": 21}).split("\n")
    assert lines[0].startswith("pins:")
    assert lines[1] == f'.include "{header}"' and lines[2] == f'.include "{netlist}"'
    assert not any(line.startswith(".lib") for line in lines)
    assert not any("circuit" in line for line in lines)
    assert f'.include "{ROOT / "bench" / "sources.sp"}"' in lines


# Decks that wire blocks from their own schematics: lo_drive.sp reads the
# switch gates, which the flat extraction renames, and core.sp belongs to
# the core's configuration, whose run supplies the core alone.
OWN_SCHEMATIC_DECKS = {"lo_drive.sp", "core.sp"}
DRAWN = ["mixer", "mixer_core", "bias_dac", "transconductor", "switching_pair", "if_load", "replica",
         "lo_bias", "reference_divider", "strongarm", "port_termination"]


def test_every_deck_takes_the_level_from_the_run(signoff_files):
    # one mixer in each run, the one in the run's netlist (extracted)
    for deck in sorted((ROOT / "bench").glob("*.sp")):
        if deck.name in OWN_SCHEMATIC_DECKS:
            continue
        text = calibrated.assemble(deck, {})
        for block in DRAWN:
            assert f"/circuit/{block}.sp" not in text, (deck.name, block)


def test_schematic_level_only_on_request(signoff_files):
    header, netlist = signoff_files
    lines = calibrated.assemble(ROOT / "bench" / "noise_state.sp", {}, schematic_level=True).split("\n")
    level = f'.include "{ROOT / "circuit" / "mixer.sp"}"'
    assert lines.count(level) == 1
    # ngspice keeps the first definition, so the schematics stand first
    assert lines.index(level) < lines.index(f'.include "{netlist}"')
    for block in DRAWN:
        assert f'.include "{ROOT / "circuit" / f"{block}.sp"}"' in lines, block


def test_parameters_come_last_so_they_win(signoff_files):
    lines = calibrated.assemble(ROOT / "bench" / "pins.sp", {"code": 21}).split("\n")
    assert lines.index(".param code=21") == lines.index(".end") - 1
    assert lines.index(".param code=21") > max(number for number, line in enumerate(lines) if "code_pins.sp" in line)


def test_drift_conditions_follow_the_header(signoff_files):
    lines = calibrated.assemble(ROOT / "bench" / "pins.sp", {}, (85, 1.62)).split("\n")
    assert lines[3:5] == [".temp 85", ".param vdd=1.62"]
    assert ".param vdd=1.8" not in lines


def test_corner_parameters_win_over_the_deck_defaults(signoff_files):
    lines = calibrated.assemble(ROOT / "bench" / "pins.sp", {"code": 21}).split("\n")
    default = max(number for number, line in enumerate(lines) if "sources.sp" in line)
    assert default < lines.index(".param ibias_dc=9e-06") < lines.index(".param code=21")
    assert lines.index(".param vdd=1.8") > default
    assert ".param mismatch_factor=1" not in lines


def test_drift_direction_by_process(monkeypatch):
    monkeypatch.setenv("SIGNOFF_PROCESS", "ss")
    assert calibrated.drift_conditions() == ((-40, 1.98), (85, 1.62))
    monkeypatch.setenv("SIGNOFF_PROCESS", "ff")
    assert calibrated.drift_conditions() == ((85, 1.62), (-40, 1.98))
    monkeypatch.setenv("SIGNOFF_PROCESS", "sf")
    with pytest.raises(calibrated.BenchError):
        calibrated.drift_conditions()


def test_missing_include_fails(signoff_files, tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken\n.include nothing_here.sp\n.end\n")
    with pytest.raises(calibrated.BenchError, match="cannot find"):
        calibrated.assemble(deck, {})


def test_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(calibrated.BenchError, match="SIGNOFF_HEADER"):
        calibrated.assemble(ROOT / "bench" / "pins.sp", {})


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_figures_read_measures_and_skip_other_lines():
    text = ("code                =  1.70000e+01\n"
            "drop_mv             =  1.972100e+02 from=  1.5e-07 to=  2.5e-07\n"
            "Doing analysis at TEMP = 27.000000\n"
            "cycles = failed\n")
    found = calibrated.figures(text)
    assert found == {"code": 17.0, "drop_mv": 197.21}


# ------------------------------------------------------------------------------
# Replica tracking
# ------------------------------------------------------------------------------

def test_tracking_is_the_main_drop_over_the_replica_drop():
    assert calibrated.tracking_pct(196.0, 200.0) == pytest.approx(-2.0)
    assert calibrated.tracking_pct(200.0, 196.0) == pytest.approx(100 * 4 / 196)


@pytest.mark.parametrize("main, replica", [(196.0, 0.0), (196.0, -200.0), (0.0, 200.0), (float("nan"), 200.0)])
def test_tracking_refuses_drops_that_cannot_be_compared(main, replica):
    with pytest.raises(calibrated.BenchError):
        calibrated.tracking_pct(main, replica)
