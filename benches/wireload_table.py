import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def rows(config):
    """every [[spec]] row of a configuration and the files that it includes"""
    found = []
    data = tomllib.loads(Path(config).read_text())
    for included in ([data["include"]] if isinstance(data.get("include"), str) else data.get("include", [])):
        found += rows(ROOT / included)
    for spec in data.get("spec", []):
        found.append({key: spec.get(key) for key in ("name", "min", "max", "unit", "stretch")})
    return found


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no values file at {path}")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path} has no row, where and value columns")
        for record in reader:
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise ValueError(f"{path}: unparsed value {record['value']!r} in row {record['row']}") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}: value {record['value']!r} in row {record['row']} is not finite")
            values.setdefault(record["row"], []).append((value, record["where"]))
    return values


def margin(row, value):
    """distance to the nearer limit, negative when the limit is missed"""
    distances = []
    if row.get("min") is not None:
        distances.append(value - row["min"])
    if row.get("max") is not None:
        distances.append(row["max"] - value)
    if not distances:
        raise ValueError(f"row {row['name']} has no limit")
    return min(distances)


def worst(row, entries):
    if not entries:
        return None
    return min(((margin(row, value), value, where) for value, where in entries), key=lambda item: item[0])


def limit_text(row):
    parts = []
    if row.get("min") is not None:
        parts.append(f"at least {row['min']:g}")
    if row.get("max") is not None:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def cell(found):
    if found is None:
        return "not measured", ""
    room, value, where = found
    return f"{value:.4g} ({where})", f"{room:.4g}"


def table(config, nominal, doubled):
    lines = ["| Row | Limit | 0.15f worst | Margin | 0.3f worst | Margin |", "|---|---|---|---|---|---|"]
    for row in rows(config):
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        first = cell(worst(row, nominal.get(row["name"], [])))
        second = cell(worst(row, doubled.get(row["name"], [])))
        lines.append(f"| {name} | {limit_text(row)} | {first[0]} | {first[1]} | {second[0]} | {second[1]} |")
    return "\n".join(lines) + "\n"


def main(arguments):
    parser = argparse.ArgumentParser(description="worst figure and margin of every row at two wire loads")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "aucqua.toml"))
    parser.add_argument("nominal", nargs="+", help="values.csv files of the run at 0.15f")
    parser.add_argument("--doubled", nargs="+", required=True, help="values.csv files of the run at 0.3f")
    options = parser.parse_args(arguments)
    merged = []
    for group in (options.nominal, options.doubled):
        values = {}
        for path in group:
            for name, entries in read_values(path).items():
                values.setdefault(name, []).extend(entries)
        merged.append(values)
    sys.stdout.write(table(options.config, *merged))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
