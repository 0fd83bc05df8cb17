"""Tests of the flow's figures on small reports"""

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import flow_figures as flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"

POWER = """\
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Total                {total} 100.0%
"""


@pytest.fixture
def reports(tmp_path):
    for path in CASES.iterdir():
        shutil.copy(path, tmp_path)
    return tmp_path


def write_corner(folder, corner, setup, hold, total="4.0000e-05 9.0000e-06 1.0000e-06 5.0000e-05"):
    text = f"Corner: {corner}\nworst slack max {setup}\nworst slack min {hold}\n"
    (folder / f"figures_{corner}.rpt").write_text(text + POWER.format(total=total))


def test_known_answer():
    print("reading the flow's report fixture")
    values = flow.figures(CASES, CASES / "5_2_route.log")
    assert values["setup_slack_ns"] == pytest.approx(6.5777, abs=1e-6)
    assert values["hold_slack_ns"] == pytest.approx(0.1534, abs=1e-6)
    assert values["route_violations"] == 2
    assert values["vddd_current_ua"] == pytest.approx(50.0, rel=1e-6)


@pytest.mark.parametrize("order", ["slow worse in setup", "fast worse in setup"])
def test_worst_of_both_corners(reports, order):
    print(f"picking the worst corner with the {order}")
    first, second = ("slow", "fast") if order == "slow worse in setup" else ("fast", "slow")
    write_corner(reports, first, "1.2500", "0.3000")
    write_corner(reports, second, "4.0000", "-0.0500")
    values = flow.figures(reports, reports / "5_2_route.log")
    assert values["setup_slack_ns"] == pytest.approx(1.25)
    assert values["hold_slack_ns"] == pytest.approx(-0.05)


@pytest.mark.parametrize("name", ["figures_fast.rpt", "figures_typ.rpt", "5_route_drc.rpt"])
def test_missing_report_fails(reports, name):
    print(f"reading without {name}")
    (reports / name).unlink()
    with pytest.raises(flow.FigureError, match="missing report"):
        flow.figures(reports, reports / "5_2_route.log")


def test_missing_route_log_fails(reports):
    print("reading without the route log")
    with pytest.raises(flow.FigureError, match="missing report"):
        flow.figures(reports, reports / "absent.log")


@pytest.mark.parametrize("old, new", [
    ("worst slack max 7.2886", "worst slack max nan"),
    ("worst slack max 7.2886", "worst slack max 7.28.86"),
    ("worst slack min 0.1534\n", ""),
    ("worst slack min 0.1534", "worst slack min 0.1534\nworst slack min 0.9000"),
    ("Corner: fast", "Corner: slow"),
])
def test_garbled_slack_fails(reports, old, new):
    print(f"reading a fast report with {old!r} made {new!r}")
    path = reports / "figures_fast.rpt"
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(flow.FigureError):
        flow.figures(reports, reports / "5_2_route.log")


@pytest.mark.parametrize("old, new", [
    ("6.0000e-05 100.0%", "100.0%"),
    ("6.0000e-05 100.0%", "1.2000e-04 100.0%"),
    ("5.0000e-05 9.9000e-06", "5.0000e-05 -"),
    ("Total                5.0000e-05", "Totals               5.0000e-05"),
])
def test_garbled_power_fails(reports, old, new):
    print(f"reading a typical report with {old!r} made {new!r}")
    path = reports / "figures_typ.rpt"
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(flow.FigureError):
        flow.figures(reports, reports / "5_2_route.log")


def test_last_route_pass_counts(reports):
    print("reading a route that ends clean")
    log = reports / "5_2_route.log"
    log.write_text(log.read_text() + "[INFO DRT-0199]   Number of violations = 0.\n")
    (reports / "5_route_drc.rpt").write_text("")
    assert flow.figures(reports, log)["route_violations"] == 0


@pytest.mark.parametrize("case", ["report short of the log", "no count", "garbled count"])
def test_garbled_route_fails(reports, case):
    print(f"reading a route with {case}")
    log = reports / "5_2_route.log"
    drc = reports / "5_route_drc.rpt"
    if case == "report short of the log":
        drc.write_text(drc.read_text().split("violation type: Short")[0])
    elif case == "no count":
        log.write_text("[INFO DRT-0198] Complete detail routing.\n")
    else:
        log.write_text(log.read_text().replace("violations = 2.", "violations = two."))
    with pytest.raises(flow.FigureError):
        flow.figures(reports, log)
