# ============================================================================
# datasheet.py  results table of the datasheet from a sign-off run
# ============================================================================
"""Usage: python3 -m mfe.datasheet SPEC_FOLDER OUTPUT [--config CONFIG]

SPEC_FOLDER is the spec folder of a sign-off run (build/signoff/mixer/spec).
OUTPUT is written as a reStructuredText table of every row of CONFIG
(default signoff/mixer.toml) and of the files that it includes.
"""
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "mixer.toml"

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("schematic", "layout", "configured")
MODEL_BENCHES = ("noise", "model")
EXTRACTED_CORE = re.compile(r"(?m)^\* mfe_core, extracted by ")


class DatasheetError(ValueError):
    """An input of the table is missing or can't be read."""


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
def read_text(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file") from None
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None


def read_config(path, root=ROOT, parents=()):
    """[[spec]] rows of a configuration, those of its included files first as
    signoff orders them, and the files read."""
    path = Path(path)
    if path.resolve() in parents:
        raise DatasheetError(f"{path} includes itself")
    try:
        config = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None

    included = config.get("include", [])
    rows, files = [], [path]
    for other in [included] if isinstance(included, str) else included:
        more_rows, more_files = read_config(root / other, root, (*parents, path.resolve()))
        rows += more_rows
        files += more_files
    for row in config.get("spec", []):
        if "name" not in row:
            raise DatasheetError(f"{path}: a [[spec]] row has no name")
        rows.append(row)
    return rows, files


def split_cells(line):
    inner = line.strip()
    if not (inner.startswith("|") and inner.endswith("|")):
        return None
    return [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", inner[1:-1])]


def read_table(path):
    """Rows of signoff's table.md, each a dict keyed by its header."""
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    if len(lines) < 2 or split_cells(lines[0]) != TABLE_HEADER:
        raise DatasheetError(f"{path}: no header {' | '.join(TABLE_HEADER)}")
    if not re.fullmatch(r"(\|---)+\|", lines[1].strip()):
        raise DatasheetError(f"{path}:2: no rule under the header")

    rows = []
    for number, line in enumerate(lines[2:], start=3):
        cells = split_cells(line)
        if cells is None or len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}:{number}: not a row of {len(TABLE_HEADER)} cells: {line!r}")
        row = dict(zip(TABLE_HEADER, cells))
        if row["Worst"]:
            number_of(row["Worst"], f"{path}:{number}: worst value")
        rows.append(row)
    return rows


def read_values(path):
    """{(row, where): [(value, netlist), ...]} from signoff's values.csv."""
    text = read_text(path)
    reader = csv.reader(text.splitlines())
    if next(reader, None) != VALUES_HEADER:
        raise DatasheetError(f"{path}: no header {','.join(VALUES_HEADER)}")

    values = {}
    for number, fields in enumerate(reader, start=2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields, {len(VALUES_HEADER)} expected")
        name, where, value, _, netlist = fields
        if netlist not in NETLISTS:
            raise DatasheetError(f"{path}:{number}: netlist {netlist!r} is none of {', '.join(NETLISTS)}")
        values.setdefault((name, where), []).append((number_of(value, f"{path}:{number}: value"), netlist))
    return values


def number_of(text, what):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{what} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{what} {text!r} is not finite")
    return value


# ----------------------------------------------------------------------------
# Rows of the datasheet
# ----------------------------------------------------------------------------
def run_folder(where):
    """Folder of one run under its bench, named as signoff names it."""
    return re.sub(r"[^\w.+-]", "_", where)


def core_netlist(run):
    """'extracted core' where the run simulated the extracted mfe_core, else 'schematic'."""
    path = Path(run) / "cells.spice"
    return "extracted core" if EXTRACTED_CORE.search(read_text(path)) else "schematic"


def netlist_source(spec_folder, bench, where, netlist):
    """'extracted core' or 'schematic', from the cells that the run simulated.

    signoff writes netlist = schematic for a row whenever any cell of its
    bench ran from its schematic, so a bench that holds the extracted core
    next to the schematic bias and divider says schematic too. The run's
    cells.spice tells the two apart.
    """
    run = Path(spec_folder) / bench / run_folder(where)
    source = core_netlist(run)
    if source == "schematic" and netlist != "schematic":
        raise DatasheetError(f"{run}: values.csv says {netlist}, and the run holds no extracted mfe_core")
    return source


def limit_text(row):
    unit = row.get("unit", "")
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif high is not None:
        text = f"at most {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    else:
        text = "no limit"
    return with_unit(text, unit)


def with_unit(text, unit):
    return f"{text}{unit}" if unit == "%" else f"{text} {unit}".strip()


def corner_text(where):
    return ", ".join(re.findall(r"sample \d+|\S+", where))


def status_text(status):
    return status.replace(" on the schematic", "")


def match_table(rows, table, path):
    """The table.md row of each configuration row, or None; matched in order, by about text."""
    matched = [None] * len(rows)
    start = 0
    for number, entry in enumerate(table, start=3):
        for index in range(start, len(rows)):
            if entry["Row"] == (rows[index].get("about") or rows[index]["name"]):
                matched[index] = entry
                start = index + 1
                break
        else:
            raise DatasheetError(f"{path}:{number}: {entry['Row']!r} is no row of the configuration, in its order")
    return matched


def datasheet_rows(spec_folder, config=CONFIG, root=ROOT):
    """(name, about, limit, worst, corner, source, status) for every row of the configuration."""
    spec_folder = Path(spec_folder)
    rows = read_config(config, root)[0]
    table_path = spec_folder / "table.md"
    values_path = spec_folder / "values.csv"
    table = read_table(table_path)
    values = read_values(values_path)

    found = []
    for row, entry in zip(rows, match_table(rows, table, table_path)):
        name = row["name"]
        bench = str(row.get("figure", "")).rpartition(".")[0]
        unit = row.get("unit", "")
        worst = corner = ""
        if bench in MODEL_BENCHES:
            source = "model"
        elif name.startswith("ctrl_"):
            source = "logic"
        else:
            source = ""

        if entry is None:
            status = "not run"
        else:
            status = status_text(entry["Status"])
        if entry is not None and entry["Worst"]:
            where = entry["Where"]
            printed = values.get((name, where))
            if not printed:
                raise DatasheetError(f"{values_path}: no value of {name} at {where}, which table.md names as its worst")
            if not any(f"{value:.5g}" == entry["Worst"] for value, _ in printed):
                raise DatasheetError(
                    f"{table_path}: worst {name} {entry['Worst']} at {where} is not in values.csv, "
                    "so the two files come from different runs")
            worst = with_unit(f"{float(entry['Worst']):.4g}", unit)
            corner = corner_text(where)
            if not source:
                source = netlist_source(spec_folder, bench, where, printed[0][1])
        found.append((name, row.get("about", ""), limit_text(row), worst, corner, source, status))
    return found


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
def escaped(text):
    text = re.sub(r"([\\*`|])", r"\\\1", text)
    return re.sub(r"(\w)_(?=\W|$)", r"\1\\_", text)


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def render(rows, command, sources):
    lines = [
        f".. Generated by `{command}` from",
        f"   {', '.join(sources)}.",
        "   Do not edit by hand; run the command again after a sign-off run.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 16 34 12 12 14 12 10",
        "",
    ]
    header = ("Row", "Description", "Limit", "Worst value", "Corner", "Source", "Status")
    for cells in [header, *rows]:
        name, *others = cells
        first = name if cells is header else f"``{name}``"
        lines.append(f"   * - {first}")
        lines += [f"     - {escaped(cell)}".rstrip() for cell in others]
    return "\n".join(lines) + "\n"


def main(argv):
    arguments = argv[1:]
    config = CONFIG
    if "--config" in arguments:
        index = arguments.index("--config")
        if index + 1 >= len(arguments):
            print(__doc__, file=sys.stderr)
            return 2
        config = Path(arguments[index + 1])
        del arguments[index:index + 2]
    if len(arguments) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    spec_folder, output = map(Path, arguments)

    try:
        rows = datasheet_rows(spec_folder, config)
        sources = [shown(spec_folder / "table.md"), shown(spec_folder / "values.csv"),
                   *map(shown, read_config(config)[1])]
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    command = " ".join(["python3 -m mfe.datasheet", *argv[1:]])
    output.write_text(render(rows, command, sources))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
