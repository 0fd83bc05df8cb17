"""Tests of the datasheet plots' readers on made-up runs"""

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import plots  # noqa: E402
from lavix import stimulus  # noqa: E402
from lavix.measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "plots"


def table(name):
    return plots.load_table(CASES / name)


@pytest.fixture
def run_copy(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "run", folder)
    return folder


# run record and printout

def test_record_names_the_run():
    record = plots.read_record(CASES / "run")
    assert record["commit"] == "0123abc"
    assert record["command"].startswith("signoff sim signoff/lavix.toml stab drift")


def test_record_missing_or_garbled(run_copy):
    (run_copy / plots.RECORD).write_text('{"command": "signoff sim x", "commit": ')
    with pytest.raises(plots.PlotError):
        plots.read_record(run_copy)
    (run_copy / plots.RECORD).write_text('{"command": "make all", "commit": "0123abc", "changes": [], '
                                         '"date": "2026-01-05", "status": 0}')
    with pytest.raises(plots.PlotError):
        plots.read_record(run_copy)
    (run_copy / plots.RECORD).unlink()
    with pytest.raises(plots.PlotError):
        plots.read_record(run_copy)


def test_printout_figures_and_failed_run():
    runs = plots.read_printout(CASES / "run")
    assert plots.run_figures(runs, "stab", "typical")["pm_diff_deg"] == pytest.approx(74.268)
    assert plots.run_figures(runs, "drift", "typical mismatch")["offset_pct"] == "-0.5..1.5(sigma 1.01)"
    with pytest.raises(plots.PlotError, match="Error"):
        plots.run_figures(runs, "noise", "typical")
    with pytest.raises(plots.PlotError, match="no run"):
        plots.run_figures(runs, "stab", "fast_hot")


def test_printout_missing_or_empty(run_copy):
    (run_copy / plots.PRINTOUT).write_text("Not a sign-off.\n")
    with pytest.raises(plots.PlotError):
        plots.read_printout(run_copy)
    (run_copy / plots.PRINTOUT).unlink()
    with pytest.raises(plots.PlotError):
        plots.read_printout(run_copy)


def test_caption_names_commit_command_and_netlist():
    caption = plots.Run(CASES, "run").caption([CASES / "run" / "spec" / "stab" / "typical"])
    assert "synapse_array from the extracted layout, other blocks from schematic" in caption
    assert "commit 0123abc: signoff sim signoff/lavix.toml" in caption
    assert "2026-01-05" in caption


def test_netlist_words():
    assert "every block from its schematic" in plots.netlist_words([CASES / "cells_schematic.spice"])
    with pytest.raises(plots.PlotError, match="differ"):
        plots.netlist_words([CASES / "cells_schematic.spice", CASES / "run/spec/stab/typical/cells.spice"])
    with pytest.raises(plots.PlotError):
        plots.netlist_words([CASES / "nokit.spice"])
    with pytest.raises(plots.PlotError):
        plots.netlist_words([CASES / "dot.dat"])


# waveforms

def test_dot_transfer_known_fit():
    rows = stimulus.read_csv(CASES / "dot_vectors.csv")
    transfer = plots.dot_transfer(table("dot.dat"), rows)
    np.testing.assert_allclose(transfer["ideal"], [1, 0, -1, 0])
    np.testing.assert_allclose(transfer["outputs"], [0.51, 0.02, -0.49, 0.01], atol=1e-9)

    # a 10 mV bump on the null vector leaves 3/4 of it after the fit
    assert transfer["gain"] == pytest.approx(0.5)
    assert transfer["offset"] == pytest.approx(0.0125)
    assert transfer["fullscale"] == pytest.approx(0.49)
    assert transfer["residual_pct"][1] == pytest.approx(0.75 / 0.49, rel=1e-6)
    assert np.argmax(np.abs(transfer["residual_pct"])) == 1


def test_dot_swapped_outputs_fail():
    data = table("dot.dat")
    data["v(outp)"], data["v(outn)"] = data["v(outn)"], data["v(outp)"]
    with pytest.raises(MeasureError):
        plots.dot_transfer(data, stimulus.read_csv(CASES / "dot_vectors.csv"))


def test_missing_or_garbled_data(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.load_table(tmp_path / "dot.dat")
    garbled = tmp_path / "dot.dat"
    garbled.write_text((CASES / "dot.dat").read_text().replace("0.855", "0.8.55", 1))
    with pytest.raises(plots.PlotError, match="unreadable"):
        plots.load_table(garbled)
    short = tmp_path / "stab.dat"
    short.write_text("\n".join((CASES / "stab.dat").read_text().splitlines()[:-1]) + " 7\n")
    with pytest.raises(plots.PlotError):
        plots.load_table(short)


def test_wakeup_cases_from_each_release():
    first, second = plots.wakeup_cases(table("wakeup.dat"))
    assert first["release_ns"] == pytest.approx(233.0)
    assert second["release_ns"] == pytest.approx(923.0)
    assert first["final"] == pytest.approx(0.5)
    assert second["final"] == pytest.approx(0.48)
    assert first["time_ns"].min() >= -50 and first["time_ns"].max() <= stimulus.WAKE_HOLD - 2 - 1

    # ready rises 250 ns after the release, in units of its own high level
    rise = first["time_ns"][np.argmax(first["ready"] > 0.5)]
    assert rise == pytest.approx(250.5)
    assert first["pd"].max() == pytest.approx(1.0)


def test_wakeup_without_ready_fails():
    data = table("wakeup.dat")
    data["v(readyr)"] = np.zeros_like(data["v(readyr)"])
    with pytest.raises(MeasureError):
        plots.wakeup_cases(data)


def test_settle_steps_known_errors():
    result = plots.settle_steps(table("settle.dat"))
    assert result["fullscale"] == pytest.approx(0.55)
    time_ns, error = result["steps"]["swing"]
    assert time_ns[0] == pytest.approx(0.0)
    assert error[0] == pytest.approx(200.0)
    assert error[-1] == pytest.approx(0.0, abs=1e-9)
    assert result["steps"]["one"][1][0] == pytest.approx(-100 * 0.07 / 0.55)


def test_loop_gains_in_db():
    frequency, loops = plots.loop_gains(table("stab.dat"))
    np.testing.assert_allclose(loops["diff"][0], [40, 40, 20, 0])
    np.testing.assert_allclose(loops["cm"][0], [60, 40, 20, 0])
    assert loops["cm"][1][1] == -60
    np.testing.assert_allclose(loops["wire"][0], 20 * np.log10([3, 3, 2, 1]))
    assert frequency[-1] == 1e7


def test_loop_gain_missing_column():
    data = table("stab.dat")
    del data["ph_cm"]
    with pytest.raises(MeasureError):
        plots.loop_gains(data)
    data = table("stab.dat")
    del data["mag_wire"]
    with pytest.raises(MeasureError):
        plots.loop_gains(data)


def test_noise_integrates_a_flat_density():
    frequency, density, cumulative = plots.noise_density(table("noise.dat"))
    assert cumulative[0] == 0
    assert cumulative[-1] == pytest.approx(1e-8 * np.sqrt(1e6 - 1e3))
    assert cumulative[1] == pytest.approx(1e-8 * np.sqrt(9e3))


def test_noise_out_of_order_fails():
    data = table("noise.dat")
    data["frequency"] = data["frequency"][::-1].copy()
    with pytest.raises(MeasureError):
        plots.noise_density(data)


# mismatch samples

def test_drift_samples_in_order():
    values = plots.drift_samples(CASES / "run", "typical", 3)
    np.testing.assert_allclose(values["offset_pct"], [1.5, -0.5, 0.2])
    np.testing.assert_allclose(values["drift_hot_pct"], [0.3, 0.2, 0.4])
    assert np.std(values["offset_pct"], ddof=1) == pytest.approx(np.sqrt(1.03))


def test_drift_missing_sample_or_figure(run_copy):
    with pytest.raises(plots.PlotError, match="not 1 to 4"):
        plots.drift_samples(run_copy, "typical", 4)
    log = run_copy / "spec" / "drift" / "typical_sample_2" / "run.log"
    log.write_text(log.read_text().replace("drift_cold_pct = 0.6", "drift_cold_pct = nan"))
    with pytest.raises(plots.PlotError, match="drift_cold_pct"):
        plots.drift_samples(run_copy, "typical", 3)
    shutil.rmtree(log.parent)
    with pytest.raises(plots.PlotError, match="samples"):
        plots.drift_samples(run_copy, "typical", 3)


def test_worst_sample_in_both_orders():
    assert plots.worst_sample(np.array([0.2, -0.7])) == (2, -0.7)
    assert plots.worst_sample(np.array([-0.7, 0.2])) == (1, -0.7)


def test_draw_fails_without_runs(tmp_path, capsys):
    assert plots.main(["draw", "--out", str(tmp_path), "--doc", str(tmp_path), "--only", "stab"]) == 1
    assert "missing" in capsys.readouterr().err
