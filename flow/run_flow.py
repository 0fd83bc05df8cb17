#!/usr/bin/env python3
"""Sequencer through the stock OpenROAD flow"""

import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from flow_figures import FigureError, figures  # noqa: E402

FLOW_DIR = Path(__file__).resolve().parent
ROOT = FLOW_DIR.parent
WORK = ROOT / "build" / "flow"
VARIANT = Path("ihp-sg13g2") / "sequencer" / "base"
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]
LIBRARIES = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typ": "sg13g2_stdcell_typ_1p20V_25C.lib",
}


def fail(message):
    print(f"flow: FAILED: {message}", flush=True)
    sys.exit(1)


def run(command, log, env):
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=WORK, env=env, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        lines = Path(log).read_text(errors="replace").splitlines()
        print("\n".join(lines[-20:]), flush=True)
        fail(f"{command[0]} exited with status {result.returncode}, see {log.relative_to(ROOT)}")


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        fail("FLOW_HOME does not hold OpenROAD-flow-scripts")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            fail(f"missing tool: {tool}")

    # start from an empty work folder
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    env = dict(os.environ)
    env.setdefault("NUM_CORES", "2")
    make = [
        "make", "-f", str(Path(flow_home) / "Makefile"),
        f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
        f"WORK_HOME={WORK}",
        f"NUM_CORES={env['NUM_CORES']}",
    ]

    # run the flow stage by stage
    start = time.monotonic()
    for stage in STAGES:
        began = time.monotonic()
        print(f"flow: {stage}", flush=True)
        run(make + [stage], WORK / f"{stage}.log", env)
        print(f"flow: {stage} done in {time.monotonic() - began:.0f} s", flush=True)

    # time and power the final layout, one corner a session
    results = WORK / "results" / VARIANT
    reports = WORK / "reports" / VARIANT
    platform = Path(flow_home) / "platforms" / "ihp-sg13g2" / "lib"
    for corner, library in LIBRARIES.items():
        print(f"flow: figures at {corner}", flush=True)
        corner_env = dict(env, FIGURES_CORNER=corner, FIGURES_LIB=str(platform / library),
                          FIGURES_RESULTS=str(results))
        report = reports / f"figures_{corner}.rpt"
        run(["openroad", "-exit", "-no_init", "-no_splash", str(FLOW_DIR / "figures.tcl")],
            report, corner_env)

    # read the figures
    try:
        values = figures(reports, WORK / "logs" / VARIANT / "5_2_route.log")
    except FigureError as error:
        fail(str(error))
    print(f"flow: finished in {time.monotonic() - start:.0f} s", flush=True)
    print("note: slacks are the worse of the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners, "
          "with 5% early and late derates on the extracted final layout", flush=True)
    print("note: the current is total power over 1.2 V at the typical corner (1.20 V, 25 C), "
          "clock at 100 MHz, other inputs toggling in 10% of cycles, vectorless", flush=True)
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    print(f"route_violations = {values['route_violations']}")
    print(f"vddd_current_ua = {values['vddd_current_ua']:.2f}")


if __name__ == "__main__":
    main()
