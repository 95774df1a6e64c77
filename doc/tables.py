#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# tables.py    Writes doc/characteristics.rst from the sign-off runs
# ------------------------------------------------------------------------------

import argparse
import csv
import datetime
import io
import json
import math
import re
import sys
import tomllib
from pathlib import Path

RUNS        = Path("build/signoff")
CONFIGS     = Path("signoff")
OUT         = Path("doc/characteristics.rst")
VALUES_HEAD = ["row", "where", "value", "unit", "netlist"]
TABLE_HEAD  = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
NETLISTS    = ("schematic", "configured", "layout")
VERDICTS    = ("PASS", "OPEN", "PARTIAL", "FAIL", "ERROR")
CHECK_WORDS = {"pass": "passed", "fail": "failed", "error": "failed to run", "n/a": "not applicable"}
STATUS      = re.compile(r"^(not measured|measured|met|missed)( on the schematic)?( \(stretch\))?$")
SAMPLED     = re.compile(r"^(\w+), (.+) of (\d+) samples$")
UNMEASURED  = "not measured"


class DataError(Exception):
    pass


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

def parse_values(text, name):
    """values.csv as a list of (row, where, value, unit, netlist)."""
    lines = list(csv.reader(io.StringIO(text)))
    if not lines or lines[0] != VALUES_HEAD:
        raise DataError(f"{name} does not start with the header {','.join(VALUES_HEAD)}")
    found = []
    for number, fields in enumerate(lines[1:], 2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEAD):
            raise DataError(f"{name}, line {number}: {len(fields)} fields where {len(VALUES_HEAD)} were expected")
        row, where, value, unit, netlist = fields
        try:
            number_value = float(value)
        except ValueError:
            raise DataError(f"{name}, line {number}: value {value!r} is not a number") from None
        if not math.isfinite(number_value) or not row or not where or netlist not in NETLISTS:
            raise DataError(f"{name}, line {number}: cannot read {','.join(fields)!r}")
        found.append((row, where, number_value, unit, netlist))
    return found


def parse_table(text, name):
    """table.md as a list of dictionaries keyed by its header."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if len(lines) < 2 or _cells(lines[0]) != TABLE_HEAD or set(lines[1]) != set("|-"):
        raise DataError(f"{name} does not start with the header | {' | '.join(TABLE_HEAD)} |")
    found = []
    for number, line in enumerate(lines[2:], 3):
        cells = _cells(line)
        if cells is None or len(cells) != len(TABLE_HEAD):
            raise DataError(f"{name}, line {number}: not a row of {len(TABLE_HEAD)} cells")
        found.append(dict(zip(TABLE_HEAD, cells)))
    return found


def _cells(line):
    if not (line.startswith("|") and line.endswith("|")):
        return None
    return [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line[1:-1])]


def load_config(path):
    """Rows and corners of a configuration, the included files' first."""
    try:
        config = tomllib.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise DataError(f"cannot read {path}: {error}") from None
    rows, corners = [], []
    included = config.get("include", [])
    for other in [included] if isinstance(included, str) else included:
        part = load_config(other)
        rows += part["rows"]
        corners += part["corners"]
    rows += config.get("spec", [])
    corners += [entry["name"] for entry in config.get("corner", []) if entry["name"] not in corners]
    for row in rows:
        if "name" not in row or ("min" not in row and "max" not in row and not row.get("stretch")):
            raise DataError(f"{path}: a [[spec]] row without a name or a limit")
    return {"rows": rows, "corners": corners}


# ------------------------------------------------------------------------------
# Formatting
# ------------------------------------------------------------------------------

def format_number(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    if abs(value) >= 100:
        return f"{value:.1f}"
    return f"{value:#.3g}"


def limit_text(minimum, maximum):
    if minimum is not None and maximum is not None:
        return f"exactly {minimum:g}" if minimum == maximum else f"{minimum:g} to {maximum:g}"
    if maximum is not None:
        return f"at most {maximum:g}"
    if minimum is not None:
        return f"at least {minimum:g}"
    return "none"


def margin(value, minimum, maximum):
    bars = [value - minimum] if minimum is not None else []
    bars += [maximum - value] if maximum is not None else []
    return min(bars, default=0)


def worst(pairs, minimum, maximum):
    """The (value, where) pair nearest its limit or furthest past it, the first of equals."""
    if not pairs:
        raise DataError("no value to judge")
    return min(pairs, key=lambda pair: margin(pair[0], minimum, maximum))


def plain_status(text, stretch):
    match = STATUS.match(text)
    if not match:
        raise DataError(f"unknown status {text!r}")
    if bool(match.group(3)) != bool(stretch):
        raise DataError(f"status {text!r} disagrees with the row's stretch setting")
    word = match.group(1)
    if stretch:
        return f"stretch, {word}" if word == UNMEASURED else f"stretch {word}"
    return word


def source_of(row):
    figure = row.get("figure", "")
    if figure.startswith("model.gain") or figure == "model.sim_spread":
        return "model"
    if row["name"] == "model_agreement":
        return "model against transistors"
    if row["name"] in ("enc", "jitter"):
        return ".noise estimate"
    return "transistors"


def split_where(where, corners):
    """(corner, statistic) of a values.csv place, the statistic empty for a plain run."""
    if where in corners:
        return where, ""
    match = SAMPLED.match(where)
    if match and match.group(1) in corners:
        return match.group(1), f"{match.group(2)} of {match.group(3)}"
    raise DataError(f"unknown place {where!r}")


def rst_text(text):
    text = re.sub(r"([\\*`|])", r"\\\1", text)
    text = re.sub(r"(\w)_(?=\W|$)", r"\1\\_", text)
    # A cell of punctuation alone (a unit of %) would read as a transition
    return "\\" + text if re.fullmatch(r"[^\w\s\\]+", text) else text


def list_table(title, header, lines):
    out = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for line in [header, *lines]:
        if len(line) != len(header):
            raise DataError(f"table {title!r}: a line of {len(line)} cells under {len(header)} headings")
        out.append(f"   * - {rst_text(line[0])}")
        out += [f"     - {rst_text(cell)}" if cell else "     -" for cell in line[1:]]
    return "\n".join(out) + "\n"


# ------------------------------------------------------------------------------
# Rows against a run
# ------------------------------------------------------------------------------

def match_rows(rows, values, table, corners, name):
    """Each row with its values and table line, checked against each other."""
    known = {row["name"]: row for row in rows}
    for row_name, where, _, unit, _ in values:
        if row_name not in known:
            raise DataError(f"{name}: values.csv has a row {row_name!r} that the configuration lacks")
        if unit != known[row_name].get("unit", ""):
            raise DataError(f"{name}: row {row_name} is in {unit!r}, not {known[row_name].get('unit', '')!r}")
        split_where(where, corners)
    if len(table) != len(rows):
        raise DataError(f"{name}: table.md has {len(table)} rows and the configuration {len(rows)}")
    matched = []
    for row, line in zip(rows, table):
        if line["Row"] != row.get("about", row["name"]):
            raise DataError(f"{name}: table.md has {line['Row']!r} where row {row['name']} was expected")
        pairs = [(value, where) for row_name, where, value, _, _ in values if row_name == row["name"]]
        status = plain_status(line["Status"], row.get("stretch", False))
        if (status.endswith(UNMEASURED)) != (not pairs):
            raise DataError(f"{name}: row {row['name']} is {line['Status']!r} with {len(pairs)} values")
        if pairs:
            value, where = worst(pairs, row.get("min"), row.get("max"))
            if (f"{value:.5g}", where) != (line["Worst"], line["Where"]):
                raise DataError(f"{name}: row {row['name']} is worst at {value:.5g} at {where}, "
                                f"and table.md says {line['Worst']} at {line['Where']}")
            within = margin(value, row.get("min"), row.get("max")) >= 0
            judged = status.endswith(("met", "missed"))
            if judged != ("min" in row or "max" in row) or judged and status.endswith("met") != within:
                raise DataError(f"{name}: row {row['name']} is {line['Status']!r} at {value:.5g}")
        matched.append((row, pairs, status))
    return matched


def corner_cells(row, pairs, corners):
    """One cell for each corner, blank where the row does not run."""
    wanted = row.get("corners") or corners
    if row.get("samples"):
        wanted = wanted[:1]
    cells = []
    for corner in corners:
        found = [(value, where) for value, where in pairs if split_where(where, corners)[0] == corner]
        if not found:
            cells.append(UNMEASURED if corner in wanted else "")
            continue
        value, where = worst(found, row.get("min"), row.get("max"))
        statistic = split_where(where, corners)[1]
        cells.append(format_number(value) + (f" ({statistic})" if statistic else ""))
    return cells


def corner_lines(matched, corners, with_source):
    lines = []
    for row, pairs, status in matched:
        line = [row.get("about", row["name"]), limit_text(row.get("min"), row.get("max")), row.get("unit", "")]
        line += corner_cells(row, pairs, corners)
        line += [source_of(row)] if with_source else []
        lines.append(line + [status])
    return lines


def crossing_lines(matched):
    lines = []
    for row, pairs, status in matched:
        line = [row.get("about", row["name"]), limit_text(row.get("min"), row.get("max")), row.get("unit", "")]
        if pairs:
            numbers = [value for value, _ in pairs]
            line += [format_number(min(numbers)), format_number(max(numbers)),
                     worst(pairs, row.get("min"), row.get("max"))[1]]
        else:
            line += [UNMEASURED, UNMEASURED, ""]
        lines.append(line + [status])
    return lines


def check_lines(report, names):
    """DRC and LVS as (check, result, detail) lines from report.json."""
    lines = []
    for check in names:
        if check in report.get("not_run", []):
            lines.append([check.upper(), "not run", ""])
            continue
        if check not in report.get("checks", {}):
            raise DataError(f"report.json neither holds nor leaves out the check {check}")
        entry = report["checks"][check]
        if entry.get("status") not in CHECK_WORDS:
            raise DataError(f"report.json: check {check} has the unknown status {entry.get('status')!r}")
        detail = "; ".join(f"{item['name']}: {item['text']}" for item in entry.get("items", []))
        lines.append([check.upper(), CHECK_WORDS[entry["status"]], detail])
    return lines


def join_words(words):
    words = list(words)
    return ", ".join(words[:-1]) + " and " + words[-1] if len(words) > 1 else "".join(words)


def netlist_clause(heads):
    """How the benches simulated each block, from the run's netlists/ file names and first lines."""
    extracted, configured, schematic = [], [], []
    for file_name, head in sorted(heads.items()):
        if file_name.startswith("sky130_") or not file_name.endswith(".spice"):
            continue
        if file_name.endswith(".schematic.spice"):
            schematic.append(file_name.removesuffix(".schematic.spice"))
        elif "extracted" in head:
            extracted.append(file_name.removesuffix(".spice"))
        else:
            configured.append(file_name.removesuffix(".spice"))
    parts = [f"{join_words(extracted)} as extracted from its layout" * bool(extracted),
             f"{join_words(configured)} from the configured netlist" * bool(configured),
             f"{join_words(schematic)} from their schematics" * bool(schematic)]
    parts = [part for part in parts if part]
    if not parts:
        raise DataError("the run holds no netlists")
    return "every transistor row simulates " + parts[0] + f", with {join_words(parts[1:])}" * (len(parts) > 1)


def verdict_line(report):
    if report.get("verdict") not in VERDICTS:
        raise DataError(f"report.json has the unknown verdict {report.get('verdict')!r}")
    return f"SIGNOFF {report['verdict']}"


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise DataError(f"cannot read {path}: {error.strerror}") from None


def load_run(runs, name, spec_required):
    folder = runs / name
    report_path = folder / "report.json"
    try:
        report = json.loads(read_text(report_path))
    except ValueError as error:
        raise DataError(f"cannot read {report_path}: {error}") from None
    if report.get("name") != name:
        raise DataError(f"{report_path} belongs to {report.get('name')!r}")
    stamp = datetime.datetime.fromtimestamp(report_path.stat().st_mtime, datetime.timezone.utc)
    run = {"name": name, "report": report, "stamp": stamp, "values": [], "table": None, "netlists": {}}

    # A run may leave out its spec check, and then has no tables to read
    if not spec_required and "spec" in report.get("not_run", []):
        return run
    values_path, table_path = folder / "spec" / "values.csv", folder / "spec" / "table.md"
    run["values"] = parse_values(read_text(values_path), str(values_path))
    run["table"] = parse_table(read_text(table_path), str(table_path))
    for path in sorted((folder / "netlists").glob("*.spice")):
        run["netlists"][path.name] = read_text(path).partition("\n")[0]
    return run


def run_sentence(runs):
    parts = [f"{run['name']} (report of {run['stamp']:%Y-%m-%d %H:%M} UTC, {verdict_line(run['report'])})"
             for run in runs]
    return f"The tables come from the sign-off runs of {join_words(parts)}."


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def straw_fe_part(run, config):
    corners = config["corners"]
    matched = match_rows(config["rows"], run["values"], run["table"], corners, "straw_fe")
    header = ["Parameter", "Limit", "Unit", *corners, "Source", "Status"]
    return ("The channel's characteristics at the corners of signoff/straw_fe.toml are listed below, where "
            f"{netlist_clause(run['netlists'])}.\n\n"
            + list_table("Characteristics of the channel", header, corner_lines(matched, corners, True)))


def crossings_part(run, config):
    matched = match_rows(config["rows"], run["values"], run["table"], config["corners"], "crossings")
    header = ["Parameter", "Limit", "Unit", "Least", "Greatest", "Worst crossing", "Status"]
    return (f"The rows of signoff/crossings.toml at its {len(config['corners'])} corners, which cross process, "
            f"supply, temperature and passives, are listed below, where {netlist_clause(run['netlists'])}.\n\n"
            + list_table("Characteristics at the crossings", header, crossing_lines(matched)))


def tia1_part(run, config):
    corners = config["corners"]
    if run["table"] is None:
        lines = [[row.get("about", row["name"]), limit_text(row.get("min"), row.get("max")), row.get("unit", ""),
                  *[UNMEASURED] * len(corners), "not run"] for row in config["rows"]]
    else:
        lines = corner_lines(match_rows(config["rows"], run["values"], run["table"], corners, "tia1"), corners, False)
    header = ["Parameter", "Limit", "Unit", *corners, "Status"]
    checks = check_lines(run["report"], ("drc", "lvs"))
    rows = "row is" if len(lines) == 1 else "rows are"
    return (f"The drawn tia1 core has a bench of its own in signoff/tia1.toml, whose {rows} listed below.\n\n"
            + list_table("Characteristics of the drawn tia1", header, lines)
            + "\nThe layout checks of the same run are listed below.\n\n"
            + list_table("Layout checks of tia1", ["Check", "Result", "Detail"], checks))


def document(runs_folder, configs_folder):
    runs, parts = [], []
    for name, spec_required, part in (("straw_fe", True, straw_fe_part), ("crossings", True, crossings_part),
                                      ("tia1", False, tia1_part)):
        run = load_run(runs_folder, name, spec_required)
        runs.append(run)
        parts.append(part(run, load_config(configs_folder / f"{name}.toml")))
    folders = join_words(str(runs_folder / run["name"]) for run in runs)
    head = (f".. Generated by doc/tables.py from {folders}. Do not edit by hand, run python3 doc/tables.py again.\n\n"
            + run_sentence(runs) + "\n\n")
    return head + "\n".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes the datasheet's characteristics tables from the sign-off runs.")
    parser.add_argument("--runs", type=Path, default=RUNS, help=f"folder of the runs (default {RUNS})")
    parser.add_argument("--out", type=Path, default=OUT, help=f"file to write (default {OUT})")
    args = parser.parse_args(argv)
    try:
        text = document(args.runs, CONFIGS)
    except DataError as error:
        print(f"tables.py: {args.out} left as it is: {error}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    print(f"tables.py: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
