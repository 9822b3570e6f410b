import json
import re
from pathlib import Path

from waveform import MeasurementError

TIME_UNITS_NS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3}
NUMBER = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


def sections(text):
    """text of each '== NAME' section of a timing log"""
    found = {}
    name = None
    for line in text.splitlines():
        marker = re.fullmatch(r"== (\w+)\s*", line)
        if marker:
            name = marker.group(1)
            if name in found:
                raise MeasurementError(f"section {name} appears twice")
            found[name] = []
        elif name is not None:
            found[name].append(line)
    return {key: "\n".join(lines) for key, lines in found.items()}


def section(text, name):
    found = sections(text)
    if name not in found:
        raise MeasurementError(f"timing log has no section {name}")
    return found[name]


def time_unit_ns(text):
    """nanoseconds in the time unit of report_units"""
    match = re.search(r"^\s*time\s+1(\w+)\s*$", text, re.MULTILINE)
    if not match:
        raise MeasurementError("no time unit in the report")
    unit = match.group(1)
    if unit not in TIME_UNITS_NS:
        raise MeasurementError(f"unknown time unit {unit}")
    return TIME_UNITS_NS[unit]


def group_slacks(text):
    """slack of each path group in a report_checks -format slack_only table"""
    lines = [line for line in text.splitlines() if line.strip()]
    try:
        start = next(index for index, line in enumerate(lines) if re.fullmatch(r"Group\s+Slack", line.strip()))
    except StopIteration:
        raise MeasurementError("no slack table in the report") from None
    if start + 1 >= len(lines) or not re.fullmatch(r"-+", lines[start + 1].strip()):
        raise MeasurementError("slack table has no rule under its heading")
    slacks = {}
    for line in lines[start + 2:]:
        match = re.fullmatch(rf"(\S.*?)\s+({NUMBER})", line.strip())
        if not match:
            raise MeasurementError(f"unparsed slack line: {line.strip()}")
        slacks[match.group(1)] = float(match.group(2))
    if not slacks:
        raise MeasurementError("slack table is empty")
    return slacks


def worst_slack_ns(log_text, check):
    """worst slack over every path group of the setup or hold section, in ns"""
    scale = time_unit_ns(section(log_text, "units"))
    slacks = group_slacks(section(log_text, check))
    return min(slacks.values()) * scale


def clock_period_ns(log_text, clock):
    scale = time_unit_ns(section(log_text, "units"))
    match = re.search(rf"^period {re.escape(clock)} ({NUMBER})\s*$", log_text, re.MULTILINE)
    if not match:
        raise MeasurementError(f"no period of clock {clock} in the timing log")
    return float(match.group(1)) * scale


def metric(path, key):
    """one value of an ORFS metrics file"""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"missing metrics file {path}")
    try:
        pairs = json.loads(path.read_text(), object_pairs_hook=lambda pairs: pairs)
    except json.JSONDecodeError as error:
        raise MeasurementError(f"garbled metrics file {path}: {error}") from None
    if not isinstance(pairs, list):
        raise MeasurementError(f"{path} is not a metrics object")
    # ORFS writes some keys twice with different values, so a key must be unique to be read
    found = [value for name, value in pairs if name == key]
    if not found:
        raise MeasurementError(f"{path} has no {key}")
    if len(found) > 1:
        raise MeasurementError(f"{path} has {key} {len(found)} times")
    value = found[0]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise MeasurementError(f"{key} in {path} is not a number: {value!r}")
    return value
