"""Tests of the whole-column bench figures on made-up waveforms"""

import numpy as np
import pytest

from lavix import post, stimulus

NS = 1e-9


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" " + " ".join(names)] + [" " + " ".join(f"{value:.9g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def held(time, starts_ns, levels, tau_ns=0.0, initial=0.0):
    """A waveform that moves to levels[i] at starts_ns[i] with a first-order response."""
    value = np.full_like(time, initial)
    current = initial
    for start, level in zip(starts_ns, levels):
        after = time >= start * NS
        if tau_ns > 0:
            value[after] = level + (current - level) * np.exp(-(time[after] - start * NS) / (tau_ns * NS))
        else:
            value[after] = level
        current = level
    return value


def figures(capsys):
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}


@pytest.fixture
def run_dir(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def dot_file(run_dir, gain=0.5, bumps=None, swap=False, vbn=0.3, idd=400e-6, count=None):
    """A DC sweep of the vector table in quarter steps, each vector at its own idx."""
    rows = stimulus.read_csv(stimulus.CASES / "dot_vectors.csv")
    first, _ = stimulus.table_sets(rows)["dot"]
    count = len(rows) if count is None else count
    levels = gain * post.ideal_dots(rows)
    for index, bump in (bumps or {}).items():
        levels[index] += bump
    sweep = np.arange(first, first + count - 1 + 1e-9, 0.25)
    vout = np.interp(sweep, first + np.arange(len(rows)), levels)
    outp, outn = 0.6 + vout / 2, 0.6 - vout / 2
    if swap:
        outp, outn = outn, outp
    write(run_dir / "dot.dat", {"v-sweep": sweep, "v(outp)": outp, "v(outn)": outn,
                                "v(xcolumn.sump)": 0.6 + vout / 40, "v(xcolumn.sumn)": 0.6 - vout / 40,
                                "v(xcolumn.vbn)": np.full_like(sweep, vbn), "idd": np.full_like(sweep, idd)})


def test_dot_known_gain(run_dir, capsys):
    dot_file(run_dir)
    assert post.main(["post", "dot"]) == 0
    result = figures(capsys)
    assert result["fullscale_v"] == pytest.approx(0.5, rel=1e-6)
    assert result["error_pct"] < 1e-6
    assert result["gain_v"] == pytest.approx(0.5, rel=1e-6)
    assert result["offset_mv"] == pytest.approx(0.0, abs=1e-6)
    assert result["out_max_v"] == pytest.approx(0.85, rel=1e-6)
    assert result["out_min_v"] == pytest.approx(0.35, rel=1e-6)
    assert result["sum_max_v"] == pytest.approx(0.6125, rel=1e-6)
    assert result["sum_min_v"] == pytest.approx(0.5875, rel=1e-6)


def test_dot_one_bad_vector(run_dir, capsys):
    dot_file(run_dir, bumps={5: 0.01})
    assert post.main(["post", "dot"]) == 0
    result = figures(capsys)
    assert 1.5 < result["error_pct"] < 2.0


def test_dot_worst_vector_in_either_order(run_dir, capsys):
    dot_file(run_dir, bumps={5: 0.01, 9: -0.002})
    assert post.main(["post", "dot"]) == 0
    first = figures(capsys)["error_pct"]
    dot_file(run_dir, bumps={5: -0.002, 9: 0.01})
    assert post.main(["post", "dot"]) == 0
    second = figures(capsys)["error_pct"]
    assert 1.5 < first < 2.0 and 1.5 < second < 2.0


def test_dot_reads_only_the_vectors(run_dir, capsys):
    dot_file(run_dir)
    path = run_dir / "dot.dat"
    lines = path.read_text().splitlines()

    # a point between two vectors far off the line is not read
    fields = lines[3].split()
    fields[1] = "1.1"
    lines[3] = " " + " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    assert post.main(["post", "dot"]) == 0
    assert figures(capsys)["error_pct"] < 1e-6


def test_dot_swapped_outputs_fail(run_dir):
    dot_file(run_dir, swap=True)
    assert post.main(["post", "dot"]) == 1


def test_dot_dead_bias_fails(run_dir):
    dot_file(run_dir, vbn=0.02)
    assert post.main(["post", "dot"]) == 1
    dot_file(run_dir, idd=1e-6)
    assert post.main(["post", "dot"]) == 1


def test_dot_missing_or_garbled_sweep_fails(run_dir):
    dot_file(run_dir, count=15)
    assert post.main(["post", "dot"]) == 1
    dot_file(run_dir)
    path = run_dir / "dot.dat"
    path.write_text(path.read_text().replace("v(xcolumn.vbn)", "v(vbn)"))
    assert post.main(["post", "dot"]) == 1
    path.write_text(path.read_text().replace("0.85", "0.8.5", 1))
    assert post.main(["post", "dot"]) == 1


def test_missing_or_unknown(run_dir):
    assert post.main(["post", "dot"]) == 1
    assert post.main(["post", "nobench"]) == 2


def settle_files(run_dir, tau_one, tau_rest):
    _, starts = stimulus.settle_stimulus()
    names = list(starts)
    stop = starts[names[-1]] + stimulus.SETTLE_STEP
    time = np.arange(0, stop, 0.05) * NS
    levels = {"null": 0.0, "one": 0.07, "all": 0.55, "swing": -0.55, "back": 0.55}
    vout = np.zeros_like(time)
    current = 0.0
    for name in names:
        after = time >= starts[name] * NS
        tau = tau_one if name == "one" else tau_rest
        vout[after] = levels[name] + (current - levels[name]) * np.exp(-(time[after] - starts[name] * NS) / (tau * NS))
        current = levels[name]
    write(run_dir / "settle.dat", {"time": time, "v(outp)": 0.6 + vout / 2, "v(outn)": 0.6 - vout / 2,
                                   "idd": np.full_like(time, 400e-6)})


def test_settle_picks_the_slowest_step(run_dir, capsys):
    settle_files(run_dir, tau_one=8.0, tau_rest=4.0)
    assert post.main(["post", "settle"]) == 0
    result = figures(capsys)

    # the full swing of 2 FS needs ln(2 / 0.005) time constants
    assert result["t_swing_ns"] == pytest.approx(4.0 * np.log(2 / 0.005), rel=0.01)
    assert result["t_one_ns"] == pytest.approx(8.0 * np.log(0.07 / (0.005 * 0.55)), rel=0.01)
    assert result["t_settle_ns"] == pytest.approx(max(result["t_swing_ns"], result["t_one_ns"]))


def test_settle_slowest_in_other_order(run_dir, capsys):
    settle_files(run_dir, tau_one=2.0, tau_rest=6.0)
    assert post.main(["post", "settle"]) == 0
    result = figures(capsys)
    assert result["t_settle_ns"] == pytest.approx(result["t_swing_ns"])
    assert result["t_swing_ns"] > result["t_one_ns"]


def write_wake(path, time, vout, lines, wires, vcm, columns=None):
    """A wake-up record: the outputs about vcm, the sequencer's lines, and the summing wires 4 mV apart."""
    data = {"time": time, "v(outp)": vcm + vout / 2, "v(outn)": vcm - vout / 2, **lines,
            "v(xcolumn.sump)": wires + 0.002, "v(xcolumn.sumn)": wires - 0.002,
            "v(xcolumn.vcm)": np.full_like(time, vcm)}
    if columns is not None:
        data = {name: data[name] for name in columns}
    write(path, data)


def wakeup_files(run_dir, taus, ready_after_ns, null=0.0, swap=False, wire_offsets=(0.0, 0.0), columns=None,
                 swap_after_ns=270.0, second_ready_ns=60.0, dip=0.3, second_tau_ns=5.0, swapped_cases=(1,),
                 first_shortfall=0.0):
    """Two wake-ups. In each case of swapped_cases, swap rises swap_after_ns after the release, ready
    falls with it and rises again second_ready_ns later, and the output dips and recovers."""
    _, edges = stimulus.wakeup_stimulus()
    awake_ns = stimulus.WAKE_HOLD + stimulus.WAKE_NULL_HOLD
    stop = edges[-1] + awake_ns + 10
    time = np.arange(0, stop, 0.1) * NS
    pd = np.full_like(time, 1.2)
    ready = np.zeros_like(time)
    swap_level = np.zeros_like(time)
    vout = np.zeros_like(time)
    for index, (edge, tau) in enumerate(zip(edges, taus)):
        awake = (time >= (edge + 0.2) * NS) & (time < (edge + awake_ns) * NS)
        pd[awake] = 0.0
        ready[awake & (time >= (edge + 0.2 + ready_after_ns) * NS)] = 1.2
        rising = awake & (time < (edge + stimulus.WAKE_HOLD) * NS)
        vout[rising] = 0.55 * (1 - np.exp(-(time[rising] - (edge + 0.2) * NS) / (tau * NS)))
        vout[awake & ~rising] = null
        if index in swapped_cases:
            swap_at = (edge + 0.2 + swap_after_ns) * NS
            swapped = awake & (time >= swap_at)
            swap_level[swapped] = 1.2
            ready[swapped & (time < swap_at + second_ready_ns * NS)] = 0.0
            after = rising & swapped
            vout[after] -= dip * np.exp(-(time[after] - swap_at) / (second_tau_ns * NS))
            vout[rising & ~swapped] *= 1 - first_shortfall
    if swap:
        vout = -vout
    wires = np.full_like(time, 0.6)
    for edge, offset in zip(edges, wire_offsets):
        wires[(time >= (edge + 100) * NS) & (time < (edge + awake_ns) * NS)] += offset
    write_wake(run_dir / "wakeup.dat", time, vout, {"v(pd)": pd, "v(readyr)": ready, "v(swap)": swap_level},
               wires, 0.6, columns)


def test_wakeup_second_read_known_answer(run_dir, capsys):
    wakeup_files(run_dir, taus=[20.0, 30.0], ready_after_ns=250.0, dip=0.3, second_tau_ns=5.0)
    assert post.main(["post", "wakeup"]) == 0
    result = figures(capsys)
    settled = 5.0 * np.log(0.3 / (0.005 * 0.55))
    assert result["t_second_read_ns"] == pytest.approx(settled, rel=0.01)
    assert result["ready_second_margin_ns"] == pytest.approx(60.0 - settled, rel=0.01)
    assert result["second_ready_after_swap_ns"] == pytest.approx(60.0, abs=0.2)
    wakeup_files(run_dir, taus=[20.0, 30.0], ready_after_ns=250.0, dip=0.3, second_tau_ns=10.0)
    assert post.main(["post", "wakeup"]) == 0
    assert figures(capsys)["t_second_read_ns"] == pytest.approx(2 * settled, rel=0.01)


def test_wakeup_early_second_ready_gives_negative_margin(run_dir, capsys):
    wakeup_files(run_dir, taus=[20.0, 30.0], ready_after_ns=250.0, second_ready_ns=10.0, second_tau_ns=10.0)
    assert post.main(["post", "wakeup"]) == 0
    assert figures(capsys)["ready_second_margin_ns"] < 0


def test_wakeup_first_read_ends_at_the_swap(run_dir, capsys):
    # the dip after the swap does not count against the first read
    wakeup_files(run_dir, taus=[20.0, 30.0], ready_after_ns=250.0, dip=0.3, second_tau_ns=10.0)
    assert post.main(["post", "wakeup"]) == 0
    assert figures(capsys)["t_wake_trim_low_out_high_ns"] == pytest.approx(30.0 * np.log(100), rel=0.01)


def test_wakeup_first_read_short_of_the_second_fails(run_dir):
    # a first read that ends 2% below the settled second read never settled
    wakeup_files(run_dir, taus=[20.0, 30.0], ready_after_ns=250.0, first_shortfall=0.02)
    assert post.main(["post", "wakeup"]) == 1
    wakeup_files(run_dir, taus=[20.0, 30.0], ready_after_ns=250.0, first_shortfall=0.005)
    assert post.main(["post", "wakeup"]) == 0


def test_wakeup_swap_in_the_wrong_mode_fails(run_dir):
    wakeup_files(run_dir, taus=[20.0, 30.0], ready_after_ns=250.0, swapped_cases=())
    assert post.main(["post", "wakeup"]) == 1
    wakeup_files(run_dir, taus=[20.0, 30.0], ready_after_ns=250.0, swapped_cases=(0, 1))
    assert post.main(["post", "wakeup"]) == 1


def test_wakeup_swap_before_ready_or_no_second_ready_fails(run_dir):
    wakeup_files(run_dir, taus=[20.0, 30.0], ready_after_ns=250.0, swap_after_ns=200.0)
    assert post.main(["post", "wakeup"]) == 1
    wakeup_files(run_dir, taus=[20.0, 30.0], ready_after_ns=250.0,
                 second_ready_ns=stimulus.WAKE_HOLD + stimulus.WAKE_NULL_HOLD)
    assert post.main(["post", "wakeup"]) == 1


def test_wakeup_wire_offset_largest_magnitude(run_dir, capsys):
    wakeup_files(run_dir, taus=[20.0, 30.0], ready_after_ns=250.0, wire_offsets=(0.004, -0.012))
    assert post.main(["post", "wakeup"]) == 0
    result = figures(capsys)
    assert result["sum_offset_trim_high_out_low_mv"] == pytest.approx(4.0, abs=1e-6)
    assert result["sum_offset_mv"] == pytest.approx(-12.0, abs=1e-6)
    wakeup_files(run_dir, taus=[20.0, 30.0], ready_after_ns=250.0, wire_offsets=(-0.012, 0.004))
    assert post.main(["post", "wakeup"]) == 0
    assert figures(capsys)["sum_offset_mv"] == pytest.approx(-12.0, abs=1e-6)


def test_wakeup_without_wires_fails(run_dir):
    wakeup_files(run_dir, taus=[20.0, 30.0], ready_after_ns=250.0,
                 columns=["time", "v(outp)", "v(outn)", "v(pd)", "v(readyr)"])
    assert post.main(["post", "wakeup"]) == 1


def test_wakeup_worst_case_and_margin(run_dir, capsys):
    wakeup_files(run_dir, taus=[20.0, 30.0], ready_after_ns=250.0)
    assert post.main(["post", "wakeup"]) == 0
    result = figures(capsys)
    assert result["t_wake_ns"] == pytest.approx(30.0 * np.log(100), rel=0.01)
    assert result["ready_margin_ns"] == pytest.approx(250.0 - 30.0 * np.log(100), rel=0.01)


def test_wakeup_worst_in_other_order(run_dir, capsys):
    wakeup_files(run_dir, taus=[30.0, 20.0], ready_after_ns=250.0)
    assert post.main(["post", "wakeup"]) == 0
    assert figures(capsys)["t_wake_ns"] == pytest.approx(30.0 * np.log(100), rel=0.01)


def test_wakeup_early_ready_gives_negative_margin(run_dir, capsys):
    wakeup_files(run_dir, taus=[30.0, 30.0], ready_after_ns=100.0)
    assert post.main(["post", "wakeup"]) == 0
    assert figures(capsys)["ready_margin_ns"] < 0


def test_wakeup_band_from_the_null_hold(run_dir, capsys):
    # a null output 0.05 V below zero widens full scale and the 1% band with it
    wakeup_files(run_dir, taus=[20.0, 30.0], ready_after_ns=250.0, null=-0.05)
    assert post.main(["post", "wakeup"]) == 0
    assert figures(capsys)["t_wake_ns"] == pytest.approx(30.0 * np.log(55 / 0.6), rel=0.01)


def test_wakeup_swapped_outputs_or_no_ready_fail(run_dir):
    wakeup_files(run_dir, taus=[20.0, 30.0], ready_after_ns=250.0, swap=True)
    assert post.main(["post", "wakeup"]) == 1
    wakeup_files(run_dir, taus=[20.0, 30.0], ready_after_ns=stimulus.WAKE_HOLD + stimulus.WAKE_NULL_HOLD)
    assert post.main(["post", "wakeup"]) == 1


def test_wakeup_short_or_garbled_record_fails(run_dir):
    wakeup_files(run_dir, taus=[20.0, 30.0], ready_after_ns=250.0)
    path = run_dir / "wakeup.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) - 200]) + "\n")
    assert post.main(["post", "wakeup"]) == 1
    path.write_text("\n".join(lines).replace("v(readyr)", "v(ready)") + "\n")
    assert post.main(["post", "wakeup"]) == 1


def mismatch_wake_file(run_dir, tau_ns, ready_after_ns, final=-0.62, null=-0.06, swap=False, columns=None,
                       wire_offset=0.0):
    """One wake-up from 0 V to final, then the null input."""
    _, edges = stimulus.wakeup_mismatch_stimulus()
    edge = edges[0]
    awake_ns = stimulus.WAKE_HOLD + stimulus.WAKE_NULL_HOLD
    time = np.arange(0, edge + awake_ns + 20, 0.1) * NS
    awake = (time >= (edge + 0.2) * NS) & (time < (edge + awake_ns) * NS)
    pd = np.where(awake, 0.0, 1.08)
    ready = np.where(awake & (time >= (edge + 0.2 + ready_after_ns) * NS), 1.08, 0.0)
    vout = held(time, [edge + 0.2], [final], tau_ns=tau_ns)
    vout[time >= (edge + stimulus.WAKE_HOLD) * NS] = null
    if swap:
        vout = -vout
    wires = np.full_like(time, 0.54 + wire_offset)
    write_wake(run_dir / "wakeup_mismatch.dat", time, vout, {"v(pd)": pd, "v(readyr)": ready}, wires, 0.54, columns)


def test_wakeup_mismatch_known_answer(run_dir, capsys):
    mismatch_wake_file(run_dir, tau_ns=40.0, ready_after_ns=280.0, wire_offset=-0.03)
    assert post.main(["post", "wakeup_mismatch"]) == 0
    result = figures(capsys)
    settled = 40.0 * np.log(0.62 / (0.01 * 0.56))
    settled_final = 40.0 * np.log(100)
    assert result["fullscale_v"] == pytest.approx(0.56, rel=1e-3)
    assert result["final_fs"] == pytest.approx(-0.62 / 0.56, rel=1e-3)
    assert result["t_wake_ns"] == pytest.approx(settled, rel=0.01)
    assert result["ready_margin_ns"] == pytest.approx(280.0 - settled, rel=0.01)
    assert result["t_wake_final_ns"] == pytest.approx(settled_final, rel=0.01)
    assert result["ready_margin_final_ns"] == pytest.approx(280.0 - settled_final, rel=0.01)
    assert result["sum_offset_mv"] == pytest.approx(-30.0, abs=1e-6)


def test_wakeup_mismatch_early_ready_gives_negative_margin(run_dir, capsys):
    mismatch_wake_file(run_dir, tau_ns=40.0, ready_after_ns=150.0)
    assert post.main(["post", "wakeup_mismatch"]) == 0
    result = figures(capsys)
    assert result["ready_margin_ns"] == pytest.approx(150.0 - 40.0 * np.log(0.62 / 0.0056), rel=0.01)
    assert result["ready_margin_ns"] < 0


def test_wakeup_mismatch_swapped_outputs_or_no_ready_fail(run_dir):
    mismatch_wake_file(run_dir, tau_ns=40.0, ready_after_ns=280.0, swap=True)
    assert post.main(["post", "wakeup_mismatch"]) == 1
    mismatch_wake_file(run_dir, tau_ns=40.0, ready_after_ns=stimulus.WAKE_HOLD + stimulus.WAKE_NULL_HOLD)
    assert post.main(["post", "wakeup_mismatch"]) == 1


def test_wakeup_mismatch_short_garbled_or_missing_record_fails(run_dir):
    mismatch_wake_file(run_dir, tau_ns=40.0, ready_after_ns=280.0)
    path = run_dir / "wakeup_mismatch.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) - 1500]) + "\n")
    assert post.main(["post", "wakeup_mismatch"]) == 1
    path.write_text("\n".join(lines).replace("0.54", "0.5x4", 1) + "\n")
    assert post.main(["post", "wakeup_mismatch"]) == 1
    mismatch_wake_file(run_dir, tau_ns=40.0, ready_after_ns=280.0,
                       columns=["time", "v(outp)", "v(outn)", "v(pd)", "v(readyr)"])
    assert post.main(["post", "wakeup_mismatch"]) == 1
    path.unlink()
    assert post.main(["post", "wakeup_mismatch"]) == 1


def burst_files(run_dir, gain=0.5, ready_after_ns=250.0, skip=None):
    rows = stimulus.read_csv(stimulus.CASES / "burst_vectors.csv")
    _, edges = stimulus.burst_stimulus(rows)
    awake_ns = stimulus.WAKE_CYCLES * stimulus.CLOCK_PERIOD + stimulus.BURST_READ
    time = np.arange(0, edges[-1] + awake_ns + 20, 0.2) * NS
    ready = np.zeros_like(time)
    vout = np.zeros_like(time)
    for index, (edge, level) in enumerate(zip(edges, gain * post.ideal_dots(rows))):
        awake = (time >= edge * NS) & (time < (edge + awake_ns) * NS)
        if index != skip:
            ready[awake & (time >= (edge + ready_after_ns) * NS)] = 1.2
        vout[awake] = level * (1 - np.exp(-(time[awake] - edge * NS) / (20 * NS)))
    write(run_dir / "burst.dat", {"time": time, "v(outp)": 0.6 + vout / 2, "v(outn)": 0.6 - vout / 2,
                                  "v(readyr)": ready})


def test_burst_read_at_ready(run_dir, capsys):
    burst_files(run_dir)
    assert post.main(["post", "burst"]) == 0
    result = figures(capsys)
    assert result["fullscale_v"] == pytest.approx(0.5, rel=1e-4)
    assert result["error_pct"] < 0.01


def test_burst_early_ready_reads_unsettled_output(run_dir, capsys):
    burst_files(run_dir, ready_after_ns=20.0)
    assert post.main(["post", "burst"]) == 0
    assert figures(capsys)["fullscale_v"] < 0.4


def test_burst_without_its_ready_fails(run_dir):
    burst_files(run_dir, skip=5)
    assert post.main(["post", "burst"]) == 1
    burst_files(run_dir, skip=15)
    assert post.main(["post", "burst"]) == 1


def test_burst_swapped_or_garbled_outputs_fail(run_dir):
    burst_files(run_dir, gain=-0.5)
    assert post.main(["post", "burst"]) == 1
    burst_files(run_dir)
    path = run_dir / "burst.dat"
    path.write_text(path.read_text().replace("v(readyr)", "v(ready)"))
    assert post.main(["post", "burst"]) == 1


def dotdc_file(run_dir, gain=0.5, bump=0.0, vbn=0.3, count=None, name="dotdc", swapped_bump=None):
    """Both reads of each vector; the swapped read carries swapped_bump on vector 6, or none for a file
    without it, as the calibration bench writes."""
    rows = stimulus.read_csv(stimulus.CASES / "dot_vectors.csv")
    outputs = gain * post.ideal_dots(rows)
    swapped = outputs.copy()
    outputs[6] += bump
    count = len(rows) if count is None else count
    if swapped_bump is None:
        lines = ["vector vout vbn"] + [f"{index} {outputs[index]:.9g} {vbn}" for index in range(count)]
    else:
        swapped[6] += swapped_bump
        lines = ["vector vout vswap vbn"] + [f"{index} {outputs[index]:.9g} {swapped[index]:.9g} {vbn}"
                                             for index in range(count)]
    (run_dir / f"{name}.dat").write_text("\n".join(lines) + "\n")
    if swapped_bump is not None:
        swap_file(run_dir)


def swap_file(run_dir, unswapped_weight=None, swapped_bias=False, dead_input=None, drop=None):
    """Each pair's input and weight at the array in both reads of the all-maximum vector."""
    lines = ["synapse x_straight x_swapped w_straight w_swapped"]
    for k in range(stimulus.INPUTS + 1):
        if drop == k:
            continue
        x, w = (0.04, 0.0) if k == 0 else (0.05, 0.2)
        x_swapped = -x if (k != 0 or swapped_bias) else x
        w_swapped = w if (k == 0 or unswapped_weight == k) else -w
        if dead_input == k:
            x, x_swapped = 0.001, -0.001
        lines.append(f"{k} {x} {x_swapped} {w} {w_swapped}")
    (run_dir / "dotdc_swap.dat").write_text("\n".join(lines) + "\n")


def test_dotdc_known_gain(run_dir, capsys):
    dotdc_file(run_dir, swapped_bump=0.0)
    assert post.main(["post", "dotdc"]) == 0
    result = figures(capsys)
    assert result["fullscale_v"] == pytest.approx(0.5, rel=1e-6)
    assert result["chopped_fullscale_v"] == pytest.approx(0.5, rel=1e-6)
    assert result["error_pct"] < 1e-6
    assert result["chopped_error_pct"] < 1e-6


def test_dotdc_one_bad_vector(run_dir, capsys):
    dotdc_file(run_dir, bump=0.01, swapped_bump=0.0)
    assert post.main(["post", "dotdc"]) == 0
    result = figures(capsys)
    assert 1.5 < result["error_pct"] < 2.0
    assert result["swapped_error_pct"] < 1e-6
    assert result["chopped_error_pct"] == pytest.approx(result["error_pct"] / 2, rel=0.02)


def test_dotdc_chopped_read_cancels_opposite_errors(run_dir, capsys):
    dotdc_file(run_dir, bump=0.01, swapped_bump=-0.01)
    assert post.main(["post", "dotdc"]) == 0
    result = figures(capsys)
    assert result["error_pct"] > 1.5 and result["swapped_error_pct"] > 1.5
    assert result["chopped_error_pct"] < 1e-6


def test_dotdc_error_in_either_read(run_dir, capsys):
    dotdc_file(run_dir, bump=0.0, swapped_bump=0.01)
    assert post.main(["post", "dotdc"]) == 0
    result = figures(capsys)
    assert result["error_pct"] < 1e-6
    assert 1.5 < result["swapped_error_pct"] < 2.0
    assert result["chopped_error_pct"] == pytest.approx(result["swapped_error_pct"] / 2, rel=0.02)


def test_dotdc_swap_faults_known_answer(run_dir, capsys):
    dotdc_file(run_dir, swapped_bump=0.0)
    assert post.main(["post", "dotdc"]) == 0
    assert figures(capsys)["swap_faults"] == 0
    for case in ({"unswapped_weight": 3}, {"swapped_bias": True}, {"dead_input": 5}):
        swap_file(run_dir, **case)
        assert post.main(["post", "dotdc"]) == 0
        assert figures(capsys)["swap_faults"] == 1
    swap_file(run_dir, unswapped_weight=2, dead_input=7)
    assert post.main(["post", "dotdc"]) == 0
    assert figures(capsys)["swap_faults"] == 2


def test_dotdc_missing_swap_record_fails(run_dir):
    dotdc_file(run_dir, swapped_bump=0.0)
    swap_file(run_dir, drop=4)
    assert post.main(["post", "dotdc"]) == 1
    (run_dir / "dotdc_swap.dat").unlink()
    assert post.main(["post", "dotdc"]) == 1


def test_dotdc_negative_gain_fails(run_dir):
    dotdc_file(run_dir, gain=-0.5, swapped_bump=0.0)
    assert post.main(["post", "dotdc"]) == 1


def test_dotdc_dead_bias_missing_vector_or_read_fails(run_dir):
    dotdc_file(run_dir, vbn=0.01, swapped_bump=0.0)
    assert post.main(["post", "dotdc"]) == 1
    dotdc_file(run_dir, count=15, swapped_bump=0.0)
    assert post.main(["post", "dotdc"]) == 1
    dotdc_file(run_dir)
    assert post.main(["post", "dotdc"]) == 1


def dotcal_files(run_dir, cold_bump=0.0, hot_bump=0.0, hot_count=None):
    dotdc_file(run_dir, name="dotcal")
    dotdc_file(run_dir, bump=cold_bump, name="dotcal_cold")
    dotdc_file(run_dir, gain=0.45, bump=hot_bump, count=hot_count, name="dotcal_hot")


def test_dotcal_ends_known_answer(run_dir, capsys):
    dotcal_files(run_dir, hot_bump=0.009)
    assert post.main(["post", "dotcal"]) == 0
    result = figures(capsys)
    assert result["error_pct"] < 1e-6
    assert result["error_cold_pct"] < 1e-6
    assert 1.5 < result["error_hot_pct"] < 2.0
    assert result["error_ends_pct"] == result["error_hot_pct"]


def test_dotcal_worst_end_in_either_order(run_dir, capsys):
    dotcal_files(run_dir, cold_bump=0.01, hot_bump=0.002)
    assert post.main(["post", "dotcal"]) == 0
    result = figures(capsys)
    assert result["error_ends_pct"] == result["error_cold_pct"] > result["error_hot_pct"] > 0


def test_dotcal_missing_end_fails(run_dir):
    dotcal_files(run_dir, hot_count=15)
    assert post.main(["post", "dotcal"]) == 1
    (run_dir / "dotcal_hot.dat").unlink()
    assert post.main(["post", "dotcal"]) == 1


def offsets_file(run_dir, gains, weight_offsets, input_offsets, vbn=0.3):
    lines = ["synapse x w vout vbn"]
    for k, (gain, dw, dx) in enumerate(zip(gains, weight_offsets, input_offsets), start=1):
        for x in (-1, 0, 1):
            for w in (-1, 0, 1):
                vout = gain * (x + dx) * (w + dw) + 0.003
                lines.append(f"{k} {x} {w} {vout:.9g} {vbn}")
    (run_dir / "offsets.dat").write_text("\n".join(lines) + "\n")


def test_offsets_known_answer(run_dir, capsys):
    offsets_file(run_dir, gains=[0.07, 0.08], weight_offsets=[0.02, -0.01], input_offsets=[-0.03, 0.005])
    assert post.main(["post", "offsets"]) == 0
    result = figures(capsys)
    assert result["weight_offset_1_pct"] == pytest.approx(2.0, rel=1e-6)
    assert result["weight_offset_2_pct"] == pytest.approx(-1.0, rel=1e-6)
    assert result["input_offset_1_pct"] == pytest.approx(-3.0, rel=1e-6)
    assert result["input_offset_2_pct"] == pytest.approx(0.5, rel=1e-6)
    assert result["weight_offset_rms_pct"] == pytest.approx(np.sqrt((4 + 1) / 2), rel=1e-6)
    assert result["input_offset_max_pct"] == pytest.approx(3.0, rel=1e-6)


def test_offsets_largest_in_either_order(run_dir, capsys):
    offsets_file(run_dir, gains=[0.07, 0.07], weight_offsets=[-0.01, 0.04], input_offsets=[0.0, 0.0])
    assert post.main(["post", "offsets"]) == 0
    assert figures(capsys)["weight_offset_max_pct"] == pytest.approx(4.0, rel=1e-6)
    offsets_file(run_dir, gains=[0.07, 0.07], weight_offsets=[0.04, -0.01], input_offsets=[0.0, 0.0])
    assert post.main(["post", "offsets"]) == 0
    assert figures(capsys)["weight_offset_max_pct"] == pytest.approx(4.0, rel=1e-6)


def test_offsets_missing_point_or_dead_bias_fails(run_dir):
    offsets_file(run_dir, gains=[0.07], weight_offsets=[0.0], input_offsets=[0.0])
    path = run_dir / "offsets.dat"
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    assert post.main(["post", "offsets"]) == 1
    offsets_file(run_dir, gains=[0.07], weight_offsets=[0.0], input_offsets=[0.0], vbn=0.02)
    assert post.main(["post", "offsets"]) == 1
    path.write_text("synapse x w vout vbn\n1 1 1 0.3 nonsense\n1 0 0 0.1 0.3\n")
    assert post.main(["post", "offsets"]) == 1
