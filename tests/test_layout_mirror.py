# Input mirror layout script

import importlib.util
import re
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "input_mirror.py"
SCHEMATIC = ROOT / "spice" / "input_mirror.spice"
ARRAY_GDS = ROOT / "build" / "gds" / "synapse_array.gds"


@pytest.fixture(scope="module")
def layout():
    spec = importlib.util.spec_from_file_location("input_mirror", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def schematic_devices():
    """Name, nets and sizes of every device in the mirror's subcircuit."""
    devices = {}
    for line in SCHEMATIC.read_text().splitlines():
        line = line.split(";")[0].strip()
        if not line.upper().startswith("X"):
            continue
        words = line.split()
        sizes = dict(re.findall(r"(\w+)=([\d.]+)u?", line))
        model = next(word for word in words if "=" not in word and word.startswith(("sg13", "rppd", "cpar")))
        nets = words[1:words.index(model)]
        devices[words[0]] = (model, nets, {key: float(value) for key, value in sizes.items()})
    return devices


def slot_tables(layout):
    for slot in layout.SLOTS:
        devices, sections, _, _ = layout.slot_spec(slot)
        yield slot, devices, sections


def test_split_follows_the_table(layout):
    split = {}
    for _, devices, sections in slot_tables(layout):
        split.update(layout.draw.unit_split(layout.slot_rows(sections), devices))
    assert split["XS1A"] == 2
    assert split["XD1P"] == 2
    assert split["XR1"] == 1
    assert split["XD0N"] == 2
    assert split["XR0"] == 1
    assert split["XMI5"] == 1


def test_tables_match_the_schematic(layout):
    schematic = schematic_devices()
    drawn = set()
    for slot, devices, sections in slot_tables(layout):
        body = {token.lstrip("~"): ring for ring, rows in sections for _, tokens in rows for token in tokens}
        for name, (kind, width, length, count, first, gate, second) in devices.items():
            model, nets, sizes = schematic[name]
            drawn.add(name)
            print(f"{slot}: {name} {kind} {first} {gate} {second} against {model} {nets}")
            if kind == "rppd":
                assert model == "rppd"
                assert {first, second} == set(nets[:2])
                assert (sizes["w"], sizes["l"]) == pytest.approx((width, length))
                continue
            assert model == f"sg13_lv_{kind}"
            drain, schematic_gate, source, bulk = nets
            assert gate == schematic_gate
            assert {first, second} == {drain, source}
            assert bulk == (body[name] if kind == "pmos" else "vss")
            assert (sizes["w"], sizes["l"], sizes.get("ng", 1)) == pytest.approx((width, length, count))
    assert drawn == set(schematic), f"not drawn: {sorted(set(schematic) - drawn)}"


def centroids(rows, names):
    """Mean place of each device's units, along and across its rows."""
    totals = {name: [0.0, 0.0, 0] for name in names}
    for level, tokens in enumerate(rows):
        middle = (len(tokens) - 1) / 2
        for index, token in enumerate(tokens):
            if token in totals:
                totals[token][0] += index - middle
                totals[token][1] += level
                totals[token][2] += 1
    return {name: (along / count, across / count) for name, (along, across, count) in totals.items()}


@pytest.mark.parametrize("slot, row_names, names", [
    ("bias", ["diode"], ["XD0P", "XD0N"]),
    ("pair1", ["diode_a", "diode_b"], ["XD1P", "XD1N"]),
    ("pair8", ["diode_a", "diode_b"], ["XD8P", "XD8N"]),
    ("pair3", ["switch_pa", "switch_pb"], ["XS3A", "XS3C"]),
    ("pair3", ["switch_na", "switch_nb"], ["XS3B", "XS3D"]),
])
def test_matched_devices_share_a_centroid(layout, slot, row_names, names):
    _, sections, _, _ = layout.slot_spec(slot)
    rows = dict(layout.slot_rows(sections))
    found = centroids([rows[name] for name in row_names], names)
    print(f"centroids of {names} in {slot}: {found}")
    assert found[names[0]] == pytest.approx(found[names[1]], abs=1e-9)


def test_centroid_helper_sees_an_offset():
    found = centroids([["A", "B", "A", "B"]], ["A", "B"])
    assert found["A"][0] == pytest.approx(-0.5)
    assert found["B"][0] == pytest.approx(0.5)


def test_pins_sit_under_the_array_inputs(layout):
    assert ARRAY_GDS.exists(), "run make build/gds/synapse_array.gds first"
    top = gdstk.read_gds(str(ARRAY_GDS)).top_level()[0]
    array = {item.text: item.origin[0] for item in top.labels if re.fullmatch(r"x[pn]\d", item.text)}
    pins = layout.pin_positions()
    assert len(array) == 18
    for net, x in sorted(array.items()):
        print(f"{net}: array {x:.3f} um, mirror {pins[net]:.3f} um")
        assert pins[net] == pytest.approx(x, abs=0.003)


def test_block_is_as_wide_as_the_array(layout):
    width = 2 * layout.END_W + len(layout.SLOTS) * layout.SLOT_W
    assert width == pytest.approx(345.8, abs=0.003)
    assert [slot for slot in layout.SLOTS if slot.startswith("pair")] == [f"pair{k}" for k in (1, 2, 3, 4, 5, 6, 7, 8)]
    assert layout.SLOTS.index("logic") == 2
