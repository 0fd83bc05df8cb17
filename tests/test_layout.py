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
    assert split["XM15"] == 1


def test_split_refuses_uneven_fingers(layout, monkeypatch):
    devices = dict(layout.DEVICES, XM1=("nmos", 30, 0.5, 3, "sump", "xp", "ta"))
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
    assert params == {"w": "20u", "l": "0.5u", "ng": "2"}
    name, (pcell, params) = layout.variant_of("~XM1", split)
    assert params == {"w": "10u", "l": "0.5u", "ng": "1"}
    name, (pcell, params) = layout.variant_of("XR2", split)
    assert pcell == "rppd"
    assert params["l"] == "17.75u"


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


def test_chain_of_resistor_segments(layout):
    split = layout.unit_split()

    class Fake:
        def __init__(self, token):
            self.token = token
            self.dummy = token.startswith("~")
            self.device = token.lstrip("~")
            self.kind = layout.DEVICES[self.device][0]
            self.geo = {"bottom": (0.02, -0.43, 0.48, -0.13), "top": (0.02, 5.13, 0.48, 5.43), "x0": 0.0}

    units = [Fake(token) for token in ["XR1", "XR2", "XR2", "XR1", "XR1", "XR2", "XR2", "XR1"]]
    layout.assign_pins(units, layout.DEVICES)
    ends = [(unit.pins[0][2], unit.pins[1][2]) for unit in units]
    assert ends[0] == ("sa", "XR1_1")
    assert ends[3] == ("XR1_2", "XR1_1")
    assert ends[4] == ("XR1_2", "XR1_3")
    assert ends[7] == ("sc", "XR1_3")
    assert ends[1] == ("sc", "XR2_1")
    assert ends[6] == ("sb", "XR2_3")
    assert split["XR1"] == 1
