# Weight swap layout helpers

import importlib.util
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "weight_swap.py"
ARRAY_GDS = ROOT / "build" / "gds" / "synapse_array.gds"


@pytest.fixture(scope="module")
def layout():
    spec = importlib.util.spec_from_file_location("weight_swap", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def array():
    if not ARRAY_GDS.exists():
        pytest.fail(f"{ARRAY_GDS.relative_to(ROOT)} is missing: run make build/gds/synapse_array.gds first")
    top = next(cell for cell in gdstk.read_gds(str(ARRAY_GDS)).cells if cell.name == "synapse_array")
    return top


def test_pins_sit_over_the_array_weight_columns(layout, array):
    labels = {item.text: item.origin for item in array.labels}
    pins = layout.pin_positions()
    for k in layout.PAIRS:
        for net in ("wp", "wn"):
            x = labels[f"{net}{k}"][0]
            print(f"{net}{k}: array {x:.3f} um, swap {pins[f'{net}{k}']:.3f} um")
            assert pins[f"ws{net[1]}{k}"] == pytest.approx(x, abs=1e-3)
            assert pins[f"{net}{k}"] == pytest.approx(x, abs=1e-3)


def test_width_matches_the_array(layout, array):
    (x0, _), (x1, _) = array.bounding_box()
    assert x0 == pytest.approx(0.0, abs=1e-3)
    assert layout.WIDTH == pytest.approx(x1, abs=1e-3)


def test_ties_keep_clear_of_the_pin_columns(layout):
    ties = layout.tie_positions(5.0)
    columns = list(layout.pin_positions().values()) + [layout.SWAP_X, layout.SWAPB_X]
    for x in ties:
        assert 5.0 < x < layout.WIDTH - layout.RING_INSET - layout.RING_W
        assert min(abs(x - column) for column in columns) > 1.0


def test_every_switch_has_one_place(layout):
    split = layout.draw.unit_split(layout.ROWS, layout.DEVICES)
    for k in layout.PAIRS:
        for letter in "ABCD":
            assert split[f"XS{k}{letter}"] == 1
    row = dict(layout.ROWS)["pair3"]
    assert row == ["~XS3A", "XS3A", "XS3C", "XS3D", "XS3B", "~XS3A"]


def test_straight_and_crossed_pairs_share_a_centroid(layout):
    for k in layout.PAIRS:
        places = dict(layout.ROWS)[f"pair{k}"]
        middle = (len(places) - 1) / 2
        centre = {name: places.index(name) - middle for name in places if not name.startswith("~")}
        assert centre[f"XS{k}A"] + centre[f"XS{k}B"] == pytest.approx(0.0)
        assert centre[f"XS{k}C"] + centre[f"XS{k}D"] == pytest.approx(0.0)


def test_pair_tables_cross_only_the_swap_gated_switches(layout):
    for k in layout.PAIRS:
        table = layout.pair_devices(k)
        straight = {(drain, source) for *_, drain, gate, source in table.values() if gate == "swapb"}
        crossed = {(drain, source) for *_, drain, gate, source in table.values() if gate == "swap"}
        assert straight == {(f"wp{k}", f"wsp{k}"), (f"wn{k}", f"wsn{k}")}
        assert crossed == {(f"wp{k}", f"wsn{k}"), (f"wn{k}", f"wsp{k}")}
