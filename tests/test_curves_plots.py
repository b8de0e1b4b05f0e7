# ==============================================================================
# test_curves_plots.py : reading the recorded runs of the curves
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "curves"))

import plots  # noqa: E402
import port_sweep  # noqa: E402
from analysis.waveform import write  # noqa: E402

EXTRACTED = "* The cells of bench twotone\n* mixer, extracted by Magic\n.subckt mixer vdd vss\n.ends\n"
SCHEMATIC = "* The cells of bench twotone\n* mixer\n.subckt mixer vdd vss\n.ends\n"
CORE_ONLY = "* The cells of bench twotone\n* mixer_core, extracted by Magic\n.subckt mixer_core vdd vss\n.ends\n"


def values_file(out, lines):
    (out / "spec").mkdir(parents=True, exist_ok=True)
    (out / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")


def twotone_run(out, level, iip3, printed_level=None, cells=EXTRACTED, code=10, deck_code=None):
    """One calibrated run whose fundamental is 10 dB over the input and whose
    products meet it at iip3."""
    folder = out / "spec" / "twotone" / f"tt_rf_dbm_{level:.1f}"
    folder.mkdir(parents=True)
    time = np.arange(3001) * 50e-12
    fundamental = 10 ** ((level + 10) / 20)
    product = 10 ** ((3 * level + 10 - 2 * iip3) / 20)
    signal = (fundamental * (np.cos(2 * np.pi * 100e6 * time) + np.cos(2 * np.pi * 110e6 * time))
              + product * (np.cos(2 * np.pi * 90e6 * time) + np.cos(2 * np.pi * 120e6 * time)))
    write(folder / "twotone.txt", ["time", "v(if_p)", "v(if_n)"], [time, 1.4 + signal / 2, 1.4 - signal / 2])
    (folder / "twotone.sp").write_text(f".param rf_dbm=-20\n.param code=16\n"
                                       f".param code={code if deck_code is None else deck_code}\n"
                                       f".param rf_dbm={printed_level or level}\n")
    (folder / "command.log").write_text(f"code = {code}\ncycles = 25\niip3_dbm = {iip3}\n")
    (folder / "cells.spice").write_text(cells)
    return f"iip3,tt rf_dbm={level:.1f},{iip3},dBm,configured"


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def test_run_point_is_read_with_its_conditions():
    assert plots.parse_where("ss_hot code=16.0") == ("ss_hot", {"code": 16.0})
    assert plots.parse_where("tt") == ("tt", {})


@pytest.mark.parametrize("where", ["", "tt sample 3", "tt code=x", "tt code"])
def test_unreadable_run_point_fails(where):
    with pytest.raises(plots.CurveError):
        plots.parse_where(where)


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(plots.CurveError):
        plots.read_values(tmp_path)
    values_file(tmp_path, ["iip3,tt rf_dbm=-30.0,nan,dBm,configured"])
    with pytest.raises(plots.CurveError):
        plots.read_values(tmp_path)
    values_file(tmp_path, ["iip3,tt rf_dbm=-30.0,high,dBm,configured"])
    with pytest.raises(plots.CurveError):
        plots.read_values(tmp_path)


def test_last_parameter_of_the_deck_counts(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(".param code=16\nV1 a 0 1\n.param code=5.0\n")
    assert plots.deck_param(deck, "code") == 5
    with pytest.raises(plots.CurveError):
        plots.deck_param(deck, "rf_dbm")
    with pytest.raises(plots.CurveError):
        plots.deck_param(tmp_path / "none.sp", "code")


def test_netlist_source(tmp_path):
    (tmp_path / "cells.spice").write_text(EXTRACTED)
    assert plots.netlist_source(tmp_path) == "extracted analog level"
    (tmp_path / "cells.spice").write_text(SCHEMATIC)
    assert plots.netlist_source(tmp_path) == "schematic analog level"
    for text in ("* nothing\n", CORE_ONLY):
        (tmp_path / "cells.spice").write_text(text)
        with pytest.raises(plots.CurveError):
            plots.netlist_source(tmp_path)


# ------------------------------------------------------------------------------
# Two-tone sweep
# ------------------------------------------------------------------------------

def test_twotone_sweep_gives_its_intercept(tmp_path):
    levels = [-40.0, -30.0, -20.0, -10.0]
    values_file(tmp_path, [twotone_run(tmp_path, level, 4.0) for level in reversed(levels)])
    points = plots.twotone_points(tmp_path, levels)
    assert [point["level"] for point in points] == levels
    assert {point["code"] for point in points} == {10}
    assert points[0]["fundamental"] == pytest.approx(-30.0, abs=1e-3)
    assert points[0]["products"][1] == pytest.approx(-118.0, abs=1e-3)

    fit = plots.twotone_fit(points, -20)
    assert fit["levels"] == [-40.0, -30.0, -20.0]
    for product in fit["products"]:
        assert product["iip3"] == pytest.approx(4.0, abs=1e-3)
        assert product["slope"] == pytest.approx(3.0, abs=1e-3)


def test_twotone_point_judged_at_another_power_fails(tmp_path):
    # the post took -20 dBm for a run at -30 dBm, so its figure is 10 dB high
    line = twotone_run(tmp_path, -30.0, 4.0).replace(",4.0,", ",14.0,")
    values_file(tmp_path, [line])
    with pytest.raises(plots.CurveError):
        plots.twotone_points(tmp_path, [-30.0])


def test_twotone_deck_at_another_power_fails(tmp_path):
    values_file(tmp_path, [twotone_run(tmp_path, -30.0, 4.0, printed_level=-20.0)])
    with pytest.raises(plots.CurveError):
        plots.twotone_points(tmp_path, [-30.0])


def test_twotone_deck_off_the_stored_code_fails(tmp_path):
    values_file(tmp_path, [twotone_run(tmp_path, -30.0, 4.0, code=10, deck_code=16)])
    with pytest.raises(plots.CurveError):
        plots.twotone_points(tmp_path, [-30.0])


def test_twotone_runs_at_different_codes_fail(tmp_path):
    values_file(tmp_path, [twotone_run(tmp_path, -30.0, 4.0, code=10), twotone_run(tmp_path, -20.0, 4.0, code=11)])
    with pytest.raises(plots.CurveError):
        plots.twotone_points(tmp_path, [-30.0, -20.0])


def test_twotone_missing_power_fails(tmp_path):
    values_file(tmp_path, [twotone_run(tmp_path, -30.0, 4.0)])
    with pytest.raises(plots.CurveError):
        plots.twotone_points(tmp_path, [-30.0, -20.0])
    with pytest.raises(plots.CurveError):
        plots.twotone_fit(plots.twotone_points(tmp_path, [-30.0]), -20)


def test_mixed_netlists_fail(tmp_path):
    values_file(tmp_path, [twotone_run(tmp_path, -30.0, 4.0), twotone_run(tmp_path, -20.0, 4.0, cells=SCHEMATIC)])
    points = plots.twotone_points(tmp_path, [-30.0, -20.0])
    with pytest.raises(plots.CurveError):
        plots.one_source(point["folder"] for point in points)


# ------------------------------------------------------------------------------
# Code sweep
# ------------------------------------------------------------------------------

def code_run(out, corner, code, gain):
    folder = out / "spec" / "pins" / f"{corner}_code_{code:.1f}"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f".param code={code}\n")
    return f"function_typical,{corner} code={code:.1f},{gain},dB,configured"


def test_code_sweep_by_corner(tmp_path):
    lines = [code_run(tmp_path, corner, code, 0.1 * code + index)
             for index, corner in enumerate(plots.CORNERS) for code in (0, 16, 31)]
    values_file(tmp_path, lines)
    gains, folders = plots.code_sweep(tmp_path, [0, 16, 31])
    assert gains["ss_cold", 16] == pytest.approx(2.6)
    assert gains["ff_hot", 31] == pytest.approx(7.1)
    assert len(folders) == 15


def test_code_sweep_missing_code_fails(tmp_path):
    values_file(tmp_path, [code_run(tmp_path, corner, code, 5.0) for corner in plots.CORNERS for code in (0, 16)])
    with pytest.raises(plots.CurveError):
        plots.code_sweep(tmp_path, [0, 16, 31])


# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------

def test_settings_of_the_signoff_twotone_bench():
    settings = plots.post_settings("twotone", "intercept")
    assert settings.pin == -20
    assert settings.fund_freq == 100e6 and sorted(settings.im3_freq) == [90e6, 120e6]
    assert settings.stop > settings.start


def test_settings_inside_a_calibrated_command():
    settings = plots.post_settings("wake", "settling")
    assert settings.file == "wake.txt" and settings.final_to > settings.final_from > settings.enable


def test_unknown_or_other_bench_fails(tmp_path):
    config = tmp_path / "mixer.toml"
    config.write_text('[[bench]]\nname = "twotone"\ndeck = "bench/twotone.sp"\n'
                      'post = "python3 -m analysis.tone x.txt --signal a --freq 1e6 --from 0 --to 1e-6"\n')
    with pytest.raises(plots.CurveError):
        plots.post_settings("twotone", "intercept", config)
    with pytest.raises(plots.CurveError):
        plots.post_settings("wake", "settling", config)


# ------------------------------------------------------------------------------
# Port sweep
# ------------------------------------------------------------------------------

POLE_HZ   = 400e6
FLAT_GAIN = 6.0

# |Gamma| at 1.85 GHz and its change to 2.0 GHz, so that the worst return loss
# falls at the top of the band at tt and ff_hot and at the bottom at ss_cold
REFLECTION = {"tt": (0.06, 0.01), "ss_cold": (0.12, -0.03), "ff_hot": (0.05, 0.004)}


def port_gain_db(f_rf):
    return FLAT_GAIN - 10 * np.log10(1 + ((f_rf - port_sweep.F_LO) / POLE_HZ) ** 2)


def port_gamma(corner, f_rf):
    first, change = REFLECTION[corner]
    return (first + change * (f_rf - 1.85e9) / 0.15e9) * np.exp(-1.3j)


def port_run(folder, corner, f_rf, code, deck_f_rf=None):
    """One run of port_tones.sp, 60 to 100 ns at 10 ps."""
    run = folder / port_sweep.run_name(f_rf)
    run.mkdir(parents=True)
    time = 60e-9 + np.arange(4001) * 10e-12
    gamma = port_gamma(corner, f_rf)
    emf = 6.3e-3 * np.cos(2 * np.pi * f_rf * time)
    port = abs(1 + gamma) / 2 * 6.3e-3 * np.cos(2 * np.pi * f_rf * time + np.angle(1 + gamma))
    gate = 0.8 + 2e-3 * np.cos(2 * np.pi * f_rf * time + 0.4)
    differential = (2e-3 * 10 ** (port_gain_db(f_rf) / 20) * np.cos(2 * np.pi * (f_rf - port_sweep.F_LO) * time)
                    + 0.11 * np.sin(2 * np.pi * port_sweep.F_LO * time))
    common = 1.4 + 0.002 * np.cos(2 * np.pi * port_sweep.F_LO * time)
    write(run / port_sweep.TONES, ["time", "v(if_p)", "v(if_n)", "v(xdut.gate)", "v(rf)", "v(rf_source)"],
          [time, common + differential / 2, common - differential / 2, gate, port, emf])
    (run / port_sweep.DECK.name).write_text(f".param f_rf=1.9e9\n.param code={code}\n.param f_rf={deck_f_rf or f_rf}\n")


def port_sweep_out(out, corners=plots.PORT_CORNERS, shift=None, deck_f_rf=None):
    """Runs of the port sweep with their logs. shift moves one printed
    figure, (corner, name, dB). deck_f_rf sets another f_rf in the 1.9 GHz deck."""
    for index, corner in enumerate(corners):
        folder = out / "spec" / "port_sweep" / corner
        code = 11 + index
        for f_rf in port_sweep.frequencies():
            port_run(folder, corner, f_rf, code, deck_f_rf if f_rf == 1.9e9 else None)

        losses = {f_rf: -20 * np.log10(abs(port_gamma(corner, f_rf))) for f_rf in port_sweep.RF_BAND}
        worst = min(losses, key=losses.get)
        figures = {"code": code, "cycles": 25}
        figures |= {port_sweep.gain_name(f_rf): port_gain_db(f_rf) for f_rf in port_sweep.RF_GAIN}
        figures |= {port_sweep.return_loss_name(f_rf): loss for f_rf, loss in losses.items()}
        figures |= {"worst_return_loss_db": losses[worst], "worst_return_loss_mhz": worst / 1e6,
                    "lo_feedthrough_differential_mv": 110.0, "lo_feedthrough_common_mv": 2.0}
        if corner == "tt":
            figures |= {"flat_gain_db": FLAT_GAIN, "pole_mhz": POLE_HZ / 1e6,
                        "if_1db_mhz": POLE_HZ / 1e6 * np.sqrt(10 ** 0.1 - 1), "fit_error_db": 0.0}
        if shift and shift[0] == corner:
            figures[shift[1]] += shift[2]
        (folder / "command.log").write_text("".join(f"{name} = {value:.6g}\n" for name, value in figures.items()))
        (folder / "cells.spice").write_text(SCHEMATIC)


def test_port_sweep_is_recomputed_and_checked(tmp_path):
    port_sweep_out(tmp_path)
    ports = plots.port_runs(tmp_path)
    assert [ports[corner]["code"] for corner in plots.PORT_CORNERS] == [11, 12, 13]
    assert ports["tt"]["figures"]["worst_return_loss_mhz"] == 1950
    assert ports["ss_cold"]["figures"]["worst_return_loss_mhz"] == 1850
    assert ports["ss_cold"]["figures"]["worst_return_loss_db"] == pytest.approx(-20 * np.log10(0.12), abs=1e-3)
    assert ports["tt"]["figures"]["pole_mhz"] == pytest.approx(400.0, rel=1e-6)
    assert ports["tt"]["figures"]["lo_feedthrough_common_mv"] == pytest.approx(2.0, abs=1e-3)
    assert "pole_mhz" not in ports["ff_hot"]["figures"]


@pytest.mark.parametrize("shift", [("ff_hot", "return_loss_1900mhz_db", 0.5), ("tt", "if_1db_mhz", -2.0),
                                   ("ss_cold", "lo_feedthrough_common_mv", 2.0)])
def test_port_figure_that_disagrees_fails(tmp_path, shift):
    port_sweep_out(tmp_path, shift=shift)
    with pytest.raises(plots.CurveError, match=shift[1]):
        plots.port_runs(tmp_path)


def test_port_run_at_another_frequency_fails(tmp_path):
    port_sweep_out(tmp_path, deck_f_rf=1.95e9)
    with pytest.raises(plots.CurveError, match="f_rf"):
        plots.port_runs(tmp_path)


def test_port_sweep_missing_a_corner_fails(tmp_path):
    port_sweep_out(tmp_path, corners=["tt", "ss_cold"])
    with pytest.raises(plots.CurveError, match="ff_hot"):
        plots.port_runs(tmp_path)


def test_port_section_states_the_figures(tmp_path):
    port_sweep_out(tmp_path)
    text = "\n".join(plots.port_section(plots.port_runs(tmp_path), "schematic analog level"))
    assert "| 2.000 | 200 | 5.03 | 5.03 |" in text
    assert "G0 = 6.00 dB and fp = 400 MHz" in text
    # -1 dB falls at 204 MHz, above the last IF point
    assert "at 204 MHz of IF, beyond the highest IF measured" in text
    assert "| worst | 23.52 at 1950 MHz | 18.42 at 1850 MHz | 25.57 at 1950 MHz |" in text
    assert "Every gain lies inside the window of 3 to 9 dB." in text
    assert "| ss_cold | 12 | 110.0 | 2 |" in text
