import argparse
import csv
import fnmatch
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BEGIN = "<!-- datasheet_table begin -->"
END = "<!-- datasheet_table end -->"

BENCH_VIEW = {
    "ring": "schematic",
    "divider": "schematic",
    "divn": "schematic",
    "pump": "schematic",
    "loop": "schematic",
    "model": "model",
    "logic": "RTL",
    "flow": "layout flow",
    "startup": "schematic",
    "ddet": "schematic",
}
ROW_VIEW = {
    "lock_time": "model with the RTL",
    "model_agreement": "model and schematic",
    "lock_typical": "schematic, behavioural ring and dividers",
    "lock_corners": "schematic, behavioural ring and dividers",
}


class TableError(ValueError):
    pass


def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no configuration at {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from None


def rows(config, root=ROOT):
    """every [[spec]] row of a configuration, the included files' rows first"""
    data = read_toml(config)
    included = data.get("include", [])
    found = []
    for name in [included] if isinstance(included, str) else included:
        found += rows(Path(root) / name, root)
    for spec in data.get("spec", []):
        if "name" not in spec or "figure" not in spec or "." not in spec["figure"]:
            raise TableError(f"{config}: a [[spec]] row without a name or a BENCH.NAME figure")
        if spec.get("min") is None and spec.get("max") is None:
            raise TableError(f"{config}: row {spec['name']} has no limit")
        found.append(spec)
    names = [row["name"] for row in found]
    if len(set(names)) != len(names):
        raise TableError(f"{config}: a row is defined twice")
    return found


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no values file at {path}")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path} has no row, where and value columns")
        for number, record in enumerate(reader, 2):
            if None in record or None in record.values():
                raise TableError(f"{path}:{number}: unparsed line, {len(reader.fieldnames)} fields expected")
            try:
                value = float(record["value"])
            except ValueError:
                raise TableError(f"{path}:{number}: unparsed value {record['value']!r}") from None
            if not math.isfinite(value) or not record["row"] or not record["where"]:
                raise TableError(f"{path}:{number}: unparsed line {list(record.values())}")
            values.setdefault(record["row"], []).append((value, record["where"]))
    return values


def read_pending(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no pending list at {path}")
    keys = []
    for line in path.read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            keys.append(line.split()[0])
    return keys


def is_pending(keys, config_name, row_name):
    return any(fnmatch.fnmatchcase(f"{config_name}:spec:{row_name}", key) for key in keys)


def margin(row, value):
    """distance to the nearer limit, negative when it is missed"""
    distances = []
    if row.get("min") is not None:
        distances.append(value - row["min"])
    if row.get("max") is not None:
        distances.append(row["max"] - value)
    return min(distances)


def worst(row, entries):
    """(margin, value, where) of the entry nearest to a limit or furthest beyond it"""
    if not entries:
        return None
    return min(((margin(row, value), value, where) for value, where in entries), key=lambda item: item[0])


def number(value):
    return f"{value:.4g}"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if row.get("min") is not None and row.get("max") is not None:
        return f"{number(row['min'])} to {number(row['max'])}{unit}"
    if row.get("min") is not None:
        return f"at least {number(row['min'])}{unit}"
    return f"at most {number(row['max'])}{unit}"


def view(row):
    bench = row["figure"].split(".")[0]
    if bench not in BENCH_VIEW:
        raise TableError(f"row {row['name']}: bench {bench} has no view in BENCH_VIEW")
    return ROW_VIEW.get(row["name"], BENCH_VIEW[bench])


def table(specs, values, pending_keys, config_name):
    """the Markdown table and the rows that have no figure and are not pending"""
    known = {row["name"] for row in specs}
    unknown = sorted(set(values) - known)
    if unknown:
        raise TableError(f"values for rows that the configuration lacks: {', '.join(unknown)}")
    lines = ["| Row | Parameter | Limit | Worst | Corner | Bench | View | Status |",
             "|---|---|---|---|---|---|---|---|"]
    missing = []
    for row in specs:
        unit = f" {row['unit']}" if row.get("unit") else ""
        pending = is_pending(pending_keys, config_name, row["name"])
        found = worst(row, values.get(row["name"], []))
        if found is None:
            figure, corner = "none", ""
            status = "pending" if pending else "missing"
            if not pending:
                missing.append(row["name"])
        else:
            room, value, corner = found
            figure = number(value) + unit
            entries = [entry for entry, _ in values[row["name"]]]
            if row.get("min") is not None and row.get("max") is not None and len(entries) > 1:
                figure += f" (range {number(min(entries))} to {number(max(entries))})"
            status = "met" if room >= 0 else "not met"
            if pending:
                status += ", pending"
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        about = row.get("about", "")
        bench = row["figure"].split(".")[0]
        lines.append(f"| {name} | {about} | {limit_text(row)} | {figure} | {corner} | {bench} | {view(row)} | {status} |")
    return "\n".join(lines) + "\n", missing


def insert(path, block):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no datasheet at {path}")
    text = path.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise TableError(f"{path} needs exactly one {BEGIN} before one {END}")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    path.write_text(f"{head}{BEGIN}\n{block}{END}{tail}")


def main(arguments):
    parser = argparse.ArgumentParser(description="performance table of a datasheet from a signoff run")
    parser.add_argument("values", nargs="+", help="spec/values.csv of the run, several are merged")
    parser.add_argument("--run", required=True, help="the run named in the line above the table")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "aucqua.toml"))
    parser.add_argument("--pending", default=str(ROOT / "signoff" / "pending"))
    parser.add_argument("--insert", help="datasheet whose marked block is replaced")
    options = parser.parse_args(arguments)
    try:
        config_name = read_toml(options.config).get("name") or Path(options.config).stem
        specs = rows(options.config)
        merged = {}
        for path in options.values:
            for name, entries in read_values(path).items():
                merged.setdefault(name, []).extend(entries)
        text, missing = table(specs, merged, read_pending(options.pending), config_name)
    except TableError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    block = f"Generated by doc/datasheet_table.py from {options.run}.\n\n{text}"
    sys.stdout.write(block)
    if missing:
        print(f"datasheet_table: no figure and not pending: {', '.join(missing)}", file=sys.stderr)
        return 1
    if options.insert:
        try:
            insert(options.insert, block)
        except TableError as error:
            print(f"datasheet_table: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
