#!/usr/bin/env python3
"""Crossings record"""

import argparse
import csv
import datetime
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

GENERATOR = "tools/crossings_table.py"
BEGIN = ".. begin of the generated record"
END = ".. end of the generated record"
VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"(\w+)=({NUMBER}(?:\.\.{NUMBER})?)")
VERDICT = re.compile(r"row (\w+), ([^:]+): (.*)")
RUN = re.compile(r"(\w+) (\w+(?: \w+=\S+)*): (.*)")


class RecordError(Exception):
    pass


def read_configs(config):
    """A configuration and the files that it includes, each as parsed TOML, includes first."""
    path = Path(config)
    if not path.is_file():
        raise RecordError(f"{path}: no such configuration")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise RecordError(f"{path}: {error}") from error
    parts = []
    included = data.get("include", [])
    for other in [included] if isinstance(included, str) else included:
        parts += read_configs(other)
    return parts + [(path, data)]


def read_rows(config):
    """Rows of a configuration and of the files it includes, by name."""
    rows = {}
    for path, data in read_configs(config):
        for entry in data.get("spec", []):
            if "name" not in entry or "." not in entry.get("figure", ""):
                raise RecordError(f"{path}: a [[spec]] entry without a name or a BENCH.NAME figure")
            rows[entry["name"]] = entry
    return rows


def read_drawn(config):
    """Cells of a configuration, and of the files it includes, that are simulated from their layout."""
    drawn = []
    for path, data in read_configs(config):
        for entry in data.get("cell", []):
            if "layout" in entry:
                if "name" not in entry:
                    raise RecordError(f"{path}: a [[cell]] entry with a layout and no name")
                drawn.append(entry["name"])
    return drawn


def read_values(path):
    """values.csv as {(row, where): (value, unit, netlist)}."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or [word.strip() for word in lines[0]] != list(VALUE_COLUMNS):
        raise RecordError(f"{path}: the header is not {','.join(VALUE_COLUMNS)}")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUE_COLUMNS):
            raise RecordError(f"{path}:{number}: {len(line)} fields, not {len(VALUE_COLUMNS)}")
        row, where, text, unit, netlist = (word.strip() for word in line)
        try:
            value = float(text)
        except ValueError:
            raise RecordError(f"{path}:{number}: value {text!r} is not a number") from None
        if not row or not where or not math.isfinite(value):
            raise RecordError(f"{path}:{number}: a row, a corner and a finite value are needed")
        if (row, where) in values:
            raise RecordError(f"{path}:{number}: {row} at {where} appears twice")
        values[row, where] = (value, unit, netlist)
    return values


def read_printout(path):
    """The run lines and row verdicts that signoff sim printed."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    runs, verdicts = {}, {}
    for line in path.read_text().splitlines():
        if verdict := VERDICT.fullmatch(line):
            verdicts[verdict[1]] = verdict[2]
        elif run := RUN.fullmatch(line):
            parts = run[3].split(", ")
            figures = [FIGURE.fullmatch(part) for part in parts]
            runs[run[1], run[2]] = dict(figure.groups() for figure in figures) if all(figures) else run[3]
    if not runs:
        raise RecordError(f"{path}: no run lines")
    return runs, verdicts


def read_figures(path):
    """Main figures of each bench, one bench to a line."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    figures = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split("#")[0].split()
        if len(words) == 1:
            raise RecordError(f"{path}:{number}: a bench with no figures")
        figures += [(words[0], name) for name in words[1:]]
    return figures


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    bars = [f"at {word} {row[key]:g}{unit}" for word, key in (("least", "min"), ("most", "max")) if key in row]
    return ", ".join(bars) or "none"


def number_text(value):
    return f"{value:.4g}"


def simple_table(header, body):
    widths = [max(len(line[column]) for line in [header, *body]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(words):
        return "  ".join(word.ljust(width) for word, width in zip(words, widths)).rstrip()

    return [rule, line(header), rule, *(line(words) for words in body), rule]


def run_name(values_path):
    """Date of the run and the commit that it ran on."""
    date = datetime.date.fromtimestamp(Path(values_path).stat().st_mtime).isoformat()
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], check=True, capture_output=True, text=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", "spice", "benches", "lavix", "rtl"],
                                 check=True, capture_output=True, text=True).stdout.split("\n")
    except (OSError, subprocess.CalledProcessError) as error:
        raise RecordError(f"git: {error}") from error
    folders = sorted({line[3:].split("/")[0] + "/" for line in changed if line.strip()})
    return date, commit, folders


def record(rows, values, runs, verdicts, figures, benches, corners, run, source="build/crossings", drawn=()):
    """The generated text, and the list of runs that could not be made."""
    problems = []

    # check that every bench ran at every corner
    for bench in benches:
        for corner in corners:
            if (bench, corner) not in runs:
                problems.append(f"{bench} at {corner}: no run in the printout")
    for (bench, where), result in runs.items():
        if isinstance(result, str):
            problems.append(f"{bench} at {where}: {result}")

    # collect the rows of the benches that ran
    judged = [name for name, row in rows.items() if row["figure"].rpartition(".")[0] in benches]
    body = []
    for name in judged:
        row = rows[name]
        conditions = {where.partition(" ")[2] for other, where in values if other == name}
        shared = conditions.pop() if len(conditions) == 1 else ""
        cells = []
        for corner in corners:
            found = sorted((where.partition(" ")[2], value) for (other, where), (value, _, _) in values.items()
                           if other == name and where.split()[0] == corner)
            if not found:
                problems.append(f"row {name} at {corner}: no value")
            cells.append(" / ".join(number_text(value) + (f" ({condition})" if condition != shared else "")
                                    for condition, value in found) or "no value")
        status = verdicts.get(name, "no verdict")
        word = status.split()[0]
        if word not in ("met", "missed"):
            problems.append(f"row {name}: {status}")
            word = status
        bench, _, figure = row["figure"].rpartition(".")
        figure += f" ({shared})" if shared else ""
        body.append([bench, figure, limit_text(row), *cells, word + " (stretch)" * bool(row.get("stretch"))])

    # collect the main figures of the benches
    main = []
    for bench, figure in figures:
        cells = []
        for corner in corners:
            result = runs.get((bench, corner))
            if not isinstance(result, dict) or figure not in result:
                problems.append(f"{bench}.{figure} at {corner}: no value")
                cells.append("no value")
                continue
            cells.append(" to ".join(dict.fromkeys(number_text(float(part)) for part in result[figure].split(".."))))
        main.append([bench, figure, *cells])

    # write the text between the markers
    date, commit, folders = run
    netlists = sorted({netlist for (name, _), (_, _, netlist) in values.items() if name in judged}) or ["no"]
    changes = f", with uncommitted changes in {', '.join(folders)}" if folders else ""
    # signoff sim labels a netlist schematic unless every block is drawn, so the drawn cells are named here
    layout = (f", as ``signoff sim`` labels them, with {' and '.join(drawn)} simulated from "
              f"{'its' if len(drawn) == 1 else 'their'} extracted layout" if drawn else "")
    lines = [
        BEGIN,
        "",
        f"The two tables below are written by {GENERATOR} from {source}/spec/values.csv "
        f"and the printout of ``signoff sim``. Their figures come from the run of {date} on commit {commit}{changes}, "
        f"on the {' and '.join(netlists)} netlists{layout}.",
        "",
        *simple_table(["Bench", "Figure", "Limit", *corners, "Status"], body),
        "",
        "The main figures of the block benches, and a few more of the whole-column benches, are these.",
        "",
        *simple_table(["Bench", "Figure", *corners], main),
        "",
        *(["Runs and figures that could not be made:", "", *(f"- {problem}" for problem in problems), ""] if problems else []),
        END,
    ]
    return "\n".join(lines), problems


def replace_record(document, text):
    path = Path(document)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    old = path.read_text()
    start, stop = old.find(BEGIN), old.find(END)
    if start < 0 or stop < start:
        raise RecordError(f"{path}: the markers '{BEGIN}' and '{END}' are missing")
    path.write_text(old[:start] + text + old[stop + len(END):])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the crossings record into a document.")
    parser.add_argument("--config", required=True)
    parser.add_argument("--run", required=True, help="the out folder of signoff sim, with spec/values.csv")
    parser.add_argument("--printout", required=True, help="what signoff sim printed")
    parser.add_argument("--figures", required=True, help="main figures of each bench")
    parser.add_argument("--benches", required=True)
    parser.add_argument("--corners", required=True)
    parser.add_argument("--doc", required=True)
    args = parser.parse_args(argv)
    try:
        values_path = Path(args.run) / "spec" / "values.csv"
        rows = read_rows(args.config)
        values = read_values(values_path)
        print(f"crossings: {len(values)} values from {values_path}")
        runs, verdicts = read_printout(args.printout)
        print(f"crossings: {len(runs)} runs and {len(verdicts)} row verdicts from {args.printout}")
        figures = read_figures(args.figures)
        benches, corners = (re.split(r"[,\s]+", words.strip()) for words in (args.benches, args.corners))
        drawn = read_drawn(args.config)
        text, problems = record(rows, values, runs, verdicts, figures, benches, corners, run_name(values_path), args.run,
                                drawn)
        replace_record(args.doc, text)
        print(f"crossings: record written to {args.doc}")
    except RecordError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"crossings: {problem}", file=sys.stderr)
    if problems:
        print(f"crossings: {len(problems)} runs or figures missing", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
