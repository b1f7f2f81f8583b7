# ============================================================================
# results_table.py   table of results from a sign-off run
# ============================================================================
"""Prints a Markdown table of every row at every corner from spec/values.csv.

    python3 doc/results_table.py build/signoff/goslope/spec/values.csv \
        signoff/goslope.toml --run COMMIT --netlist "schematic, extracted core"

The README's and the datasheet's tables of results are pasted from its output.
With --range it prints the least, typical (tt) and greatest figure of each row
instead of one column a corner.
"""

import argparse
import csv
import os
import sys
import tomllib


def load_config(path, seen=None):
    """Corners and rows of a configuration and the files it includes."""
    seen = seen if seen is not None else set()
    if path in seen:
        return [], []
    seen.add(path)
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    corners, rows = [], []
    includes = config.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        more_corners, more_rows = load_config(name, seen)
        corners += more_corners
        rows += more_rows
    corners += [corner["name"] for corner in config.get("corner", [])]
    rows += config.get("spec", [])
    return corners, rows


def limit_text(row):
    return " ".join(limit_words(row).split())


def limit_words(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']} {unit}"
    if "max" in row:
        return f"{row['max']} {unit}" if row["max"] == 0 else f"{row['max']} {unit} or less"
    if "min" in row:
        return f"{row['min']} {unit} or more"
    return "printed only"


def emit(cells, rst):
    """One table line, as Markdown or as a row of an rst list-table."""
    if not rst:
        print("| " + " | ".join(cells) + " |")
        return
    if set("".join(cells)) <= set("-"):
        return
    print("   * - " + cells[0])
    for cell in cells[1:]:
        print("     - " + (cell or ".."))


def figure(value):
    number = float(value)
    return f"{number:.4g}" if abs(number) < 1e4 else f"{number:.0f}"


def corner_text(name, corner, found, numbers):
    """The figures of one row at one corner; mismatch samples as their range."""
    samples = [value for where, value, note in numbers[name] if where == corner and note.startswith("sample")]
    if len(samples) > 1:
        return f"{figure(min(samples))} to {figure(max(samples))} ({len(samples)} samples)"
    return ", ".join(found.get(corner, ["n/a"]))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("values")
    parser.add_argument("config")
    parser.add_argument("--run", required=True, help="commit of the run")
    parser.add_argument("--netlist", required=True,
                        help="what was simulated, for the last column")
    parser.add_argument("--range", action="store_true", help="min, typical and max columns")
    parser.add_argument("--rst", action="store_true", help="an rst list-table for the datasheet")
    parser.add_argument("--source", action="append", default=[], metavar="ROW=TEXT",
                        help="what was run for one row, in place of --netlist")
    args = parser.parse_args()
    sources = dict(item.split("=", 1) for item in args.source)

    for path in (args.values, args.config):
        if not os.path.isfile(path):
            sys.exit(f"results_table: {path} not found")

    corners, rows = load_config(args.config)
    with open(args.values, newline="") as handle:
        records = list(csv.DictReader(handle))
    if not records:
        sys.exit(f"results_table: {args.values} holds no figures")

    # each figure goes under the corner its place begins with
    cells, numbers = {}, {}
    for record in records:
        where = record["where"]
        corner = next((name for name in corners if where == name or
                       where.startswith(name + ",") or where.startswith(name + " ")), None)
        if corner is None:
            sys.exit(f"results_table: no corner for '{where}' of row {record['row']}")
        note = where[len(corner):].strip(" ,")
        text = figure(record["value"]) + (f" ({note})" if note else "")
        cells.setdefault(record["row"], {}).setdefault(corner, []).append(text)
        numbers.setdefault(record["row"], []).append((corner, float(record["value"]), note))

    if args.range:
        if args.rst:
            print(".. list-table::\n   :header-rows: 1\n")
        emit(["Row", "Limit", "Min", "Typ", "Max", "Run"], args.rst)
        emit(["---"] * 6, args.rst)
        for row in rows:
            name = row["name"]
            found = numbers.get(name)
            if not found:
                emit([name, limit_text(row), "", "", "", "not run"], args.rst)
                continue
            values = [value for _, value, _ in found]
            typical = [value for corner, value, note in found
                       if corner == "tt" and (note in ("", "temp=27", "temp=27.0") or note.startswith("sigma"))]
            typ = figure(typical[0]) if len(typical) == 1 else "see the corners"
            emit([name, limit_text(row), figure(min(values)), typ, figure(max(values)),
                  f"{args.run}, {sources.get(name, args.netlist)}"], args.rst)
        return

    if args.rst:
        print(".. list-table::\n   :header-rows: 1\n")
    emit(["Row", "Limit"] + corners + ["Run"], args.rst)
    emit(["---"] * (len(corners) + 3), args.rst)
    for row in rows:
        name = row["name"]
        found = cells.get(name)
        values = [corner_text(name, corner, found, numbers) if found else "not run"
                  for corner in corners]
        source = f"{args.run}, {sources.get(name, args.netlist)}" if found else "none"
        emit([name, limit_text(row)] + values + [source], args.rst)

    unknown = sorted(set(cells) - {row["name"] for row in rows})
    if unknown:
        sys.exit(f"results_table: figures of rows not in {args.config}: {', '.join(unknown)}")


if __name__ == "__main__":
    main()
