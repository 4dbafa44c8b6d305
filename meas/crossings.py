"""Tables of a signoff run's spec/values.csv against the rows of its configuration.

python3 -m meas.crossings CONFIG VALUES_CSV --out doc/crossings.md [--by corner|row]
    [--report REPORT_JSON] [--commit COMMIT] [--run "signoff run ..."] [--rows ROW,ROW]

--by corner (crossings) puts a corner on each line, --by row (the README's results) a row on
each line. --rows keeps only the named rows of the configuration (a run of some of its benches);
the page says which. A missing or garbled values.csv, a line that does not fit the configuration,
or a --rows name that is no row of it, stops the script with no table written.
"""

import argparse
import csv
import itertools
import json
import math
import re
import shlex
import sys
import tomllib

HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = {"schematic", "configured", "layout"}
WHERE = re.compile(r"^(?P<corner>[A-Za-z0-9_]+)(?P<at>(?: [A-Za-z_]\w*=[^\s=]+)*)"
                   r"(?: sample (?P<sample>[1-9]\d*))?$")


def load_config(path):
    """Corners in order and the [[spec]] rows of a configuration and what it includes."""
    corners, rows = [], []
    pending = [path]
    while pending:
        name = pending.pop(0)
        with open(name, "rb") as source:
            config = tomllib.load(source)
        include = config.get("include", [])
        pending += [include] if isinstance(include, str) else list(include)
        corners += config.get("corner", [])
        rows += config.get("spec", [])
    if not corners or not rows:
        raise ValueError(f"{path}: no corners or no [[spec]] rows")
    return corners, rows


def parse_where(text, corners):
    """(corner, at, sample) of a values.csv 'where' field: 'ss_cold vdd=1.08', 'tt sample 3'."""
    match = WHERE.match(text)
    if not match or match["corner"] not in corners:
        raise ValueError(f"unparsed where {text!r}")
    at = tuple(match["at"].split())
    sample = int(match["sample"]) if match["sample"] else None
    return match["corner"], at, sample


def read_values(path, corners, rows):
    """{row: [(corner, at, sample, value)]} and the set of netlists, from values.csv."""
    units = {row["name"]: row.get("unit", "") for row in rows}
    values = {}
    netlists = set()
    seen = set()
    with open(path, newline="") as source:
        reader = csv.reader(source, strict=True)
        if next(reader, None) != HEADER:
            raise ValueError(f"{path}: the header is not {','.join(HEADER)}")
        for number, line in enumerate(reader, start=2):
            if len(line) != len(HEADER):
                raise ValueError(f"{path}:{number}: {len(line)} fields")
            name, where, text, unit, netlist = line
            if name not in units:
                raise ValueError(f"{path}:{number}: row {name!r} is not in the configuration")
            value = float(text)
            if not math.isfinite(value) or unit != units[name] or netlist not in NETLISTS:
                raise ValueError(f"{path}:{number}: unparsed line {line}")
            if (name, where) in seen:
                raise ValueError(f"{path}:{number}: {name} at {where} twice")
            seen.add((name, where))
            corner, at, sample = parse_where(where, corners)
            values.setdefault(name, []).append((corner, at, sample, value))
            netlists.add(netlist)
    if not values:
        raise ValueError(f"{path}: no figures")
    return values, netlists


def margin(value, low=None, high=None):
    """Distance inside the nearer bound, negative outside it."""
    distances = []
    if low is not None:
        distances.append(value - low)
    if high is not None:
        distances.append(high - value)
    if not distances:
        raise ValueError("a row with no bound")
    return min(distances)


def worst(entries, low=None, high=None):
    """The entry whose value lies nearest or furthest beyond a bound (the first of equals)."""
    if not entries:
        raise ValueError("no figure to pick from")
    return min(entries, key=lambda entry: margin(entry[-1], low, high))


def points(row):
    """The row's at points in the order they are written: a list of {name: value}."""
    settings = [(name, value if isinstance(value, list) else [value])
                for name, value in row.get("at", {}).items()]
    return [dict(zip([name for name, _ in settings], combination))
            for combination in itertools.product(*[values for _, values in settings])]


def same_point(at, point):
    """Whether the 'name=value' words of a where field name this at point."""
    words = dict(word.split("=", 1) for word in at)
    if words.keys() != point.keys():
        return False
    for name, value in point.items():
        try:
            if float(words[name]) != float(value):
                return False
        except ValueError:
            if words[name] != str(value):
                return False
    return True


def expected(row, corners):
    """{corner: at points} that a row needs, or None for a row of samples."""
    if row.get("samples"):
        return None
    return {corner: points(row) for corner in row.get("corners", corners)}


def check_points(rows, corners, values):
    """Every figure of a row without samples lies at one of its corners and at points."""
    for row in rows:
        plan = expected(row, corners)
        for corner, at, sample, _value in values.get(row["name"], []):
            if plan is None:
                if (sample is None or sample > row["samples"] or at
                        or corner not in row.get("corners", [corner])):
                    raise ValueError(f"{row['name']}: a figure at {corner} that is no sample "
                                     f"of {row['samples']}")
            elif sample is not None or corner not in plan or not any(
                    same_point(at, point) for point in plan[corner]):
                raise ValueError(f"{row['name']}: a figure at {corner} {' '.join(at)} that the "
                                 "configuration does not ask for")


def number(value):
    return f"{value:.4g}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {number(row['min'])}")
    if "max" in row:
        parts.append(f"<= {number(row['max'])}")
    return ", ".join(parts)


def cell(row, entries, plan):
    """Figures of one row at one corner, in the order of its at points; those outside a bound
    and those missing say so."""
    low, high = row.get("min"), row.get("max")
    if plan is None:
        samples = [entry[-1] for entry in entries]
        if not samples:
            return ""
        text = f"{number(min(samples))} to {number(max(samples))} ({len(samples)} samples)"
        outside = sum(margin(value, low, high) < 0 for value in samples)
        return f"**{text}, {outside} missed**" if outside else text
    texts = []
    for point in plan:
        found = [entry[-1] for entry in entries if same_point(entry[1], point)]
        if not found:
            texts.append("**no figure**")
        elif margin(found[0], low, high) < 0:
            texts.append(f"**{number(found[0])} missed**")
        else:
            texts.append(number(found[0]))
    return " / ".join(texts)


def summary(row, entries, plan):
    """Limit, worst figure, where, margin and status of a row."""
    low, high = row.get("min"), row.get("max")
    if plan is None:
        # samples at each corner the row lists (signoff draws them at one corner otherwise)
        total = row["samples"] * len(row.get("corners", [None]))
    else:
        total = sum(len(at_points) for at_points in plan.values())
    missing = total - len(entries)
    if entries:
        corner, at, sample, value = worst(entries, low, high)
        where = " ".join([corner, *at] + ([f"sample {sample}"] if sample else []))
        gap = margin(value, low, high)
        outside = sum(margin(entry[-1], low, high) < 0 for entry in entries)
        figures = [number(value), where, number(gap)]
    else:
        outside = 0
        figures = ["no figure", "", ""]
    faults = ([f"missed at {outside}"] if outside else []) + (
        [f"no figure at {missing}"] if missing > 0 else [])
    status = f"**{', '.join(faults)} of {total}**" if faults else "met"
    if row.get("stretch"):
        status = f"stretch, gates nothing: {status}"
    return [limit_text(row), *figures, status]


def heading(row):
    """Row name, unit and at points: 'bias_start (us; ramp_us 1 / 100)'."""
    words = [row["unit"]] if row.get("unit") else []
    at_points = points(row)
    if len(at_points) > 1 and len(at_points[0]) == 1:
        name = next(iter(at_points[0]))
        words.append(f"{name} " + " / ".join(str(point[name]) for point in at_points))
    elif len(at_points) > 1:
        words.append(" / ".join(" ".join(f"{name} {value}" for name, value in point.items())
                                for point in at_points))
    return f"{row['name']} ({'; '.join(words)})" if words else row["name"]


def table(lines):
    out = ["| " + " | ".join(lines[0]) + " |", "|" + "---|" * len(lines[0])]
    out += ["| " + " | ".join(line) + " |" for line in lines[1:]]
    return "\n".join(out)


def by_corner(corners, rows, values):
    """A line per corner, a column per row; then a line per row with its limit and margin."""
    plans = [expected(row, corners) for row in rows]
    lines = [["corner"] + [heading(row) for row in rows]]
    for corner in corners:
        line = [corner]
        for row, plan in zip(rows, plans):
            entries = [entry for entry in values.get(row["name"], []) if entry[0] == corner]
            if plan is None:
                line.append(cell(row, entries, None))
            else:
                line.append(cell(row, entries, plan[corner]) if corner in plan else "")
        lines.append(line)
    rows_table = [["row", "limit", "worst", "at", "margin", "status"]]
    for row, plan in zip(rows, plans):
        rows_table.append([heading(row)] + summary(row, values.get(row["name"], []), plan))
    return table(lines) + "\n\n" + table(rows_table)


def by_row(corners, rows, values):
    """A line per row, a column per corner, with its limit, margin and status."""
    lines = [["row", "limit"] + corners + ["margin", "status"]]
    for row in rows:
        plan = expected(row, corners)
        entries = values.get(row["name"], [])
        line = [heading(row), limit_text(row)]
        for corner in corners:
            here = [entry for entry in entries if entry[0] == corner]
            if plan is None:
                line.append(cell(row, here, None))
            else:
                line.append(cell(row, here, plan[corner]) if corner in plan else "")
        result = summary(row, entries, plan)
        lines.append(line + [result[3], result[4]])
    return table(lines)


def report_lines(path):
    """signoff's verdict and the text of each spec item that did not pass, from report.json."""
    with open(path) as source:
        report = json.load(source)
    lines = [f"signoff's verdict: {report['verdict']}."]
    failed = [item for item in report["checks"]["spec"]["items"] if item["status"] != "pass"]
    if failed:
        lines.append("")
        lines.append("Rows that signoff did not pass, in its own words:")
        lines.append("")
        lines += [f"- {item['name']}: {item['text']}" for item in failed]
    return lines


def corner_table(settings):
    """Process, supply, temperature and passives of each corner."""
    lines = [["corner", "process", "vdd (V)", "temp (C)", "resistors", "MIM"]]
    for corner in settings:
        lines.append([corner["name"], corner["process"], number(corner["vdd"]),
                      number(corner["temp"]), corner.get("res", "typical"),
                      corner.get("cap", "typical")])
    return table(lines)


def document(args, settings, rows, values, netlists):
    corners = [corner["name"] for corner in settings]
    command = "python3 -m meas.crossings " + shlex.join(args.argv)
    kinds = ", ".join(sorted(netlists))
    source = "schematic figures" if netlists == {"schematic"} else f"figures from {kinds} netlists"
    lines = [
        f"# {args.title}",
        "",
        f"This page was made by `{command}` from {args.values}, which"
        + (f" `{args.run}` wrote on commit {args.commit}." if args.run else " signoff wrote.")
        + f" Every figure in it is one of the {source} of that run, as values.csv names them."
        + " It is generated: edit the configuration or the script, not this page.",
        "",
        "A figure outside its row's limit is marked missed. A figure that values.csv does not"
        " hold is marked no figure: signoff leaves a row out of values.csv whole when any of its"
        " runs printed none, and the run logs are under the run's spec folder. The margin is the"
        " distance of the row's worst figure inside its limit, negative when outside. A cell"
        " with several figures lists the row's at points in the order its heading gives.",
        "",
    ]
    if args.rows:
        lines += [f"Only the rows {', '.join(args.rows)} were run; the configuration's other rows are"
                  " not on this page.", ""]
    if args.report:
        lines += report_lines(args.report) + [""]
    if args.by == "corner":
        body = by_corner(corners, rows, values) + "\n\n" + corner_table(settings)
    else:
        body = by_row(corners, rows, values)
    return "\n".join(lines) + "\n" + body + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="tables of a signoff run's values.csv")
    parser.add_argument("config")
    parser.add_argument("values")
    parser.add_argument("--out", required=True)
    parser.add_argument("--by", choices=("corner", "row"), default="corner")
    parser.add_argument("--report", help="the run's report.json, for its verdict")
    parser.add_argument("--commit", default="an unnamed commit")
    parser.add_argument("--run", help="the signoff command of the run")
    parser.add_argument("--title", default="Crossings")
    parser.add_argument("--rows", type=lambda text: text.split(","),
                        help="only these rows, comma-separated (a run of some of the benches)")
    args = parser.parse_args(argv)
    args.argv = sys.argv[1:] if argv is None else argv
    try:
        settings, rows = load_config(args.config)
        corners = [corner["name"] for corner in settings]
        values, netlists = read_values(args.values, corners, rows)
        if args.rows:
            unknown = sorted(set(args.rows) - {row["name"] for row in rows})
            if unknown:
                raise ValueError(f"--rows names no row of {args.config}: {', '.join(unknown)}")
            rows = [row for row in rows if row["name"] in args.rows]
            values = {name: found for name, found in values.items() if name in args.rows}
        check_points(rows, corners, values)
        text = document(args, settings, rows, values, netlists)
    except (OSError, ValueError, KeyError, TypeError, csv.Error, json.JSONDecodeError,
            tomllib.TOMLDecodeError) as error:
        print(f"crossings: {error}; no table written", file=sys.stderr)
        return 1
    with open(args.out, "w") as out:
        out.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
