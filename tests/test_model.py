"""Tests of the column model on made-up block results"""

import numpy as np
import pytest

from model import bench
from model import column as equations
from model.column import ModelError

GAIN = 2.2e-6
RT = 32e3


def ideal_column(gain=GAIN, rt=RT, cubic=0.0):
    synapses = []
    for _ in range(equations.INPUTS):
        coefficients = np.zeros((4, 4))
        coefficients[1, 1] = gain
        coefficients[1, 3] = -cubic * gain
        synapses.append(coefficients)
    current = np.linspace(-40e-6, 40e-6, 81)
    return equations.Column(synapses, np.array([0.0]), equations.Readout(current, rt * current))


def write(path, names, rows):
    lines = [" " + " ".join(names)] + [" " + " ".join(f"{value:.9g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_fit_recovers_a_known_polynomial():
    x, w = np.meshgrid(np.linspace(-1, 1, 9), np.linspace(-1, 1, 9))
    current = 1e-6 * (0.1 + 2.0 * x * w - 0.3 * x * w ** 3 + 0.05 * x)
    fit = equations.polynomial_fit(x.ravel(), w.ravel(), current.ravel(), 3, 3)
    assert fit[1, 1] == pytest.approx(2e-6, rel=1e-9)
    assert fit[1, 3] == pytest.approx(-0.3e-6, rel=1e-9)
    assert fit[1, 0] == pytest.approx(0.05e-6, rel=1e-9)
    assert fit[0, 1] == pytest.approx(0.0, abs=1e-15)


def test_polynomial_known_terms_and_order():
    coefficients = np.zeros((3, 4))
    coefficients[2, 1] = 3.0
    coefficients[0, 3] = -1.0
    coefficients[1, 0] = 0.5
    x = np.array([0.5, -1.0, 2.0])
    w = np.array([2.0, 0.5, -1.0])
    expected = 3.0 * x ** 2 * w - w ** 3 + 0.5 * x
    assert equations.polynomial(coefficients, x, w) == pytest.approx(expected, rel=1e-12)
    assert equations.polynomial(coefficients, w, x) != pytest.approx(expected, rel=1e-3)
    assert equations.polynomial(coefficients, 0.5, 2.0) == pytest.approx(expected[0], rel=1e-12)


def test_fit_refuses_too_few_points():
    with pytest.raises(ModelError):
        equations.polynomial_fit([0, 1, -1], [0, 1, -1], [0, 1, 1], 3, 3)


def test_fullscale_of_an_ideal_column():
    column = ideal_column()
    assert column.fullscale() == pytest.approx(RT * GAIN * 8, rel=1e-9)


def test_ideal_column_has_no_error():
    x, w = equations.random_vectors(1, 256)
    assert equations.error_pct(ideal_column(), x, w) == pytest.approx(0.0, abs=1e-9)


def test_weight_compression_shows_as_error():
    x, w = equations.random_vectors(1, 1024)
    small = equations.error_pct(ideal_column(cubic=0.02), x, w)
    large = equations.error_pct(ideal_column(cubic=0.04), x, w)
    assert 0.1 < small < 2.0
    assert large == pytest.approx(2 * small, rel=0.1)


def test_record_spans_the_output_range():
    x, w = equations.random_vectors(20261222, 4096)
    dots = equations.ideal_dots(x, w)
    assert dots.max() > 0.95 and dots.min() < -0.95
    assert np.all(np.abs(x) <= 1) and np.all(np.abs(w) <= 1)


def test_record_catches_compression_and_an_output_limit():
    x, w = equations.random_vectors(20261222, 4096)
    assert equations.error_pct(ideal_column(cubic=0.10), x, w) > 1.5
    column = ideal_column()
    current = column.readout.current
    limited = equations.Column(column.synapses, column.trim,
                               equations.Readout(current, np.clip(RT * current, -0.45 * 0.55 / 0.56, 0.45 * 0.55 / 0.56)))
    assert equations.error_pct(limited, x, w) > 1.5


def test_chopped_read_cancels_offsets():
    x, w = equations.random_vectors(1, 512)
    column = ideal_column()
    offsets = {"input_offsets": np.linspace(-0.03, 0.03, equations.INPUTS),
               "weight_offsets": np.linspace(0.04, -0.02, equations.INPUTS)}
    single = equations.error_pct(column, x, w, **offsets)
    assert single > 1.0
    assert equations.error_pct(column, x, w, chopped=True, **offsets) == pytest.approx(0.0, abs=1e-9)
    assert column.fullscale(chopped=True) == pytest.approx(column.fullscale(), rel=1e-9)


def test_chopped_read_keeps_even_terms():
    # a term of odd degree (x w^2) flips with the swap and cancels, one of even degree (x w^3) stays
    x, w = equations.random_vectors(2, 512)
    odd = ideal_column()
    even = ideal_column()
    for coefficients in odd.synapses:
        coefficients[1, 2] = 0.1 * GAIN
    for coefficients in even.synapses:
        coefficients[1, 3] = 0.1 * GAIN
    assert equations.error_pct(odd, x, w) > 0.5
    assert equations.error_pct(odd, x, w, chopped=True) == pytest.approx(0.0, abs=1e-9)
    assert equations.error_pct(even, x, w, chopped=True) > 0.5


def test_chopped_read_keeps_gain_mismatch():
    x, w = equations.random_vectors(3, 512)
    column = ideal_column()
    small = equations.error_pct(column, x, w, chopped=True, gain_errors=np.linspace(-0.02, 0.02, equations.INPUTS))
    large = equations.error_pct(column, x, w, chopped=True, gain_errors=np.linspace(-0.04, 0.04, equations.INPUTS))
    assert small > 0.1
    assert large == pytest.approx(2 * small, rel=0.05)


def test_swapped_synapse_sign_fails():
    x, w = equations.random_vectors(1, 64)
    with pytest.raises(ModelError):
        equations.error_pct(ideal_column(gain=-GAIN), x, w)


def test_residuals_of_a_known_bump():
    ideal = np.array([1.0, 0.0, -1.0, 0.5, -0.5])
    outputs = 0.5 * ideal + 0.01
    outputs[3] += 0.005
    residuals = equations.residuals_pct(ideal, outputs, 1.0)

    # leverage of the bumped point: 1/5 + 0.25/2.5
    assert residuals[3] == pytest.approx(100 * 0.005 * (1 - 0.3), rel=1e-6)
    assert np.argmax(np.abs(residuals)) == 3


def test_gap_is_the_largest_difference_in_both_orders():
    model = np.array([0.1, -0.2, 0.05])
    transistors = np.array([0.1, 0.1, 0.0])
    assert equations.gap_pct(model, transistors) == pytest.approx(0.3)
    assert equations.gap_pct(transistors, model) == pytest.approx(0.3)
    assert equations.gap_pct(model, -model) == pytest.approx(0.4)


def test_gap_refuses_uneven_sets():
    with pytest.raises(ModelError):
        equations.gap_pct([0.1, 0.2], [0.1])


def test_readout_gain_and_range():
    current = np.linspace(-40e-6, 40e-6, 81)
    readout = equations.Readout(current, -RT * current + 0.002)
    assert readout.gain == pytest.approx(-RT, rel=1e-9)
    assert readout.offset == pytest.approx(0.002, rel=1e-6)
    assert readout(50e-6) == pytest.approx(readout(40e-6))
    assert readout(-50e-6) > readout(0.0)


def test_readout_refuses_a_reversed_sweep():
    current = np.linspace(40e-6, -40e-6, 81)
    with pytest.raises(ModelError):
        equations.Readout(current, RT * current)


def test_noise_of_flat_spectra():
    frequency = np.linspace(0, 1e6, 11)
    rms = equations.output_noise(frequency, np.full(11, 1e-12), np.full(11, 1e4), np.full(11, 3e-8))
    assert rms == pytest.approx(np.sqrt((1e-8 ** 2 + 3e-8 ** 2) * 1e6), rel=1e-9)


def test_mismatch_header_takes_the_kit_sections():
    header = "\n".join([".lib /kit/cornerMOSlv.lib mos_tt", ".lib /kit/cornerMOShv.lib mos_tt",
                        ".lib /kit/cornerRES.lib res_typ", ".lib /kit/cornerCAP.lib cap_typ",
                        ".lib /kit/cornerHBT.lib hbt_typ", ".lib /kit/cornerDIO.lib dio_tt", ".option seed=1 "])
    text = bench.mismatch_header(header, 3)
    assert "mos_tt_mismatch" in text and "res_typ_mismatch" in text and "dio_tt\n" in text
    assert ".option seed=3" in text


def test_mismatch_header_refuses_a_garbled_header():
    with pytest.raises(ModelError):
        bench.mismatch_header(".lib /kit/cornerMOSlv.lib mos_tt\n.option seed=1", 3)


def test_missing_block_result_fails(tmp_path):
    with pytest.raises(ModelError):
        bench.point(tmp_path, "readout_op")
    with pytest.raises(ModelError):
        bench.synapse_fits(tmp_path)


def test_garbled_block_result_fails(tmp_path):
    (tmp_path / "readout_op.dat").write_text(" v(vbn) v(sump)\n 0.38 nan?\n")
    with pytest.raises(ModelError):
        bench.point(tmp_path, "readout_op")
    write(tmp_path / "synapse_1.dat", ["v-sweep", "v(x1)", "i(vsump)"], [[0, 0, 0], [1, 1, 1], [2, 2, 2]])
    with pytest.raises(Exception):
        bench.synapse_fits(tmp_path)


def test_synapse_fit_from_a_written_grid(tmp_path):
    for k in range(1, equations.INPUTS + 1):
        rows = []
        for w in np.linspace(-1, 1, 9):
            for x in np.linspace(-1, 1, 9):
                drawn = GAIN * x * w
                rows.append([x, x, w, -(30e-6 + drawn / 2), -(30e-6 - drawn / 2), 0.38])
        write(tmp_path / f"synapse_{k}.dat", ["v-sweep", f"v(x{k})", f"v(w{k})", "i(vsump)", "i(vsumn)", "v(vbn)"], rows)
    fits = bench.synapse_fits(tmp_path)
    assert fits[0][1, 1] == pytest.approx(GAIN, rel=1e-9)


def test_bias_that_has_not_started_fails(tmp_path):
    rows = [[x, x, 0, -30e-6, -30e-6, 0.02] for x in np.linspace(-1, 1, 9)]
    write(tmp_path / "synapse_1.dat", ["v-sweep", "v(x1)", "v(w1)", "i(vsump)", "i(vsumn)", "v(vbn)"], rows)
    with pytest.raises(ModelError):
        bench.synapse_fits(tmp_path)


def test_ac_transimpedance_must_match_the_sweep():
    bench.check_transimpedance(np.array([31.4e3, 31.0e3]), -31.45e3)
    with pytest.raises(ModelError):
        bench.check_transimpedance(np.array([62.9e3, 62.0e3]), -31.45e3)
    with pytest.raises(ModelError):
        bench.check_transimpedance(np.array([15.7e3, 15.0e3]), 31.45e3)


def test_wire_conductance_takes_its_share():
    column = ideal_column()
    current = column.readout.current
    readout = equations.Readout(current, RT * current, 200.0 * current)
    conductance = np.zeros((1, 1))
    conductance[0, 0] = -30e-6
    lossy = equations.Column(column.synapses, column.trim, readout, [conductance] * equations.INPUTS)
    ones = np.ones((1, equations.INPUTS))
    expected = 8 * GAIN / (1 + 30e-6 * 200.0)
    assert lossy.wire_current(ones, ones)[0] == pytest.approx(expected, rel=1e-6)
    assert column.wire_current(ones, ones)[0] == pytest.approx(8 * GAIN, rel=1e-9)


def test_wire_conductance_of_one_synapse_counts_once():
    column = ideal_column()
    current = column.readout.current
    readout = equations.Readout(current, RT * current, 200.0 * current)
    changing = np.zeros((2, 1))
    changing[0, 0] = -30e-6
    changing[1, 0] = -10e-6
    fits = [changing] + [np.array([[-30e-6]])] * (equations.INPUTS - 1)
    lossy = equations.Column(column.synapses, column.trim, readout, fits)
    x = np.zeros((1, equations.INPUTS))
    x[0, 0] = 1.0
    w = np.zeros((1, equations.INPUTS))
    w[0, 0] = 1.0
    expected = GAIN / (1 + 40e-6 * 200.0)
    assert lossy.wire_current(x, w)[0] == pytest.approx(expected, rel=1e-6)


def test_cell_subcircuits_are_taken_out_of_a_schematic_file():
    text = "\n".join([
        "* two blocks",
        ".subckt readout_core a b",
        "R1 a b 1k",
        ".ends readout_core",
        ".subckt readout a b",
        "Xcore a b readout_core",
        ".ends readout",
    ])
    kept = bench.without_cells(text, {"readout_core", "synapse_array"})
    assert kept == ["* two blocks", ".subckt readout a b", "Xcore a b readout_core", ".ends readout"]


def test_a_cell_subcircuit_with_no_end_is_refused():
    with pytest.raises(ModelError):
        bench.without_cells(".subckt synapse_array a b\nR1 a b 1k\n", {"synapse_array"})
