"""The committed vectors and stimuli are what their generator makes"""

import numpy as np
import pytest

from lavix import stimulus


@pytest.mark.parametrize("name", sorted(stimulus.render()))
def test_committed_file_is_generated(name):
    committed = (stimulus.CASES / name).read_text()
    assert committed == stimulus.render()[name], f"run 'make stimulus' and commit {name}"


def test_vectors_start_with_full_scale_and_null():
    rows = stimulus.vectors(1)
    assert np.all(rows[0] == 1) and np.all(rows[1] == 0)
    assert rows.shape == (16, 2 * stimulus.INPUTS)
    assert np.all(np.abs(rows) <= 1)


def test_release_edge_follows_wake():
    edge = stimulus.next_edge(305.0)
    assert edge == pytest.approx(312.0)
    assert stimulus.next_edge(312.5) == pytest.approx(322.0)


def test_pin_currents_at_full_scale():
    xs = {k: stimulus.Waves(1.0) for k in range(1, stimulus.INPUTS + 1)}
    ws = {k: stimulus.Waves(-1.0) for k in range(1, stimulus.INPUTS + 1)}
    lines = stimulus.pin_sources(xs, ws, stimulus.Waves(0.0))
    assert lines[0] == "Iinp1 0 inp1 pwl(0n 1.6e-05)"
    assert lines[1] == "Iinn1 0 inn1 pwl(0n 4e-06)"
    assert "Vwp1 wp1s 0 pwl(0n 0.2)" in lines
    assert "Vwn1 wn1s 0 pwl(0n 0.4)" in lines


def test_spanning_vectors_reach_both_full_scales():
    rows = stimulus.spanning_vectors(1)
    assert rows.shape == (16, 2 * stimulus.INPUTS)
    assert np.all(rows[0] == 1) and np.all(rows[1] == 0)
    dots = np.array([np.dot(row[:stimulus.INPUTS], row[stimulus.INPUTS:]) for row in rows]) / stimulus.INPUTS
    assert dots.max() == pytest.approx(1.0) and dots.min() == pytest.approx(-1.0)
    assert np.sum(np.abs(dots) < 1e-12) >= 4
    assert np.all(np.abs(rows) <= 1)


def test_control_vectors_hold_every_entry():
    rows = np.array([[0.5] * 8 + [0.0] * 8, [-1.0] * 8 + [0.25] * 8])
    lines = stimulus.control_vectors(rows)
    assert lines[2] == ".control" and lines[-1] == ".endc"
    assert "let x1 = vector(2)" in lines
    assert "let x1[1] = -1" in lines
    assert "let w8[0] = 0" in lines
    assert "let w8[1] = 0.25" in lines


def table_points(lines, node):
    """(idx, value) pairs of one TABLE source in the generated lines."""
    import re
    start = next(index for index, line in enumerate(lines) if line.startswith(f"E{node} "))
    text = ""
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        text += line[1:]
    return [(float(at), float(value)) for at, value in re.findall(r"\(([-\d.e]+), ([-\d.e]+)\)", text)]


def test_calibration_points_of_one_synapse():
    rows = stimulus.calibration_points()
    assert rows.shape == (2 + 6 * stimulus.INPUTS, 2 * stimulus.INPUTS)
    third = rows[2 + 6 * 2: 2 + 6 * 3]
    assert third[:, 2].tolist() == [1, -1, 0.7, 0.7, -0.7, -0.7]
    assert third[:, stimulus.INPUTS + 2].tolist() == [0, 0, 1, -1, 1, -1]
    assert np.count_nonzero(third) == 10


def test_table_holds_each_row_at_its_index():
    first = np.array([[0.5] * 8 + [-0.25] * 8, [-1.0] * 8 + [1.0] * 8])
    second = np.array([[0.1 * k for k in range(16)]] * 3)
    lines = stimulus.table_sources({"one": (0, first), "two": (2, second)})
    assert ".csparam two_first = 2" in lines and ".csparam two_count = 3" in lines
    points = dict(table_points(lines, "xv3"))
    assert points[0.25] == 0.5 and points[0.75] == -1.0 and points[1.25] == -1.0
    assert points[3.75] == pytest.approx(0.2)
    weights = dict(table_points(lines, "wv1"))
    assert weights[-0.25] == -0.25 and weights[1.25] == 1.0 and weights[2.25] == pytest.approx(0.8)
    assert not any(line.startswith("Eswapv") for line in lines)


def test_swap_select_covers_the_swapped_set():
    first = np.zeros((2, 16))
    second = np.ones((3, 16))
    lines = stimulus.table_sources({"one": (0, first), "two": (2, second)}, "two")
    swap = dict(table_points(lines, "swapv"))
    assert swap == {1.25: 0.0, 1.75: 1.0, 4.25: 1.0, 4.75: 0.0}
    sets = stimulus.table_sets(np.ones((16, 16)))
    assert sets[stimulus.SWAPPED][0] == sets["dot"][0] + 16
