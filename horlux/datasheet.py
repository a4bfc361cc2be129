import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")

# Every bench but these simulates the front end with the extracted core and the other blocks as
# schematics.
SOURCES = {"model": "model", "ctrl": "RTL", "ctrl_flow": "routed"}
DEFAULT_SOURCE = "extracted core"


class TableError(ValueError):
    pass


def read_rows(config):
    """Rows of a configuration and its included limits, in their order: (name, figure, min, max, stretch)."""
    config = Path(config)
    if not config.is_file():
        raise TableError(f"{config}: missing")
    document = tomllib.loads(config.read_text())
    specs = []
    if "include" in document:
        included = config.parent.parent / document["include"]
        if not included.is_file():
            raise TableError(f"{included}: missing")
        specs += tomllib.loads(included.read_text()).get("spec", [])
    specs += document.get("spec", [])
    if not specs:
        raise TableError(f"{config}: holds no rows")
    return [(spec["name"], spec["figure"], spec.get("min"), spec.get("max"), spec.get("stretch", False))
            for spec in specs]


def read_values(path):
    """Values of a run's values.csv as {row: {corner: [value, ...]}} with the unit of each row."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: missing")
    values, units = {}, {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise TableError(f"{path}: not a values table (columns {reader.fieldnames})")
        for number, line in enumerate(reader, 2):
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}: line {number} has no number ({line['value']!r})") from None
            if not math.isfinite(value):
                raise TableError(f"{path}: line {number} is {value}")
            where = (line["where"] or "").split()
            if not where:
                raise TableError(f"{path}: line {number} names no corner")
            values.setdefault(line["row"], {}).setdefault(where[0], []).append(value)
            units[line["row"]] = line["unit"]
    return values, units


def margin(value, low, high):
    """Distance to the nearer limit, negative outside."""
    margins = [value - low if low is not None else math.inf, high - value if high is not None else math.inf]
    return min(margins)


def worst(values, low, high):
    """The value with the least margin to the row's limits."""
    if not values:
        raise TableError("no values")
    return min(values, key=lambda value: margin(value, low, high))


def limit_text(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f">= {low:g}"
    return f"<= {high:g}"


def table(rows, values, units):
    header = ["Row", "Limit", "Unit", *CORNERS, "Source"]
    lines = []
    for name, figure, low, high, stretch in rows:
        bench = figure.split(".")[0]
        cells = []
        for corner in CORNERS:
            found = values.get(name, {}).get(corner)
            cells.append(f"{worst(found, low, high):.4g}" if found else "")
        if not any(cells):
            cells = ["not measured"] + [""] * (len(CORNERS) - 1)
        label = f"{name} (stretch)" if stretch else name
        lines.append([label, limit_text(low, high), units.get(name, ""), *cells, SOURCES.get(bench, DEFAULT_SOURCE)])
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    rule = " ".join("=" * width for width in widths)
    out = [rule, " ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    out += [" ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]
    out.append(rule)
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m horlux.datasheet",
                                     description="Writes the datasheet's table of every row at every corner "
                                                 "from a sign-off run's values.csv.")
    parser.add_argument("--config", default="signoff/horlux.toml")
    parser.add_argument("--values", required=True, help="values.csv of the run")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        rows = read_rows(args.config)
        values, units = read_values(args.values)
    except (TableError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    text = ".. Written by python3 -m horlux.datasheet from a sign-off run's values.csv. Do not edit.\n\n"
    Path(args.out).write_text(text + table(rows, values, units))
    return 0


if __name__ == "__main__":
    sys.exit(main())
