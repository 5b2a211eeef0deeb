#!/usr/bin/env python3
import argparse
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

START = "<!-- rows: written by doc/plots/rows.py -->"
END = "<!-- rows end -->"

# Configuration and the report that `make signoff` leaves for it
REPORTS = [("signoff/tickselect.toml", "build/signoff/tickselect/report.json"),
           ("signoff/core.toml", "build/signoff/core/report.json")]

MODEL_BENCHES = ("model", "march", "yield")

# A measured row's text: value, unit, (limits) at where, and a spread when there are more values
MEASURED = re.compile(r"(?P<value>\S+)(?: (?P<unit>[^()]+?))? \((?P<limits>[^()]*)\) at (?P<where>.+?)"
                      r"(?:; (?P<count>\d+) values from (?P<least>\S+) to (?P<greatest>\S+?)(?:, \d+ outside)?)?")
STRETCH = re.compile(r"stretch row (?P<name>[\w.+-]+), (?P<status>[^:]+?)(?: on the schematic)?: (?P<text>.*)", re.S)


class RowsError(Exception):
    pass


# INPUTS

def load_config(path, root):
    """A configuration with its included files, as signoff adds them up."""
    try:
        settings = tomllib.loads((root / path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RowsError(f"cannot read {path}: {error}") from error
    include = settings.pop("include", [])
    for part in [include] if isinstance(include, str) else include:
        for key, value in load_config(part, root).items():
            if isinstance(value, list) and isinstance(settings.get(key), list):
                settings[key] = value + settings[key]
            else:
                settings.setdefault(key, value)
    return settings


def load_report(path):
    try:
        report = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise RowsError(f"there is no report {path}; run `make signoff` first") from None
    except (OSError, ValueError) as error:
        raise RowsError(f"cannot read {path}: {error}") from error
    try:
        spec = report["checks"]["spec"]
        items, notes, figures = spec["items"], spec["notes"], report["figures"]
        verdict = report["verdict"]
        if not isinstance(items, list) or not all(isinstance(item, dict) and {"name", "status", "text"} <= set(item)
                                                  for item in items):
            raise TypeError("items")
        if not isinstance(figures, dict) or not isinstance(notes, list):
            raise TypeError("figures or notes")
    except (KeyError, TypeError) as error:
        raise RowsError(f"{path} is not a signoff report with a spec check ({error})") from None
    return {"items": items, "notes": notes, "figures": figures, "verdict": verdict,
            "version": report.get("version", "")}


# ONE ROW

def netlist_of(settings, bench):
    if bench in MODEL_BENCHES:
        return "model"
    if bench.startswith("logic"):
        return "logic"
    if settings.get("kind") == "analog":
        return "extracted"
    drawn = {cell["name"] for cell in settings.get("cell", []) if cell.get("layout")}
    entry = next((entry for entry in settings.get("bench", []) if entry["name"] == bench), {})
    cells = entry.get("cell", [])
    cells = [cells] if isinstance(cells, str) else cells
    if cells and set(cells) <= drawn:
        return f"extracted leaf cell ({', '.join(cells)})"
    return "schematic, extracted leaf cells"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{unit}"
    if high is not None:
        return f"at most {high:g}{unit}"
    return f"at least {low:g}{unit}"


def signoff_limits(row):
    """The limits as signoff words them in a row's text."""
    return ", ".join(f"at {word} {bar:.7g}" for word, bar in (("least", row.get("min")), ("most", row.get("max")))
                     if bar is not None)


def figure_of(report, name):
    for key in (f"spec.{name}", f"spec.{name}.schematic"):
        if key in report["figures"]:
            value = report["figures"][key]
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise RowsError(f"the figure {key} is not a finite number: {value!r}")
            return value
    return None


def measured(row, text, figure, origin):
    found = MEASURED.fullmatch(text)
    if not found:
        raise RowsError(f"{origin}: the text of {row['name']} cannot be read: {text!r}")
    if found["limits"] != signoff_limits(row):
        raise RowsError(f"{origin}: {row['name']} was judged {found['limits']!r}, and the configuration says "
                        f"{signoff_limits(row)!r}; the report is older than the configuration")
    try:
        value = float(found["value"])
    except ValueError:
        raise RowsError(f"{origin}: the value of {row['name']} is not a number: {found['value']!r}") from None
    if figure is None:
        raise RowsError(f"{origin}: {row['name']} has no figure spec.{row['name']}")
    if not math.isclose(value, figure, rel_tol=1e-6, abs_tol=1e-12):
        raise RowsError(f"{origin}: {row['name']} reads {value} in its text and {figure} as its figure")
    where = found["where"]
    if found["count"]:
        where += f", worst of {found['count']} values from {found['least']} to {found['greatest']}"
    return where


def judge_row(row, settings, report, origin):
    name = row["name"]
    bench = row.get("figure", "").rpartition(".")[0]
    entry = {"name": name, "limit": limit_text(row), "run": bench, "stretch": bool(row.get("stretch")),
             "netlist": netlist_of(settings, bench), "worst": "", "where": "", "status": "", "reason": ""}
    figure = figure_of(report, name)

    if entry["stretch"]:
        notes = [STRETCH.fullmatch(note) for note in report["notes"]]
        notes = [note for note in notes if note and note["name"] == name]
        if len(notes) != 1:
            raise RowsError(f"{origin}: the stretch row {name} is not in the report")
        status, text, pending = notes[0]["status"], notes[0]["text"], None
        if status not in ("met", "missed"):
            raise RowsError(f"{origin}: the stretch row {name} has no figure ({status}: {text})")
    else:
        items = [item for item in report["items"] if item["name"] == name]
        if len(items) != 1:
            raise RowsError(f"{origin}: the row {name} is not in the report")
        item = items[0]
        pending = item.get("pending")
        if item["status"] == "pass":
            status = "met"
        elif figure is not None:
            status = "missed"
        elif pending:
            entry.update(status="open", reason=pending)
            return entry
        else:
            raise RowsError(f"{origin}: the row {name} has no figure and is not pending: {item['text']}")
        text = item["text"]

    entry["where"] = measured(row, text, figure, origin)
    entry["worst"] = f"{figure:.5g}" + (f" {row['unit']}" if row.get("unit") else "")
    entry["status"] = status
    if pending:
        entry["reason"] = pending
    return entry


def collect(pairs, root=ROOT):
    """Every [[spec]] row of each configuration, in its order, judged from its report."""
    table, verdicts = [], []
    for config, path in pairs:
        settings = load_config(config, root)
        report = load_report(root / path)
        origin = str(path)
        for row in settings.get("spec", []):
            entry = judge_row(row, settings, report, origin)
            entry["config"] = config
            table.append(entry)
        verdicts.append(f"{path} (signoff {report['version']}, verdict {report['verdict']})")
    return table, verdicts


# MARKDOWN

def status_text(entry):
    words = entry["status"] + " (stretch)" * entry["stretch"]
    return words + f": {entry['reason']}" * bool(entry["reason"])


def markdown(table, verdicts, main_config):
    lines = [f"Generated by doc/plots/rows.py from {', '.join(verdicts)}.", "",
             "| Row | Limit | Worst | Where | Run | Netlist | Status |", "|---|---|---|---|---|---|---|"]
    for entry in table:
        name = f"`{entry['name']}`" + f" (`{entry['config']}`)" * (entry["config"] != main_config)
        cells = [name, entry["limit"], entry["worst"] or "none", entry["where"] or "none",
                 f"`{entry['run']}`" if entry["run"] else "none", entry["netlist"], status_text(entry)]
        lines.append("| " + " | ".join(cell.replace("|", r"\|") for cell in cells) + " |")

    unmet = [entry for entry in table if entry["status"] != "met"]
    lines.append("")
    if unmet:
        lines.append("Not met:")
        lines.append("")
        for entry in unmet:
            if entry["status"] == "open":
                lines.append(f"- `{entry['name']}` is open: {entry['reason']}.")
            else:
                lines.append(f"- `{entry['name']}`{' (stretch)' * entry['stretch']} is {entry['status']}: "
                             f"{entry['worst']} against {entry['limit']} at {entry['where']}"
                             + f" (open: {entry['reason']})" * bool(entry["reason"]) + ".")
    else:
        lines.append("Every row is met.")
    return "\n".join(lines)


def write_between_markers(path, text):
    document = Path(path).read_text()
    if document.count(START) != 1 or document.count(END) != 1 or document.index(START) > document.index(END):
        raise RowsError(f"{path} needs exactly one {START} followed by one {END}")
    head, rest = document.split(START)
    _, tail = rest.split(END)
    Path(path).write_text(f"{head}{START}\n{text}\n{END}{tail}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="specification rows of the datasheet from signoff reports")
    parser.add_argument("--datasheet", type=Path, default=ROOT / "doc" / "datasheet.md")
    parser.add_argument("--report", nargs=2, action="append", metavar=("CONFIG", "REPORT"),
                        help="a configuration and its report.json; default: tickselect and core")
    parser.add_argument("--root", type=Path, default=ROOT)
    parser.add_argument("--print", action="store_true", help="print the table and leave the datasheet")
    args = parser.parse_args(argv)
    pairs = args.report or REPORTS

    try:
        table, verdicts = collect(pairs, args.root)
        text = markdown(table, verdicts, pairs[0][0])
        if args.print:
            print(text)
        else:
            write_between_markers(args.datasheet, text)
    except RowsError as error:
        print(f"rows.py: {error}", file=sys.stderr)
        return 1
    for entry in table:
        if entry["status"] != "met":
            print(f"{entry['name']}: {status_text(entry)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
