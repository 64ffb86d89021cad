"""Tables of signoff sim runs"""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "mdll.toml"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")
# Settings that differ between the columns are taken out of the place, so that the columns' points line up
COLUMN_SETTING = re.compile(r"\s+wire=\S+")


class RunError(RuntimeError):
    pass


# Configuration

def row_names(config=CONFIG):
    """Row name of every specification row, keyed by the text that signoff prints in table.md."""
    names = {}
    pending = [Path(config)]
    while pending:
        path = pending.pop()
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        if "include" in data:
            pending.append(ROOT / data["include"])
        for spec in data.get("spec", []):
            names[spec.get("about", spec["name"])] = spec["name"]
    return names


# Files of one run

def read_values(path):
    """The figures of values.csv as {row: [(where, value text, unit, netlist)]}."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"no values.csv in {path.parent}")
    lines = path.read_text().splitlines()
    if not lines or next(csv.reader([lines[0]])) != VALUES_HEADER:
        raise RunError(f"{path} does not start with the header {','.join(VALUES_HEADER)}")

    values = {}
    for number, fields in enumerate(csv.reader(lines[1:]), start=2):
        if len(fields) != len(VALUES_HEADER):
            raise RunError(f"{path}, line {number}: {len(fields)} fields, not {len(VALUES_HEADER)}")
        row, where, value, unit, netlist = (field.strip() for field in fields)
        if not row or not where or not NUMBER.match(value):
            raise RunError(f"{path}, line {number}: no row, place and number in {','.join(fields)}")
        if any(place(where) == place(other) for other, *_ in values.get(row, [])):
            raise RunError(f"{path}, line {number}: a second figure of {row} at {where}")
        values.setdefault(row, []).append((where, value, unit, netlist))
    return values


def split_cells(line):
    return [cell.strip() for cell in re.split(r"(?<!\\)\|", line.strip()[1:-1])]


def read_table(path, names):
    """Limit and status of every row of table.md as {row: (limit, status)}."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"no table.md in {path.parent}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or split_cells(lines[0]) != TABLE_HEADER or not re.fullmatch(r"\|(---\|)+", lines[1].strip()):
        raise RunError(f"{path} does not start with the header {' | '.join(TABLE_HEADER)}")

    rows = {}
    for number, line in enumerate(lines[2:], start=3):
        cells = split_cells(line) if line.startswith("|") and line.endswith("|") else []
        if len(cells) != len(TABLE_HEADER):
            raise RunError(f"{path}, line {number}: not a row of {len(TABLE_HEADER)} cells")
        text, limit, status = cells[0], cells[1], cells[-1]
        if text not in names:
            raise RunError(f"{path}, line {number}: no specification row reads '{text}'")
        if not limit or not status:
            raise RunError(f"{path}, line {number}: no limit or status")
        rows[names[text]] = (limit, status)
    return rows


def read_run(folder, names):
    """Figures, limits, statuses and commit of one run folder, or the reason that they could not be read."""
    folder = Path(folder)
    run = {"folder": folder}
    try:
        run["values"] = read_values(folder / "spec" / "values.csv")
        run["table"] = read_table(folder / "spec" / "table.md", names)
        commit = folder / "commit"
        if not commit.is_file() or not commit.read_text().strip():
            raise RunError(f"no commit recorded in {folder}")
        run["commit"] = commit.read_text().strip()
    except (OSError, UnicodeDecodeError, RunError) as failure:
        return {"folder": folder, "failed": str(failure)}

    unjudged = sorted(set(run["values"]) - set(run["table"]))
    if unjudged:
        return {"folder": folder, "failed": f"{folder}: figures of {', '.join(unjudged)} have no row in table.md"}
    return run


# Comparison

def decimals(text):
    mantissa = text.lower().split("e")[0]
    return len(mantissa.split(".")[1]) if "." in mantissa else 0


def change(before, after):
    """after - before, as text with the finer of the two figures' decimals."""
    places = max(decimals(before), decimals(after))
    if "e" in (before + after).lower():
        return f"{float(after) - float(before):+.3g}"
    return f"{float(after) - float(before):+.{places}f}"


def place(where):
    return COLUMN_SETTING.sub("", where).strip()


def points(run, row):
    return {place(where): (value, unit, netlist) for where, value, unit, netlist in run["values"].get(row, [])}


def compare(case, runs):
    """Lines of one bench and corner, each {case, row, where, unit, limit, figures, statuses, note}, and whether all are there."""
    lines = []
    complete = True
    for run in runs:
        if "failed" in run:
            complete = False
            lines.append({"case": case, "row": "", "where": "", "unit": "", "limit": "", "figures": [""] * len(runs),
                          "statuses": ["" if other is not run else "not read" for other in runs],
                          "note": f"run failed: {run['failed']}"})
    runs = [run if "failed" not in run else {"folder": run["folder"], "values": {}, "table": {}, "unread": True}
            for run in runs]

    rows = sorted(set().union(*(run["table"] for run in runs), *(run["values"] for run in runs)))
    for row in rows:
        found = [points(run, row) for run in runs]
        limits = []
        for run in runs:
            limit = run["table"].get(row, ("", ""))[0]
            if limit and limit not in limits:
                limits.append(limit)
        statuses = []
        for run in runs:
            if row in run["table"]:
                statuses.append(run["table"][row][1])
            else:
                statuses.append("not read" if run.get("unread") else "row absent from this run")
        wheres = sorted(set().union(*found)) or [""]
        for where in wheres:
            figures = [points_at[where][0] if where in points_at else "" for points_at in found]
            units = {points_at[where][1] for points_at in found if where in points_at}
            missing = [index for index, figure in enumerate(figures) if not figure]
            note = ""
            if missing:
                complete = False
                note = "no figure in " + ", ".join(str(runs[index]["folder"]) for index in missing)
            elif len(figures) == 2:
                note = change(figures[0], figures[1])
            lines.append({"case": case, "row": row, "where": where, "unit": " / ".join(sorted(units)),
                          "limit": " / ".join(limits), "figures": figures, "statuses": statuses, "note": note})
    return lines, complete


# Page

def run_names(cases, columns):
    """One line for each run folder: column, bench, corner and settings, netlist and commit."""
    lines = []
    for case, runs in cases:
        for label, run in zip(columns, runs):
            if "failed" in run:
                lines.append(f"| {label} | {case} | | | failed: {run['failed']} |")
                continue
            wheres = sorted({where for points_at in run["values"].values() for where, *_ in points_at})
            netlists = sorted({netlist for points_at in run["values"].values() for *_, netlist in points_at})
            lines.append(f"| {label} | {case} | {'; '.join(wheres) or 'no figures'} | {', '.join(netlists) or 'none'} "
                         f"| {run['commit']} |")
    return lines


def page(title, made_by, columns, folders, cases, lines):
    sources = " and ".join(str(folder) for folder in folders)
    text = [f"<!-- Generated by `{made_by}` (benches/compare_runs.py) from the signoff sim runs under {sources}. "
            f"Edit the script, not this page. -->", "", f"# {title}", ""]
    if len(columns) == 2:
        text += [f"Each line gives a specification row at one place of one bench's run, with the figure at "
                 f"{columns[0]} and at {columns[1]}, the limit and status that signoff printed for the row in each run, "
                 f"and the change from the first figure to the second, in the row's unit.", ""]
    else:
        text += ["Each line gives a specification row at one place of one bench's run, with its figure and the limit "
                 "and status that signoff printed for the row.", ""]

    heading = ["Run", "Row", "Where", "Limit"]
    for label in columns:
        heading += [label, f"Status at {label}" if len(columns) > 1 else "Status"]
    heading += ["Unit", "Change" if len(columns) == 2 else "Note"]
    text += ["| " + " | ".join(heading) + " |", "|" + "---|" * len(heading)]
    for line in lines:
        cells = [line["case"], line["row"], line["where"], line["limit"]]
        for figure, status in zip(line["figures"], line["statuses"]):
            cells += [figure or "none", status]
        cells += [line["unit"], line["note"]]
        text.append("| " + " | ".join(cells) + " |")

    text += ["", "## Runs", "",
             "The Netlist column says whether a run's figures come from the schematic or an extracted layout.", "",
             "| Column | Run | Corner and settings | Netlist | Commit |", "|---|---|---|---|---|"]
    text += run_names(cases, columns)
    return "\n".join(text) + "\n"


def tabulate(target, title, made_by, columns, folders, names, config=CONFIG):
    """Write the page; 0 when every run gave every figure of every row, 1 otherwise."""
    specification = row_names(config)
    cases = []
    lines = []
    complete = True
    for name in names:
        print(f"reading {name}", flush=True)
        runs = [read_run(Path(folder) / name, specification) for folder in folders]
        case_lines, case_complete = compare(name, runs)
        cases.append((name, runs))
        lines += case_lines
        if not case_complete:
            complete = False
            for line in case_lines:
                if line["note"] and not NUMBER.match(line["note"]):
                    print(f"{name}: {line['row'] or 'run'}: {line['note']}", flush=True)

    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text(page(title, made_by, columns, folders, cases, lines))
    print(f"wrote {target}: {len(lines)} lines from {len(names)} runs, {'complete' if complete else 'figures missing'}")
    return 0 if complete else 1


def main():
    parser = argparse.ArgumentParser(description="Table of signoff sim runs side by side, from their values.csv and table.md")
    parser.add_argument("--page", required=True, help="markdown page to write")
    parser.add_argument("--title", required=True)
    parser.add_argument("--made-by", required=True, help="command that makes the page, named in its first line")
    parser.add_argument("--column", nargs=2, action="append", required=True, metavar=("LABEL", "FOLDER"),
                        help="a column of figures from the runs under FOLDER; at most two")
    parser.add_argument("--runs", nargs="+", required=True, metavar="BENCH/CORNER", help="run folders under each column's")
    parser.add_argument("--config", default=str(CONFIG))
    args = parser.parse_args()
    if len(args.column) > 2:
        parser.error("at most two columns")
    labels = [label for label, _ in args.column]
    folders = [folder for _, folder in args.column]
    return tabulate(args.page, args.title, args.made_by, labels, folders, args.runs, args.config)


if __name__ == "__main__":
    sys.exit(main())
