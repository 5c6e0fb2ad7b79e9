# ----------------------------------------------------------------------------
# datasheet.py   sign-off rows by corner for the datasheet
# ----------------------------------------------------------------------------
import csv
import json
import math
import os
import sys
import tomllib

CORNERS = ("tt", "ss", "ff")
BEGIN = "<!-- rows by corner: begin -->"
END = "<!-- rows by corner: end -->"
RESULTS_BEGIN = "<!-- results: begin -->"
RESULTS_END = "<!-- results: end -->"
SOURCES = {"schematic": "schematic", "configured": "RTL", "c": "extracted layout",
           "rc": "extracted layout"}


# Rows of the configuration and its included limits
def read_rows(config):
    rows = []
    seen = set()

    def visit(path):
        if path in seen:
            raise ValueError("%s is included twice" % path)
        seen.add(path)
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        include = data.get("include")
        for name in ([include] if isinstance(include, str) else include or []):
            visit(name)
        for spec in data.get("spec", []):
            if "name" not in spec or "figure" not in spec:
                raise ValueError("%s: a [[spec]] without name or figure" % path)
            rows.append(spec)

    visit(config)
    if not rows:
        raise ValueError("%s holds no [[spec]] row" % config)
    return rows


def read_values(path):
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise ValueError("%s: unexpected header %s" % (path, reader.fieldnames))
        for number, record in enumerate(reader, 2):
            if None in record.values() or None in record:
                raise ValueError("%s:%d: wrong number of fields" % (path, number))
            where = record["where"].split()
            if not where or where[0] not in CORNERS:
                raise ValueError("%s:%d: no corner in %r" % (path, number, record["where"]))
            try:
                value = float(record["value"])
            except ValueError:
                raise ValueError("%s:%d: value %r is not a number" % (path, number, record["value"]))
            if not math.isfinite(value):
                raise ValueError("%s:%d: value is not finite" % (path, number))
            values.setdefault(record["row"], []).append(
                (where[0], " ".join(where[1:]), value, record["unit"], record["netlist"]))
    return values


def read_status(path):
    with open(path) as handle:
        report = json.load(handle)
    try:
        items = report["checks"]["spec"]["items"]
    except (KeyError, TypeError):
        raise ValueError("%s has no spec items" % path)
    return {item["name"]: item for item in items}


# Table
def number(value):
    return "" if value is None else "%.4g" % value


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append("at least %g" % row["min"])
    if "max" in row:
        parts.append("at most %g" % row["max"])
    return ", ".join(parts) if parts else "reported"


def source_text(row, netlist):
    base = SOURCES.get(netlist, netlist)
    if row["figure"].startswith("flow."):
        return "flow report"
    if "model" in row.get("about", ""):
        return "model, block figures from the %s" % base
    return base


def condition(corner, places):
    temps = sorted({int(place.split("=")[1]) for place in places if place.startswith("temp=")})
    samples = [place for place in places if place.startswith("sample")]
    if len(temps) == 1:
        return "%s, %d C" % (corner, temps[0])
    if temps:
        return "%s, %d to %d C" % (corner, temps[0], temps[-1])
    if samples:
        return "%s, %d mismatch samples" % (corner, len(samples))
    return corner


def corner_line(row, corner, entries):
    places = [entry[1] for entry in entries]
    figures = [entry[2] for entry in entries]
    units = {entry[3] for entry in entries}
    netlists = {entry[4] for entry in entries}
    if len(units) != 1 or len(netlists) != 1:
        raise ValueError("%s at %s mixes units or netlists" % (row["name"], corner))
    if len(figures) == 1:
        low, typical, high = None, figures[0], None
    else:
        low, high = min(figures), max(figures)
        nominal = [entry[2] for entry in entries if entry[1] == "temp=27"]
        typical = nominal[0] if nominal else sum(figures) / len(figures)
    return "| %s | %s | %s | %s | %s | %s | %s | %s |" % (
        row["name"], condition(corner, places), number(low), number(typical), number(high),
        units.pop() or row.get("unit", ""), limit_text(row), source_text(row, netlists.pop()))


def table(rows, values, status):
    lines = ["| Parameter | Condition | Min | Typ | Max | Unit | Limit | Source |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        entries = values.get(row["name"], [])
        if not entries:
            item = status.get(row["name"])
            if item is None and not row.get("stretch"):
                raise ValueError("%s has neither a value nor a status" % row["name"])
            reason = "stretch row without a value" if item is None else item.get("pending") or item.get("text", "")
            lines.append("| %s | not measured: %s | | | | %s | %s | |"
                         % (row["name"], reason, row.get("unit", ""), limit_text(row)))
            continue
        for corner in CORNERS:
            at_corner = [entry for entry in entries if entry[0] == corner]
            if at_corner:
                lines.append(corner_line(row, corner, at_corner))
    return "\n".join(lines)


def write(path, text, begin=BEGIN, end=END):
    with open(path) as handle:
        content = handle.read()
    if content.count(begin) != 1 or content.count(end) != 1 or content.index(begin) > content.index(end):
        raise ValueError("%s needs one %s ... %s block" % (path, begin, end))
    head, rest = content.split(begin)
    _, tail = rest.split(end)
    with open(path, "w") as handle:
        handle.write(head + begin + "\n" + text + "\n" + end + tail)


# The run's own table of rows, as signoff wrote it
def results_table(path):
    with open(path) as handle:
        lines = [line.rstrip("\n") for line in handle if line.strip()]
    if len(lines) < 3 or not lines[0].startswith("| Row |") or not all(line.startswith("|") for line in lines):
        raise ValueError("%s is not a table of rows" % path)
    return "\n".join(lines)


def main(argv):
    if len(argv) not in (4, 5):
        print("usage: python3 -m gazquad.datasheet CONFIG RECORDS DATASHEET [README]", file=sys.stderr)
        return 2
    config, records, datasheet = argv[1:4]
    rows = read_rows(config)
    values = read_values(os.path.join(records, "spec", "values.csv"))
    status = read_status(os.path.join(records, "report.json"))
    unknown = sorted(set(values) - {row["name"] for row in rows})
    if unknown:
        raise ValueError("values for rows not in %s: %s" % (config, ", ".join(unknown)))
    write(datasheet, table(rows, values, status))
    if len(argv) == 5:
        write(argv[4], results_table(os.path.join(records, "spec", "table.md")), RESULTS_BEGIN, RESULTS_END)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
