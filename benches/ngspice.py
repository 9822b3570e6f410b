import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

FATAL = re.compile(
    r"(^|\s)(error|fatal|aborted|abort|timestep too small|singular matrix|"
    r"could not find|unknown subckt|no such vector|simulation interrupted)",
    re.IGNORECASE)
BENIGN = re.compile(r"warning: model issue|reference value|error\(s\) = 0", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set: run this bench through signoff")
    return value


def corner():
    """corner settings that signoff passes to a command bench"""
    names = ("CORNER", "PROCESS", "VDD", "TEMP", "RSCALE", "CSCALE", "VBG")
    settings = {name.lower(): environment("SIGNOFF_" + name) for name in names}
    for name in ("vdd", "temp", "rscale", "cscale", "vbg"):
        settings[name] = float(settings[name])
    return settings


def workdir():
    path = Path(environment("SIGNOFF_DIR"))
    path.mkdir(parents=True, exist_ok=True)
    return path


def preamble(levels=()):
    lines = [f".include {environment('SIGNOFF_HEADER')}",
             f".include {environment('SIGNOFF_NETLIST')}"]
    for level in levels:
        lines.append(f".include {ROOT / 'spice' / (level + '.spice')}")
    return "\n".join(lines)


def spiceinit(folder):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    osdi = Path(pdk) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    if not osdi.is_file():
        raise SimulationError(f"device model library missing: {osdi}")
    text = ("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
            f"osdi {osdi}\n")
    (Path(folder) / ".spiceinit").write_text(text)


def bits(value, width):
    """bits of value, most significant first"""
    if not 0 <= value < 1 << width:
        raise SimulationError(f"{value} does not fit in {width} bits")
    return [(value >> index) & 1 for index in reversed(range(width))]


def bit_levels(value, width, high):
    """level of each bit of value, keyed by bit number"""
    return {bit: high * level for bit, level in zip(range(width - 1, -1, -1), bits(value, width))}


DCC_OUTPUTS = ("I", "IB", "Q", "QB")
DCC_BITS = 6


def code_nets(codes=(0, 0, 0, 0), low="0", high="VDD"):
    """the duty-cycle code ports of subckt outputs, CKI CKIB CKQ CKQB in turn, each MSB first"""
    if len(codes) != len(DCC_OUTPUTS):
        raise SimulationError(f"{len(codes)} duty-cycle codes for {len(DCC_OUTPUTS)} outputs")
    return " ".join(high if bit else low for code in codes for bit in bits(code, DCC_BITS))


def pass_device(netlist):
    """instance name of the regulator's pass device, the PMOS between VDD and VRING in subckt ldo"""
    inside = False
    for line in netlist.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == "ldo"
            continue
        if inside and fields[0].lower().startswith(".ends"):
            break
        if inside and fields[0][0] in "Nn" and len(fields) > 5 and fields[5].lower() == "pmos_lvt":
            if {fields[1].upper(), fields[3].upper()} == {"VDD", "VRING"}:
                return fields[0].lower()
    raise SimulationError("no PMOS between VDD and VRING in subckt ldo")


def cpu_seconds():
    """CPU time of this process and of every simulation it has waited for"""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def check_log(text, name="ngspice"):
    for line in text.splitlines():
        if BENIGN.search(line):
            continue
        if FATAL.search(line):
            raise SimulationError(f"{name}: {line.strip()}")


def run(deck, name, folder=None, timeout=3600):
    """write deck as NAME.sp in the run folder, simulate it, return the log text"""
    folder = Path(folder) if folder else workdir()
    spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise SimulationError(f"{name}: no result after {timeout} s") from exc
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}")
    check_log(text, name)
    if "DONE" not in text:
        raise SimulationError(f"{name}: the deck did not reach its end marker (echo DONE)")
    return text


def measures(text):
    """values of .meas and print lines (name = number) in a log"""
    values = {}
    for match in re.finditer(r"^\s*([A-Za-z_][\w.()#]*)\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE):
        values[match.group(1).lower()] = float(match.group(2))
    return values


def read_table(path):
    """columns of a wrdata file written with wr_singlescale and wr_vecnames"""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"waveform file missing: {path}")
    with path.open() as handle:
        header = handle.readline().split()
        if not header:
            raise SimulationError(f"waveform file empty: {path}")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as exc:
            raise SimulationError(f"waveform file garbled: {path}: {exc}") from exc
    if data.size == 0 or data.shape[1] != len(header):
        raise SimulationError(f"waveform file has {data.shape[1] if data.size else 0} columns "
                              f"for {len(header)} names: {path}")
    return {name.lower(): data[:, index] for index, name in enumerate(header)}
