# Readout layout helpers

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "readout.py"


@pytest.fixture(scope="module")
def layout():
    spec = importlib.util.spec_from_file_location("readout", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_split_follows_the_table(layout):
    split = layout.unit_split()
    assert split["XM1"] == 2
    assert split["XMHP"] == 1
    assert split["XM3"] == 5
    assert split["XPP"] == 3
    assert split["XPR"] == 2
    assert split["XM11P"] == 9
    assert split["XRFP"] == 1
    assert split["XCFP"] == 1


def test_split_refuses_uneven_fingers(layout, monkeypatch):
    devices = dict(layout.DEVICES, XM1=("nmos", 26.6, 0.5, 7, "gp", "sump", "tail"))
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
    _, (pcell, params) = layout.variant_of("XM1", split)
    assert (pcell, params) == ("nmos", {"w": "6.65u", "l": "0.5u", "ng": "2"})
    _, (pcell, params) = layout.variant_of("XPP", split)
    assert (pcell, params) == ("pmos", {"w": "3u", "l": "1u", "ng": "3"})
    _, (pcell, params) = layout.variant_of("XRFN", split)
    assert (pcell, params) == ("rppd", {"w": "1u", "l": "20.5u", "b": "0"})
    name, (pcell, params) = layout.variant_of("~XCFP", split)
    assert name == "cmim_w10_l10"
    assert (pcell, params) == ("cmim", {"w": "10u", "l": "10u"})


def test_every_row_sits_in_one_group(layout):
    placed = [name for _, names in layout.GROUPS for name in names]
    assert sorted(placed) == sorted(name for name, _ in layout.ROWS)


def test_resistor_groups_share_a_segment_length(layout):
    for name, tokens in layout.ROWS:
        group = set()
        for token in tokens + ["|"]:
            if token == "|":
                lengths = {layout.DEVICES[d][2] / layout.DEVICES[d][3] for d in group}
                assert len(lengths) <= 1, f"{name}: segments of {sorted(lengths)} um in one group"
                group = set()
            elif layout.DEVICES[token.lstrip("~")][0] == "rppd":
                group.add(token.lstrip("~"))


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
    (["input"], ["XM1", "XM2"]),
    (["input"], ["XMHP", "XMHN"]),
    (["loads"], ["XM3", "XM4", "XMPA", "XMPB"]),
    (["cmfb"], ["XMCA", "XMCB"]),
    (["trim"], ["XTA", "XTB", "XTR"]),
    (["trim"], ["XTTA", "XTTB", "XTK"]),
    (["catch"], ["XKP", "XKN"]),
    (["mirror"], ["XTDS", "XTDR", "XTM"]),
    (["source_a", "source_b", "source_c"], ["XPP", "XPN", "XPR"]),
    (["sources_deg"], ["XRR", "XRP", "XRN"]),
    (["sinks_deg"], ["XRTA", "XRTB", "XRK"]),
    (["feedback"], ["XRFP", "XRFN"]),
    (["sense"], ["XRSP", "XRSN"]),
])
def test_matched_devices_share_a_centroid(layout, row_names, names):
    rows = dict(layout.ROWS)
    found = centroids([rows[name] for name in row_names], names)
    print(f"centroids in {row_names}: {found}")
    for name in names[1:]:
        assert found[name] == pytest.approx(found[names[0]], abs=1e-9)


def counterpart(token):
    swap = {"P": "N", "N": "P", "A": "B", "B": "A"}
    return token[:-1] + swap.get(token[-1], token[-1])


@pytest.mark.parametrize("row_name", ["sink", "switch", "second", "miller", "caps_c", "caps_f"])
def test_second_stage_rows_are_mirrored(layout, row_name):
    tokens = [token for token in dict(layout.ROWS)[row_name] if token != "|"]
    for token, other in zip(tokens, reversed(tokens)):
        if token.lstrip("~") in ("XMT", "XMD", "XST", "XSD", "XMIN", "XRCD", "XRTD"):
            continue
        assert other.lstrip("~") == counterpart(token.lstrip("~")), f"{row_name}: {token} faces {other}"


class FakeUnit:
    """A unit with only the pins that plan_columns reads."""

    def __init__(self, x, pins):
        self.x = x
        self.pins = pins


def test_pair_columns_are_mirrored_and_quiet_nets_kept_apart(layout, monkeypatch):
    monkeypatch.setattr(layout, "PORTS", [])
    monkeypatch.setattr(layout, "PAIRS", [("a", "b")])
    monkeypatch.setattr(layout, "QUIET", {"a", "b"})
    rows = {
        "low": ([FakeUnit(10.0, [(0.0, "below", "a"), (0.0, "above", "c")]),
                 FakeUnit(30.0, [(0.0, "below", "b"), (0.0, "above", "c")])], [], 0),
        "high": ([FakeUnit(12.0, [(0.0, "below", "a"), (0.0, "below", "c")]),
                  FakeUnit(28.0, [(0.0, "below", "b")])], [], 0),
    }
    columns, spans = layout.plan_columns(rows, 40.0)
    print(f"columns {columns}")
    assert columns["a"][0] + columns["b"][0] == pytest.approx(40.0)
    assert spans["a"] == spans["b"]
    for net in ("a", "b"):
        assert abs(columns["c"][0] - columns[net][0]) > layout.COLUMN_PITCH + 1e-9
