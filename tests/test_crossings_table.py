"""Tests of the crossings record on made-up runs"""

import random
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import crossings_table as table  # noqa: E402

CORNERS = ["slow", "fast"]
BENCHES = ["wakeup", "bias_op"]
RUN = ("2026-01-05", "abc1234", [])

CONFIG = """\
include = "limits.toml"

[[spec]]
name = "trim_ns"
figure = "wakeup.t_trim_ns"
max = 300
unit = "ns"
"""

LIMITS = """\
kind = "models"

[[spec]]
name = "wakeup_ns"
figure = "wakeup.t_wake_ns"
max = 300
unit = "ns"

[[spec]]
name = "margin_ns"
figure = "wakeup.ready_margin_ns"
min = 0
unit = "ns"

[[spec]]
name = "stretch_ns"
figure = "wakeup.t_wake_ns"
max = 150
unit = "ns"
stretch = true

[[spec]]
name = "floor_v"
figure = "wakeup.floor_v"
min = 0.5
unit = "V"

[[spec]]
name = "active_ua"
figure = "active.i_active_ua"
max = 600
unit = "uA"
"""

VALUES = [
    "wakeup_ns,slow,180.5,ns,schematic",
    "wakeup_ns,fast,234.25,ns,schematic",
    "margin_ns,slow,60,ns,schematic",
    "margin_ns,fast,-12.5,ns,schematic",
    "stretch_ns,slow,180.5,ns,schematic",
    "stretch_ns,fast,234.25,ns,schematic",
    "trim_ns,slow,170,ns,schematic",
    "trim_ns,fast,230,ns,schematic",
    "floor_v,slow vdd=1.08,0.61,V,schematic",
    "floor_v,fast vdd=1.08,0.58,V,schematic",
]

PRINTOUT = [
    "wakeup slow: t_wake_ns=180.5, ready_margin_ns=60, t_trim_ns=170",
    "wakeup fast: t_wake_ns=234.25, ready_margin_ns=-12.5, t_trim_ns=230",
    "bias_op slow: unit_n_ua=0.61, block_ua=25.1",
    "bias_op fast: unit_n_ua=1.52..1.6, block_ua=51",
    "row wakeup_ns, met on the schematic: 234.25 ns (at most 300) at fast; 2 values from 180.5 to 234.25",
    "row margin_ns, missed on the schematic: -12.5 ns (at least 0) at fast; 2 values from -12.5 to 60, 1 outside",
    "row stretch_ns, missed on the schematic: 234.25 ns (at most 150) at fast; 2 values from 180.5 to 234.25, 2 outside",
    "row trim_ns, met on the schematic: 230 ns (at most 300) at fast; 2 values from 170 to 230",
    "row floor_v, met on the schematic: 0.58 V (at least 0.5) at fast vdd=1.08; 2 values from 0.58 to 0.61",
    "wakeup slow vdd=1.08: floor_v=0.61",
    "wakeup fast vdd=1.08: floor_v=0.58",
    "Not a sign-off. Schematic of bias_gen; runs in build/x/spec",
]

FIGURES = "bias_op unit_n_ua block_ua\n"

EXPECTED = """\
======  ==================  ==============  =====  =====  ================
Bench   Figure              Limit           slow   fast   Status
======  ==================  ==============  =====  =====  ================
wakeup  t_wake_ns           at most 300 ns  180.5  234.2  met
wakeup  ready_margin_ns     at least 0 ns   60     -12.5  missed
wakeup  t_wake_ns           at most 150 ns  180.5  234.2  missed (stretch)
wakeup  floor_v (vdd=1.08)  at least 0.5 V  0.61   0.58   met
wakeup  t_trim_ns           at most 300 ns  170    230    met
======  ==================  ==============  =====  =====  ================"""

EXPECTED_MAIN = """\
=======  =========  ====  ===========
Bench    Figure     slow  fast
=======  =========  ====  ===========
bias_op  unit_n_ua  0.61  1.52 to 1.6
bias_op  block_ua   25.1  51
=======  =========  ====  ==========="""


def write_run(folder, values=VALUES, printout=PRINTOUT):
    (folder / "spec").mkdir(exist_ok=True)
    (folder / "spec" / "values.csv").write_text("\n".join(["row,where,value,unit,netlist", *values]) + "\n")
    (folder / "printout.log").write_text("\n".join(printout) + "\n")
    (folder / "figures.txt").write_text(FIGURES)
    (folder / "limits.toml").write_text(LIMITS)
    (folder / "config.toml").write_text(CONFIG.replace("limits.toml", str(folder / "limits.toml")))


def make_record(folder):
    return table.record(table.read_rows(folder / "config.toml"), table.read_values(folder / "spec" / "values.csv"),
                        *table.read_printout(folder / "printout.log"), table.read_figures(folder / "figures.txt"),
                        BENCHES, CORNERS, RUN)


def arguments(folder, doc):
    return ["--config", str(folder / "config.toml"), "--run", str(folder), "--printout", str(folder / "printout.log"),
            "--figures", str(folder / "figures.txt"), "--benches", ",".join(BENCHES), "--corners", ",".join(CORNERS),
            "--doc", str(doc)]


def status_of(text, figure):
    lines = [line for line in text.splitlines() if line.startswith("wakeup") and f" {figure} " in line]
    assert len(lines) == 1
    return lines[0].split("  ")[-1].strip()


def test_known_table(tmp_path):
    print("known run of two corners")
    write_run(tmp_path)
    text, problems = make_record(tmp_path)
    assert problems == []
    assert EXPECTED in text
    assert EXPECTED_MAIN in text
    assert "run of 2026-01-05 on commit abc1234, on the schematic netlists." in text
    assert "schematic netlists" in text
    assert table.GENERATOR in text
    assert "active" not in text


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_missed_whatever_the_order(tmp_path, seed):
    print(f"rows shuffled with seed {seed}")
    shuffler = random.Random(seed)
    values, printout = VALUES[:], PRINTOUT[:]
    shuffler.shuffle(values)
    shuffler.shuffle(printout)
    write_run(tmp_path, values, printout)
    text, problems = make_record(tmp_path)
    assert problems == []
    assert status_of(text, "ready_margin_ns") == "missed"
    assert status_of(text, "t_trim_ns") == "met"
    assert EXPECTED in text


def test_reversed_order(tmp_path):
    print("rows reversed")
    write_run(tmp_path, VALUES[::-1], PRINTOUT[::-1])
    text, _ = make_record(tmp_path)
    assert status_of(text, "ready_margin_ns") == "missed"
    assert EXPECTED in text


def test_writes_between_markers(tmp_path):
    print("record written into a document")
    write_run(tmp_path)
    doc = tmp_path / "doc.rst"
    doc.write_text(f"Title\n=====\n\nBefore.\n\n{table.BEGIN}\nold\n{table.END}\n\nAfter.\n")
    assert table.main(arguments(tmp_path, doc)) == 0
    text = doc.read_text()
    assert text.startswith("Title\n=====\n\nBefore.\n\n" + table.BEGIN)
    assert text.endswith(table.END + "\n\nAfter.\n")
    assert "\nold\n" not in text and EXPECTED in text


def test_missing_values_file(tmp_path):
    print("values.csv missing")
    write_run(tmp_path)
    (tmp_path / "spec" / "values.csv").unlink()
    doc = tmp_path / "doc.rst"
    doc.write_text(f"{table.BEGIN}\n{table.END}\n")
    assert table.main(arguments(tmp_path, doc)) == 1
    assert doc.read_text() == f"{table.BEGIN}\n{table.END}\n"


def test_missing_printout(tmp_path):
    print("printout missing")
    write_run(tmp_path)
    (tmp_path / "printout.log").unlink()
    with pytest.raises(table.RecordError, match="no such file"):
        table.read_printout(tmp_path / "printout.log")


@pytest.mark.parametrize("line, words", [
    ("wakeup_ns,slow,180.5,ns", "4 fields"),
    ("wakeup_ns,slow,1B0.5,ns,schematic", "not a number"),
    ("wakeup_ns,slow,nan,ns,schematic", "finite"),
    ("wakeup_ns,slow,180.5,ns,schematic", "twice"),
])
def test_garbled_line(tmp_path, line, words):
    print(f"garbled line {line!r}")
    write_run(tmp_path, VALUES + [line])
    with pytest.raises(table.RecordError, match=words):
        table.read_values(tmp_path / "spec" / "values.csv")


def test_missing_column(tmp_path):
    print("netlist column missing")
    write_run(tmp_path)
    path = tmp_path / "spec" / "values.csv"
    path.write_text("row,where,value,unit\nwakeup_ns,slow,180.5,ns\n")
    with pytest.raises(table.RecordError, match="header"):
        table.read_values(path)


def test_failed_run(tmp_path):
    print("one run failed and one is absent")
    printout = [line for line in PRINTOUT if not line.startswith("bias_op fast")]
    printout[1] = "wakeup fast: ngspice: timestep too small; see build/x/run.log"
    values = [line for line in VALUES if ",fast," not in line]
    write_run(tmp_path, values, printout)
    text, problems = make_record(tmp_path)
    assert "wakeup at fast: ngspice: timestep too small; see build/x/run.log" in problems
    assert "bias_op at fast: no run in the printout" in problems
    assert "row wakeup_ns at fast: no value" in problems
    assert "bias_op.unit_n_ua at fast: no value" in problems
    assert "Runs and figures that could not be made:" in text
    doc = tmp_path / "doc.rst"
    doc.write_text(f"{table.BEGIN}\n{table.END}\n")
    assert table.main(arguments(tmp_path, doc)) == 1


def test_conditions_per_value(tmp_path):
    print("one corner also run at another supply")
    write_run(tmp_path, VALUES + ["floor_v,fast,0.66,V,schematic"])
    text, problems = make_record(tmp_path)
    assert problems == []
    line = [line for line in text.splitlines() if " floor_v " in line][0]
    assert line.split()[:2] == ["wakeup", "floor_v"]
    assert "0.61 (vdd=1.08)" in line and "0.66 / 0.58 (vdd=1.08)" in line


def test_row_not_measured(tmp_path):
    print("row with no verdict")
    printout = [line for line in PRINTOUT if not line.startswith("row trim_ns")] + ["row trim_ns, not measured: "]
    write_run(tmp_path, printout=printout)
    _, problems = make_record(tmp_path)
    assert problems == ["row trim_ns: not measured"]


def test_drawn_cells_named(tmp_path):
    print("a cell with a layout key is named as extracted, one without is not")
    write_run(tmp_path)
    config = tmp_path / "config.toml"
    config.write_text(config.read_text() + '\n[[cell]]\nname = "synapse_array"\nlayout = "a.gds"\n'
                      '\n[[cell]]\nname = "ota"\nschematic = "ota.spice"\n')
    assert table.read_drawn(config) == ["synapse_array"]
    doc = tmp_path / "doc.rst"
    doc.write_text(f"{table.BEGIN}\n{table.END}\n")
    assert table.main(arguments(tmp_path, doc)) == 0
    text = " ".join(doc.read_text().split())
    assert "with synapse_array simulated from its extracted layout" in text
    assert "ota simulated" not in text


def test_no_drawn_cells(tmp_path):
    print("no cell with a layout key")
    write_run(tmp_path)
    assert table.read_drawn(tmp_path / "config.toml") == []
    text, _ = make_record(tmp_path)
    assert "extracted layout" not in text


def test_drawn_cell_without_name(tmp_path):
    print("a garbled [[cell]] entry")
    write_run(tmp_path)
    config = tmp_path / "config.toml"
    config.write_text(config.read_text() + '\n[[cell]]\nlayout = "a.gds"\n')
    with pytest.raises(table.RecordError, match="no name"):
        table.read_drawn(config)
