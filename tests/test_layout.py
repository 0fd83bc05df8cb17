# Synapse array layout helpers

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "synapse_array.py"


@pytest.fixture(scope="module")
def layout():
    spec = importlib.util.spec_from_file_location("synapse_array", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_split_follows_the_table(layout):
    split = layout.unit_split()
    assert split["XM1"] == 2
    assert split["XM5"] == 1
    assert split["XM7"] == 3
    assert split["XM9"] == 1
    assert split["XR1"] == 1
    assert split["XR3"] == 1


def test_split_refuses_uneven_fingers(layout, monkeypatch):
    devices = dict(layout.DEVICES, XM1=("nmos", 30, 1, 3, "sump", "xp", "ta"))
    monkeypatch.setattr(layout, "DEVICES", devices)
    with pytest.raises(SystemExit):
        layout.unit_split()


def test_split_refuses_a_device_with_no_place(layout, monkeypatch):
    devices = dict(layout.DEVICES, XM99=("nmos", 1, 1, 1, "a", "b", "c"))
    monkeypatch.setattr(layout, "DEVICES", devices)
    with pytest.raises(SystemExit):
        layout.unit_split()


def test_variant_sizes(layout):
    split = layout.unit_split()
    name, (pcell, params) = layout.variant_of("XM1", split)
    assert pcell == "nmos"
    assert params == {"w": "20u", "l": "1u", "ng": "2"}
    name, (pcell, params) = layout.variant_of("~XM1", split)
    assert params == {"w": "10u", "l": "1u", "ng": "1"}
    name, (pcell, params) = layout.variant_of("XM6", split)
    assert params == {"w": "1u", "l": "1u", "ng": "1"}
    name, (pcell, params) = layout.variant_of("XR2", split)
    assert pcell == "rppd"
    assert params["l"] == "17.75u"
    name, (pcell, params) = layout.variant_of("~XR3", split)
    assert params == {"w": "2u", "l": "12.55u", "b": "0"}


def test_tracks_share_a_line_only_when_apart(layout):
    lines = layout.pack_tracks({"a": (0.0, 5.0), "b": (2.0, 8.0), "c": (6.0, 9.0)})
    placed = [sorted(net for net, _ in line) for line in lines]
    assert placed == [["a", "c"], ["b"]]
    lines = layout.pack_tracks({"c": (6.0, 9.0), "b": (2.0, 8.0), "a": (0.0, 5.0)})
    assert [sorted(net for net, _ in line) for line in lines] == [["a", "c"], ["b"]]


def test_fixed_track_order_keeps_gaps(layout):
    spans = {"ta": (0.0, 9.0), "sump": (0.0, 9.0), "sumn": (0.0, 9.0), "x": (1.0, 2.0)}
    lines = layout.pack_tracks(spans, ["ta", None, "sump", "sumn"])
    assert [net for net, _ in lines[0]] == ["ta"]
    assert lines[1] == []
    assert [net for net, _ in lines[4]] == ["x"]
    assert [net for net, _ in lines[2]] == ["sump"]
    assert [net for net, _ in lines[3]] == ["sumn"]


class FakeUnit:
    """A resistor segment with only what assign_pins reads, its ends width wide and height apart."""

    def __init__(self, layout, token, width, height):
        self.token = token
        self.dummy = token.startswith("~")
        self.device = token.lstrip("~")
        self.kind = layout.DEVICES[self.device][0]
        self.geo = {"bottom": (0.02, -0.43, width - 0.02, -0.13),
                    "top": (0.02, height + 0.13, width - 0.02, height + 0.43), "x0": 0.0}


def test_chain_of_resistor_segments(layout):
    split = layout.unit_split()
    tokens = ["XR1", "XR2", "XR2", "XR1", "XR1", "XR2", "XR2", "XR1"]
    units = [FakeUnit(layout, token, 0.5, 5.0) for token in tokens]
    layout.assign_pins(units, layout.DEVICES)
    ends = [(unit.pins[0][2], unit.pins[1][2]) for unit in units]
    assert ends[0] == ("sa", "XR1_1")
    assert ends[3] == ("XR1_2", "XR1_1")
    assert ends[4] == ("XR1_2", "XR1_3")
    assert ends[7] == ("sc", "XR1_3")
    assert ends[1] == ("sc", "XR2_1")
    assert ends[6] == ("sb", "XR2_3")
    assert split["XR1"] == 1


def test_sink_resistor_chains_end_on_their_nodes(layout):
    tokens = dict(layout.SYNAPSE_ROWS)["degeneration"]
    units = [FakeUnit(layout, token, 2.0, 12.55) for token in tokens]
    layout.assign_pins(units, layout.DEVICES)
    ends = {}
    for unit in units:
        for _, side, net in unit.pins:
            ends.setdefault(net, []).append((unit.device, side))
    assert ends["ra"] == [("XR3", "below")]
    assert ends["rb"] == [("XR4", "below")]
    assert ("XR3", "below") in ends["vss"] and ("XR4", "below") in ends["vss"]
    assert "rb" not in {net for unit in units if unit.device == "XR3" for _, _, net in unit.pins}

    # the row is its own mirror image, with XR3 and XR4 exchanged
    last = len(units) - 1
    place = {net: i for i, unit in enumerate(units) for _, _, net in unit.pins if net in ("ra", "rb")}
    assert place["ra"] + place["rb"] == last
    for i, unit in enumerate(units):
        other = units[last - i]
        assert unit.dummy == other.dummy
        if not unit.dummy:
            assert {unit.device, other.device} == {"XR3", "XR4"}
    vss_ends = sorted(i for i, unit in enumerate(units) if not unit.dummy
                      for _, _, net in unit.pins if net == "vss")
    assert vss_ends[0] + vss_ends[1] == last


def centroids(rows, names):
    """Mean place of each device's fingers, along and across its rows."""
    totals = {name: [0.0, 0.0, 0] for name in names}
    for level, tokens in enumerate(rows):
        places = [token for token in tokens if token != "|"]
        middle = (len(places) - 1) / 2
        for index, token in enumerate(places):
            if token in totals:
                totals[token][0] += index - middle
                totals[token][1] += level
                totals[token][2] += 1
    return {name: (along / count, across / count) for name, (along, across, count) in totals.items()}


@pytest.mark.parametrize("row_names, names", [
    (["quad"], ["XM1", "XM2", "XM3", "XM4"]),
    (["degeneration"], ["XR3", "XR4"]),
    (["sink_a", "sink_b"], ["XM5", "XM6"]),
    (["weight"], ["XM9", "XM10"]),
    (["weight"], ["XR1", "XR2"]),
    (["tail"], ["XM7", "XM8"]),
])
def test_matched_devices_share_a_centroid(layout, row_names, names):
    rows = dict(layout.SYNAPSE_ROWS)
    found = centroids([rows[name] for name in row_names], names)
    print(f"centroids in {row_names}: {found}")
    first = found[names[0]]
    for name in names[1:]:
        assert found[name] == pytest.approx(first, abs=1e-9)


def test_centroid_helper_sees_an_offset():
    found = centroids([["A", "B", "A", "B"]], ["A", "B"])
    assert found["A"][0] == pytest.approx(-0.5)
    assert found["B"][0] == pytest.approx(0.5)
    found = centroids([["A", "B"], ["A", "B"]], ["A", "B"])
    assert found["A"] != found["B"]


def test_fixed_tracks_share_a_line_only_when_apart(layout):
    spans = {"sa": (0.0, 9.0), "ta": (0.0, 3.0), "tb": (6.0, 9.0), "x": (4.0, 5.0)}
    lines = layout.pack_tracks(spans, ["sa", ("ta", "tb")])
    assert [sorted(net for net, _ in line) for line in lines] == [["sa"], ["ta", "tb", "x"]]
    spans["tb"] = (2.0, 9.0)
    with pytest.raises(SystemExit):
        layout.pack_tracks(spans, ["sa", ("ta", "tb")])
