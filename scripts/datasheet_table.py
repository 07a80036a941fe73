"""datasheet_table.py -- the datasheet's tables of figures from a signoff run.

Reads what `signoff run` left for each configuration (build/signoff/NAME/
report.json and spec/values.csv) and the rows of signoff/NAME.toml with its
includes, and writes two tables between the marker lines of
doc/datasheet.md: the specification's rows, then the project's own rows of
the design review and of the drawn core. For each row it gives the least,
the typical (tt, nominal devices) and the greatest value over the corners
and mismatch samples that were run. A missing or unreadable file, a row
with no figure that is not on signoff/pending, or a unit that differs from
the row's ends with an error and exit code 1, and the datasheet is left as
it was.

    python3 scripts/datasheet_table.py --run "the whole CI run of commit 1234567"
"""

import argparse
import csv
import json
import math
import os
import statistics
import sys
import tomllib

BEGIN = "<!-- begin: tables written by scripts/datasheet_table.py -->"
END = "<!-- end: tables written by scripts/datasheet_table.py -->"

# configurations, in the order of the tables
CONFIGS = (
    ("khucoilbias", "spec"),
    ("khc_review", "review"),
    ("khc_core", "review"),
)

# command benches that simulate no netlist of their own configuration
BENCH_NETLIST = {
    "model": "model",
    "logic": "RTL in Icarus",
    "flow": "routed logic",
}

CORNER_ORDER = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")


class TableError(Exception):
    """An input that cannot give the tables."""


# ---------------------------------------------------------------- inputs

def read_toml(root, path):
    full = os.path.join(root, path)
    try:
        with open(full, "rb") as fh:
            data = tomllib.load(fh)
    except FileNotFoundError:
        raise TableError(f"missing configuration {path}")
    except tomllib.TOMLDecodeError as err:
        raise TableError(f"{path}: {err}")
    return data


def read_config(root, path, seen=None):
    """[[spec]] rows of a configuration and of every file it includes."""
    seen = set() if seen is None else seen
    if path in seen:
        return []
    seen.add(path)
    data = read_toml(root, path)
    rows = []
    inc = data.get("include", [])
    for sub in [inc] if isinstance(inc, str) else inc:
        rows += read_config(root, sub, seen)
    for spec in data.get("spec", []):
        if "name" not in spec or "figure" not in spec:
            raise TableError(f"{path}: a [[spec]] without name or figure")
        rows.append(spec)
    return rows


def netlist_text(root, path):
    """The netlists that a configuration's benches simulate, in words."""
    data = read_toml(root, path)
    drawn, plain = [], list(data.get("library", {}).get("cells", []))
    for cell in data.get("cell", []):
        if "layout" in cell:
            drawn.append(f"{cell['name']} extracted ({cell.get('parasitics', 'c')})")
        else:
            plain.append(cell["name"])
    if not drawn:
        return "schematic"
    return ", ".join(drawn) + (", other blocks schematic" if plain else "")


def read_pending(root):
    """Keys and reasons of signoff/pending."""
    path = os.path.join(root, "signoff", "pending")
    pending = {}
    if not os.path.isfile(path):
        return pending
    with open(path) as fh:
        for line in fh:
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            key, _, reason = line.partition(" ")
            pending[key] = reason.strip()
    return pending


def read_values(root, name):
    """{row: [(where, value, unit, netlist)]} from a run's spec/values.csv."""
    rel = os.path.join("build", "signoff", name, "spec", "values.csv")
    path = os.path.join(root, rel)
    if not os.path.isfile(path):
        raise TableError(f"missing {rel}")
    values = {}
    with open(path, newline="") as fh:
        reader = csv.reader(fh)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise TableError(f"{rel}: unexpected header {header}")
        for lineno, fields in enumerate(reader, 2):
            if not fields:
                continue
            if len(fields) != 5:
                raise TableError(f"{rel}:{lineno}: {len(fields)} fields, expected 5")
            row, where, text, unit, netlist = fields
            try:
                value = float(text)
            except ValueError:
                raise TableError(f"{rel}:{lineno}: not a number: {text!r}")
            if not math.isfinite(value):
                raise TableError(f"{rel}:{lineno}: value not finite: {text!r}")
            values.setdefault(row, []).append((where, value, unit, netlist))
    return values


def read_report(root, name):
    """Row statuses and figures of a run's report.json."""
    rel = os.path.join("build", "signoff", name, "report.json")
    path = os.path.join(root, rel)
    if not os.path.isfile(path):
        raise TableError(f"missing {rel}")
    try:
        with open(path) as fh:
            report = json.load(fh)
        items = report["checks"]["spec"]["items"]
        status = {item["name"]: item["status"] for item in items}
        figures = {k: v for k, v in report.get("figures", {}).items()}
        verdict = report["verdict"]
    except (json.JSONDecodeError, KeyError, TypeError) as err:
        raise TableError(f"{rel}: unreadable ({err!r})")
    return {"status": status, "figures": figures, "verdict": verdict}


# ---------------------------------------------------------------- figures

def corner_of(where):
    return where.split()[0]


def summarise(values):
    """(least, typical, greatest, typical_note, corners, runs) of a row's values.

    The typical value is the one at tt with nominal devices; where tt was
    run only with mismatch samples it is their median (noted), and without
    tt it is None.
    """
    if not values:
        raise TableError("no values to summarise")
    numbers = [v for _, v, _, _ in values]
    nominal = [v for w, v, _, _ in values if w == "tt"]
    sampled = [v for w, v, _, _ in values if corner_of(w) == "tt" and w != "tt"]
    if nominal:
        typical, note = nominal[0], ""
    elif sampled:
        typical, note = statistics.median(sampled), "median of tt samples"
    else:
        typical, note = None, ""
    corners = []
    for w, _, _, _ in values:
        c = corner_of(w)
        if c not in corners:
            corners.append(c)
    corners.sort(key=lambda c: (CORNER_ORDER.index(c) if c in CORNER_ORDER else len(CORNER_ORDER), c))
    return min(numbers), typical, max(numbers), note, corners, len(values)


def short_about(about):
    """The first clause of a row's `about`, for a table cell."""
    cut = len(about)
    for mark in ("; ", ". "):
        k = about.find(mark)
        if k > 0:
            cut = min(cut, k)
    return cell(about[:cut].rstrip("."))


def cell(text):
    """Text made safe for a Markdown table cell."""
    return text.replace("|", "\\|")


def number(value):
    if value is None:
        return "-"
    if value == round(value) and abs(value) >= 1000:
        return f"{value:.0f}"
    return f"{value:.4g}"


def limit_text(spec):
    lo, hi = spec.get("min"), spec.get("max")
    if lo is not None and hi is not None:
        text = f"{lo:g} to {hi:g}"
    elif lo is not None:
        text = f">= {lo:g}"
    elif hi is not None:
        text = f"<= {hi:g}"
    else:
        text = "reported"
    if spec.get("stretch") and (lo is not None or hi is not None):
        text += " (stretch)"
    return text


def status_text(raw, pending_reason, spec):
    if raw == "pass":
        return "met"
    if raw is None and (spec.get("stretch") or limit_text(spec) == "reported"):
        return "reported"
    if raw is None:
        return "not run"
    if pending_reason is not None:
        return f"{raw}, pending"
    return raw


def netlist_of(figure, config_netlist):
    bench = figure.split(".")[0]
    return BENCH_NETLIST.get(bench, config_netlist)


def table_rows(root, name, pending):
    """Markdown lines of one configuration's rows."""
    specs = read_config(root, os.path.join("signoff", f"{name}.toml"))
    config_netlist = netlist_text(root, os.path.join("signoff", f"{name}.toml"))
    values = read_values(root, name)
    report = read_report(root, name)
    lines = []
    for spec in specs:
        row = spec["name"]
        unit = spec.get("unit", "")
        key = f"{name}:spec:{row}"
        reason = pending.get(key)
        about = short_about(spec.get("about", row))
        bench = spec["figure"].split(".")[0]
        found = values.get(row, [])
        if not found:
            if reason is None:
                raise TableError(f"{name}: row {row} has no figure and no pending row {key}")
            lines.append(f"| {row} | {about} | - | - | - | {limit_text(spec)} | {unit} "
                         f"| - | not run: {cell(reason)} |")
            continue
        for _, _, got_unit, _ in found:
            if got_unit != unit:
                raise TableError(f"{name}: row {row} in {got_unit!r}, its [[spec]] in {unit!r}")
        least, typical, greatest, note, corners, runs = summarise(found)
        typ = number(typical) + (f" ({note})" if note else "")
        run = f"{bench}, {', '.join(corners)}, {runs} run{'s' if runs != 1 else ''}"
        status = status_text(report["status"].get(row), reason, spec)
        lines.append(f"| {row} | {about} | {number(least)} | {typ} | {number(greatest)} "
                     f"| {limit_text(spec)} | {unit} | {netlist_of(spec['figure'], config_netlist)} "
                     f"| {run}; {status} |")
    return lines, report


HEADER = ("| row | what | min | typ | max | limit | unit | netlist | run; status |\n"
          "|---|---|---|---|---|---|---|---|---|")


def build_tables(root, run):
    pending = read_pending(root)
    parts = {"spec": [], "review": []}
    verdicts = []
    area = None
    for name, part in CONFIGS:
        lines, report = table_rows(root, name, pending)
        parts[part] += lines
        verdicts.append(f"{name} {report['verdict']}")
        fig = report["figures"].get("khc_core.area_um2")
        if fig is not None:
            area = fig["value"] if isinstance(fig, dict) else fig
    out = [BEGIN, "",
           f"The two tables below are generated by scripts/datasheet_table.py from "
           f"{run} (`signoff run` on each configuration: {', '.join(verdicts)}), "
           f"from build/signoff/NAME/report.json and spec/values.csv. Min and max "
           f"are taken over every corner and mismatch sample that the row was run "
           f"at, and typ is tt with nominal devices. Edit the script, not the tables.",
           "", "### The specification's rows", "", HEADER] + parts["spec"]
    out += ["", "### The design review's rows and the drawn core's", "", HEADER] + parts["review"]
    if area is not None:
        out += ["", f"Drawn core area from its LVS check: {area / 1e6:.3f} mm2 (khc_core)."]
    out += ["", END]
    return "\n".join(out)


def write_between_markers(path, text):
    if not os.path.isfile(path):
        raise TableError(f"missing {path}")
    with open(path) as fh:
        doc = fh.read()
    if doc.count(BEGIN) != 1 or doc.count(END) != 1 or doc.index(BEGIN) > doc.index(END):
        raise TableError(f"{path}: the two marker lines are not there once each, in order")
    head = doc[:doc.index(BEGIN)]
    tail = doc[doc.index(END) + len(END):]
    with open(path, "w") as fh:
        fh.write(head + text + tail)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--run", required=True,
                        help='the run that made the figures, e.g. "the whole CI run of commit 1234567"')
    parser.add_argument("--root", default=os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                        help="project root (default: this script's)")
    parser.add_argument("--doc", default=os.path.join("doc", "datasheet.md"))
    args = parser.parse_args(argv[1:])
    try:
        print("reading build/signoff/{" + ",".join(n for n, _ in CONFIGS) + "}", flush=True)
        text = build_tables(args.root, args.run)
        write_between_markers(os.path.join(args.root, args.doc), text)
    except TableError as err:
        print(f"datasheet_table.py: {err}", file=sys.stderr)
        return 1
    print(f"wrote the tables of {args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
