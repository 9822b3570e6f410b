import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import ngspice  # noqa: E402
from model import blocks_measure  # noqa: E402
from model.blocks import child_cpu  # noqa: E402
from ngspice import SimulationError  # noqa: E402

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# stated, not simulated
VBG_DENSITY_V = 100e-9
REFERENCE_FLOOR_DBC_HZ = -150.0

VBG_OHMS = 2e3
PUMP_DECK = ROOT / "benches" / "noise_pump.sp"
RAIL_DECK = ROOT / "benches" / "noise_rail.sp"


class NoiseError(RuntimeError):
    pass


def resistor_v2hz(settings, r_ohm):
    """thermal noise voltage density 4kTR of a resistor at the corner's temperature"""
    r_ohm = float(r_ohm)
    if not math.isfinite(r_ohm) or r_ohm <= 0:
        raise NoiseError(f"resistance must be positive, not {r_ohm:g}")
    kelvin = float(settings["temp"]) + KELVIN
    if not math.isfinite(kelvin) or kelvin <= 0:
        raise NoiseError(f"temperature {settings['temp']} C is below absolute zero")
    return 4 * BOLTZMANN * kelvin * r_ohm


def noise_table(path):
    """frequency, output density and gain from a wrdata file of onoise_spectrum and inoise_spectrum

    Densities come back squared (per Hz). The gain is from the noise input source to the output.
    """
    try:
        table = ngspice.read_table(path)
    except SimulationError as error:
        raise NoiseError(str(error)) from error
    missing = [name for name in ("frequency", "onoise_spectrum", "inoise_spectrum") if name not in table]
    if missing:
        raise NoiseError(f"{path} lacks {', '.join(missing)}")
    frequency = table["frequency"]
    output = table["onoise_spectrum"]
    referred = table["inoise_spectrum"]
    if frequency.size < 2:
        raise NoiseError(f"{path} holds fewer than two frequencies")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(output)) and np.all(np.isfinite(referred))):
        raise NoiseError(f"{path} holds a value that is not a finite number")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{path}: frequencies must be positive and rising")
    if np.any(output <= 0) or np.any(referred <= 0):
        raise NoiseError(f"{path}: noise densities must be positive")
    return {"freq_hz": frequency, "v2hz": output ** 2, "gain": output / referred}


def interpolate(freq_hz, density, at):
    """density at the frequencies at, straight between points on log-log axes, never beyond the table"""
    freq_hz = np.asarray(freq_hz, dtype=float)
    density = np.asarray(density, dtype=float)
    at = np.asarray(at, dtype=float)
    if freq_hz.ndim != 1 or freq_hz.shape != density.shape or freq_hz.size < 2:
        raise NoiseError("frequency and density must be equal arrays of two points or more")
    if np.any(freq_hz <= 0) or np.any(np.diff(freq_hz) <= 0) or np.any(density <= 0):
        raise NoiseError("frequencies must be positive and rising, densities positive")
    if np.any(at < freq_hz[0] * (1 - 1e-9)) or np.any(at > freq_hz[-1] * (1 + 1e-9)):
        raise NoiseError(f"a frequency lies outside the table's {freq_hz[0]:g} to {freq_hz[-1]:g} Hz")
    return np.exp(np.interp(np.log(at), np.log(freq_hz), np.log(density)))


def switched_density(freq_hz, density, on_s, f_ref_hz, at):
    """time-averaged density of a noise current that reaches the output only during on_s of every period

    The on-state noise is multiplied by a pulse train of duty d = on_s * f_ref, so the output holds
    sum over k of |c_k|^2 S(|f - k f_ref|), with c_k = d sinc(k d). White noise comes out as d S, and
    noise far below f_ref (flicker) as d^2 S. Above the table the density is taken as flat, and the
    harmonics beyond it are added as the rest of Parseval's sum, d minus the sum taken.
    """
    freq_hz = np.asarray(freq_hz, dtype=float)
    at = np.atleast_1d(np.asarray(at, dtype=float))
    duty = on_s * f_ref_hz
    if not (0 < duty < 1):
        raise NoiseError(f"on time {on_s:g} s is not inside one period of {f_ref_hz:g} Hz")
    if np.any(at > f_ref_hz / 2):
        raise NoiseError("the averaged density is given up to half the reference frequency only")
    top = freq_hz[-1]
    count = int(math.ceil(top / f_ref_hz)) + 1
    harmonics = np.arange(-count, count + 1)
    weights = (duty * np.sinc(harmonics * duty)) ** 2
    result = np.zeros_like(at)
    for harmonic, weight in zip(harmonics, weights):
        offset = np.minimum(np.abs(at - harmonic * f_ref_hz), top)
        result += weight * interpolate(freq_hz, density, offset)
    top_density = float(np.asarray(density, dtype=float)[-1])
    result += max(duty - float(np.sum(weights)), 0.0) * top_density
    return result


def _bits(code):
    return {f"icp{index}": bit for index, bit in zip(range(5, -1, -1), ngspice.bits(code, 6))}


def _setup(folder, name, parameters):
    lines = [f".include {ngspice.environment('SIGNOFF_HEADER')}",
             f".include {ngspice.environment('SIGNOFF_NETLIST')}"]
    lines += [f".param {key}={value:.9g}" for key, value in parameters.items()]
    (Path(folder) / f"{name}.inc").write_text("\n".join(lines) + "\n")


def _clear(folder, *names):
    # a result left by an earlier run must never stand in for this one
    for name in names:
        (Path(folder) / name).unlink(missing_ok=True)


def pump_noise(settings, lock, folder):
    """current noise density at the pump output with each branch on alone, at the lock VCTRL and code"""
    vctrl = float(lock["vctrl"])
    if not 0 < vctrl < settings["vdd"]:
        raise NoiseError(f"lock VCTRL {vctrl:g} V lies outside the supply")
    _setup(folder, "noise_pump", {"vctrl": vctrl, "rbg": VBG_OHMS, **_bits(int(lock["icp"]))})
    _clear(folder, "noise_up.txt", "noise_dn.txt")
    ngspice.run(PUMP_DECK.read_text(), "noise_pump", folder)
    up = noise_table(Path(folder) / "noise_up.txt")
    down = noise_table(Path(folder) / "noise_dn.txt")
    if up["freq_hz"].shape != down["freq_hz"].shape or np.any(up["freq_hz"] != down["freq_hz"]):
        raise NoiseError("the up and down sweeps differ in frequency")
    return up, down


def rail_noise(settings, lock, load_ohm, folder):
    """VRING noise of the regulator with the ring as a resistor, and the VBG term through its gain"""
    if not load_ohm > 0:
        raise NoiseError(f"ring load {load_ohm} ohm must be positive")
    _setup(folder, "noise_rail", {"rload": load_ohm, "rbg": VBG_OHMS, **_bits(int(lock["icp"]))})
    _clear(folder, "noise_rail.txt")
    ngspice.run(RAIL_DECK.read_text(), "noise_rail", folder)
    return noise_table(Path(folder) / "noise_rail.txt")


def noise_sources(settings, params, lock, folder):
    """pump, rail and reference noise at the lock point of the corner in settings"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    began = child_cpu()

    up, down = pump_noise(settings, lock, folder)
    on_s = float(params["pfd"]["reset_s"])
    f_ref = float(params["f_ref_hz"])
    frequency = up["freq_hz"]
    pump = {"freq_hz": frequency.tolist(),
            "up_a2hz": up["v2hz"].tolist(),
            "dn_a2hz": down["v2hz"].tolist(),
            "on_s": on_s,
            "vctrl_v": float(lock["vctrl"]),
            "icp": int(lock["icp"])}
    inside = frequency <= f_ref / 2
    pump["average_freq_hz"] = frequency[inside].tolist()
    pump["average_a2hz"] = (switched_density(frequency, up["v2hz"], on_s, f_ref, frequency[inside])
                            + switched_density(frequency, down["v2hz"], on_s, f_ref, frequency[inside])).tolist()

    rail = rail_noise(settings, lock, float(params["ldo"]["load_ohm"]), folder)
    vbg = rail["gain"] ** 2 * VBG_DENSITY_V ** 2
    rail_figures = {"freq_hz": rail["freq_hz"].tolist(),
                    "total_v2hz": (rail["v2hz"] + vbg).tolist(),
                    "regulator_v2hz": rail["v2hz"].tolist(),
                    "vbg_v2hz": vbg.tolist(),
                    "vbg_gain": rail["gain"].tolist(),
                    "vbg_density_v": VBG_DENSITY_V,
                    "load_ohm": float(params["ldo"]["load_ohm"])}

    reference = {"floor_dbc_hz": REFERENCE_FLOOR_DBC_HZ, "f_ref_hz": f_ref, "stated": True}
    return {"pump": pump, "rail": rail_figures, "reference": reference, "cpu_s": child_cpu() - began}


def summary(sources):
    """figures to print: pump on-state and rail densities at 1 and 10 MHz, and the VBG share"""
    pump, rail = sources["pump"], sources["rail"]
    figures = {}
    for at, label in ((1e6, "1mhz"), (10e6, "10mhz")):
        for branch in ("up", "dn"):
            density = float(interpolate(pump["freq_hz"], pump[f"{branch}_a2hz"], at))
            figures[f"noise_cp_{branch}_pa_rthz_{label}"] = math.sqrt(density) * 1e12
        total = float(interpolate(rail["freq_hz"], rail["total_v2hz"], at))
        own = float(interpolate(rail["freq_hz"], rail["regulator_v2hz"], at))
        figures[f"noise_vring_nv_rthz_{label}"] = math.sqrt(total) * 1e9
        figures[f"noise_vring_no_vbg_nv_rthz_{label}"] = math.sqrt(own) * 1e9
        figures[f"noise_vbg_share_pct_{label}"] = 100 * (total - own) / total
    figures["noise_sources_cpu_s"] = sources["cpu_s"]
    return figures


def bench_folder_inputs(folder, ratio):
    """settings, params and lock point from a model bench run folder (params.json, header.spice, command.log)"""
    folder = Path(folder)
    header = (folder / "header.spice").read_text()
    values = blocks_measure.parameters(header)
    temperature = re.search(r"^\.temp\s+(\S+)", header, re.MULTILINE | re.IGNORECASE)
    if temperature is None or not all(name in values for name in ("vdd", "rscale", "cscale", "vbg")):
        raise NoiseError(f"{folder / 'header.spice'} lacks .temp or a corner parameter")
    settings = {"corner": header.splitlines()[0].lstrip("* ").strip(), "temp": float(temperature.group(1)),
                **{name: float(values[name]) for name in ("vdd", "rscale", "cscale", "vbg")}}
    params = json.loads((folder / "params.json").read_text())
    printed = ngspice.measures((folder / "command.log").read_text())
    keys = {"vctrl": f"vctrl_lock_n{ratio}_v", "icp": f"trim_code_n{ratio}", "band": f"search_band_n{ratio}"}
    missing = [key for key in keys.values() if key not in printed]
    if missing:
        raise NoiseError(f"{folder / 'command.log'} lacks {', '.join(missing)}")
    lock = {"vctrl": printed[keys["vctrl"]], "icp": int(printed[keys["icp"]]), "band": int(printed[keys["band"]])}
    return settings, params, lock


def main(arguments):
    if len(arguments) not in (1, 2):
        print("usage: noise_sources.py MODEL_RUN_FOLDER [N]", file=sys.stderr)
        return 2
    folder = Path(arguments[0])
    settings, params, lock = bench_folder_inputs(folder, int(arguments[1]) if len(arguments) == 2 else 7)
    os.environ["SIGNOFF_HEADER"] = str((folder / "header.spice").resolve())
    os.environ["SIGNOFF_NETLIST"] = str((folder / "cells.spice").resolve())
    sources = noise_sources(settings, params, lock, folder / "noise_sources")
    (folder / "noise_sources" / "sources.json").write_text(json.dumps(sources, indent=1) + "\n")
    print(f"lock point at {settings['corner']}: band {lock['band']}, code {lock['icp']}, VCTRL {lock['vctrl']:.4f} V")
    for name, value in summary(sources).items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
