import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from waveform import MeasurementError  # noqa: E402

STAGES = 3


# kicks
def kick_shifts(times, rising, kicks, period, settle, degree=3):
    """timing shift that each kick leaves on the ring's crossings, with the fitted period

    times are the differential zero crossings (rising marks the upward ones), kicks the kick
    centres. Crossings closer than settle after a kick are left out. The rest are fitted with one
    polynomial in the crossing count, an offset between rising and falling crossings, and one step
    at each kick, so the unkicked timing is the run's own crossings before and after each kick.
    """
    times = np.asarray(times, dtype=float)
    rising = np.asarray(rising, dtype=bool)
    kicks = np.asarray(kicks, dtype=float)
    if times.ndim != 1 or times.shape != rising.shape or times.size < 4:
        raise MeasurementError("need four crossings or more, each marked rising or falling")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(kicks))) or np.any(np.diff(times) <= 0):
        raise MeasurementError("crossing times must be finite and rising")
    if kicks.size == 0 or np.any(np.diff(kicks) <= 0):
        raise MeasurementError("kick times must be given in rising order")
    if not (period > 0 and 0 < settle < 1):
        raise MeasurementError("period must be positive and settle a fraction of a cycle")
    count = np.round((times - times[0]) / (period / 2)).astype(int)
    if np.any(np.diff(count) != 1):
        raise MeasurementError("crossings are not one half period apart")
    if np.any(rising[1:] == rising[:-1]):
        raise MeasurementError("rising and falling crossings do not alternate")

    keep = np.ones(times.size, dtype=bool)
    for kick in kicks:
        keep &= ~((times > kick - 0.05 * period) & (times < kick + settle * period))
    segment = np.searchsorted(kicks, times)
    found = np.bincount(segment[keep], minlength=kicks.size + 1)
    if found[0] < degree + 2 or np.any(found[1:] < 1):
        raise MeasurementError(f"crossings between kicks {found.tolist()} are too few to fit")

    scale = count[-1]
    columns = [(count / scale) ** power for power in range(degree + 1)]
    columns.append(rising.astype(float))
    columns += [(segment >= index).astype(float) for index in range(1, kicks.size + 1)]
    matrix = np.column_stack(columns)[keep]
    solution, _, rank, _ = np.linalg.lstsq(matrix, times[keep], rcond=None)
    if rank < matrix.shape[1]:
        raise MeasurementError("the kick fit is singular")
    residual = times[keep] - matrix @ solution
    return {"shift_s": solution[degree + 2:],
            "period_s": 2 * solution[1] / scale,
            "residual_s": float(np.sqrt(np.mean(residual ** 2)))}


def kick_phases(kicks, reference, period):
    """cycle phase of each kick (0 to 1) from a rising crossing of the unkicked ring"""
    if not period > 0:
        raise MeasurementError("period must be positive")
    return np.mod((np.asarray(kicks, dtype=float) - reference) / period, 1.0)


# impulse sensitivity
def periodic_interp(phases, values, at):
    """linear interpolation of a function of the cycle phase, wrapping at 1"""
    phases = np.mod(np.asarray(phases, dtype=float), 1.0)
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.size < 2 or not np.all(np.isfinite(values)):
        raise MeasurementError("need two finite samples or more, one value per phase")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    if np.any(np.diff(phases) <= 0):
        raise MeasurementError("two samples share one phase")
    return np.interp(np.mod(np.asarray(at, dtype=float), 1.0), phases, values, period=1.0)


def merged_isf(p_phases, p_values, n_phases, n_values):
    """samples of h at the positive output, those of the negative output moved by half a cycle

    The two halves of a pseudo-differential stage are the same circuit half a cycle apart, so a
    kick on the negative output at phase x acts as one on the positive output at x + 1/2.
    """
    phases = np.concatenate([np.asarray(p_phases, dtype=float), np.asarray(n_phases, dtype=float) + 0.5])
    values = np.concatenate([np.asarray(p_values, dtype=float), np.asarray(n_values, dtype=float)])
    phases = np.mod(phases, 1.0)
    order = np.argsort(phases)
    return phases[order], values[order]


# device noise
def signed_pair(p_power, n_power, sum_power):
    """signed amplitudes of one source into the two outputs, from the powers into each and into their sum

    The larger of the two is taken positive, which fixes each device's orientation over the cycle.
    """
    p_power = np.asarray(p_power, dtype=float)
    n_power = np.asarray(n_power, dtype=float)
    sum_power = np.asarray(sum_power, dtype=float)
    if np.any(p_power < 0) or np.any(n_power < 0) or np.any(sum_power < 0):
        raise MeasurementError("a noise power is negative")
    cross = 0.5 * (sum_power - p_power - n_power)
    sign = np.where(cross < 0, -1.0, 1.0)
    p_amplitude, n_amplitude = np.sqrt(p_power), np.sqrt(n_power)
    p_first = p_amplitude >= n_amplitude
    return np.where(p_first, p_amplitude, sign * p_amplitude), np.where(p_first, sign * n_amplitude, n_amplitude)


def weighted_power(h_p, h_n, p_power, n_power, sum_power):
    """power of h_p i_p + h_n i_n for one source, with the cross term from the sum output"""
    h_p, h_n = np.asarray(h_p, dtype=float), np.asarray(h_n, dtype=float)
    p_power, n_power = np.asarray(p_power, dtype=float), np.asarray(n_power, dtype=float)
    cross = 0.5 * (np.asarray(sum_power, dtype=float) - p_power - n_power)
    return h_p ** 2 * p_power + h_n ** 2 * n_power + 2 * h_p * h_n * cross


def jitter_coefficients(h_p, h_n, white, flicker, stages=STAGES):
    """a and b of S_tau(f) = a / f^2 + b / f^3 (s^2/Hz, one-sided) for the whole ring

    h_p and h_n are the outputs' timing shift per unit charge (s/C) at bias points spread evenly
    over the cycle. white and flicker map each device to its (positive output, negative output,
    sum) powers at those points, white in A^2/Hz and flicker as the coefficient K in S = K / f
    (A^2). The timing drift rate is h_p i_p + h_n i_n, so a white source gives
    a = mean(h^2 S) / (2 pi)^2 and a slow one b = mean(h sqrt(K))^2 / (2 pi)^2, every device of
    every stage on its own.
    """
    h_p, h_n = np.asarray(h_p, dtype=float), np.asarray(h_n, dtype=float)
    if h_p.ndim != 1 or h_p.shape != h_n.shape or h_p.size < 2 or not np.all(np.isfinite(h_p + h_n)):
        raise MeasurementError("sensitivities must be two finite arrays of one length")
    if not white or set(white) != set(flicker):
        raise MeasurementError("white and flicker must name the same devices")
    scale = stages / (2 * math.pi) ** 2
    white_terms, flicker_terms = {}, {}
    for device in white:
        powers = [np.asarray(value, dtype=float) for value in (*white[device], *flicker[device])]
        if len(powers) != 6 or any(power.shape != h_p.shape for power in powers):
            raise MeasurementError(f"{device}: need three powers at each of {h_p.size} bias points")
        if not all(np.all(np.isfinite(power)) for power in powers):
            raise MeasurementError(f"{device}: noise power is not finite")
        term = float(np.mean(weighted_power(h_p, h_n, *white[device])))
        if term < 0:
            raise MeasurementError(f"{device}: white term is negative")
        white_terms[device] = scale * term
        p_amplitude, n_amplitude = signed_pair(*flicker[device])
        flicker_terms[device] = scale * float(np.mean(h_p * p_amplitude + h_n * n_amplitude)) ** 2
    white_total = sum(white_terms.values())
    flicker_total = sum(flicker_terms.values())
    if not white_total > 0:
        raise MeasurementError("the white term is zero")
    return {
        "white_s2": white_total,
        "flicker_s3": flicker_total,
        "white_share": {device: value / white_total for device, value in white_terms.items()},
        "flicker_share": {device: (value / flicker_total if flicker_total > 0 else 0.0)
                          for device, value in flicker_terms.items()},
    }


# figures
def phase_noise_dbc(white_s2, flicker_s3, f_ring, offset):
    """L(f) = (2 pi f_ring)^2 S_tau(f) / 2, in dBc/Hz"""
    if not (white_s2 >= 0 and flicker_s3 >= 0 and f_ring > 0 and offset > 0):
        raise MeasurementError("coefficients must be non-negative and frequencies positive")
    timing = white_s2 / offset ** 2 + flicker_s3 / offset ** 3
    return 10 * math.log10((2 * math.pi * f_ring) ** 2 * timing / 2)


def flicker_corner(white_s2, flicker_s3):
    """offset where the 1/f^3 term equals the 1/f^2 term"""
    if not (white_s2 > 0 and flicker_s3 >= 0):
        raise MeasurementError("the white coefficient must be positive")
    return flicker_s3 / white_s2


def kappa(white_s2):
    """free-running jitter growth, sigma = kappa sqrt(delay), from the white term"""
    if not white_s2 > 0:
        raise MeasurementError("the white coefficient must be positive")
    return math.pi * math.sqrt(2 * white_s2)


def figure_of_merit(white_s2, f_ring, power_w, offset=1e6):
    """-L(offset) + 20 log10(f_ring / offset) - 10 log10(P / 1 mW) from the white term"""
    if not power_w > 0:
        raise MeasurementError("power must be positive")
    level = phase_noise_dbc(white_s2, 0.0, f_ring, offset)
    return -level + 20 * math.log10(f_ring / offset) - 10 * math.log10(power_w / 1e-3)


# ngspice output
def read_raw(text):
    """vectors of an ascii rawfile of real data, as {name: array}; a repeated name keeps its first column"""
    lines = text.splitlines()
    header = {}
    for line in lines:
        if line.startswith("Variables:"):
            break
        if ":" in line:
            key, _, value = line.partition(":")
            header[key.strip()] = value.strip()
    try:
        variables = int(header["No. Variables"])
        points = int(header["No. Points"])
        start = lines.index("Variables:")
        finish = lines.index("Values:")
    except (KeyError, ValueError) as exc:
        raise MeasurementError(f"rawfile header garbled: {exc}") from exc
    if header.get("Flags", "").split()[:1] != ["real"]:
        raise MeasurementError("rawfile must hold real data")
    names = []
    for line in lines[start + 1:finish]:
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(len(names)):
            raise MeasurementError(f"rawfile variable line garbled: {line!r}")
        names.append(fields[1].lower())
    if len(names) != variables or variables == 0:
        raise MeasurementError(f"rawfile lists {len(names)} variables for {variables}")
    values = []
    for line in lines[finish + 1:]:
        fields = line.split()
        if not fields:
            continue
        try:
            values.append(float(fields[-1]))
        except ValueError as exc:
            raise MeasurementError(f"rawfile value garbled: {line!r}") from exc
    if len(values) != variables * points:
        raise MeasurementError(f"rawfile holds {len(values)} values for {variables} x {points}")
    data = np.array(values).reshape(points, variables)
    table = {}
    for index, name in enumerate(names):
        table.setdefault(name, data[:, index])
    return table


def device_names(netlist, subckt):
    """noise-bearing element names (N devices and resistors) of one subcircuit, in lower case"""
    inside, names = False, []
    for line in netlist.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == subckt.lower()
            continue
        if inside and fields[0].lower().startswith(".ends"):
            break
        if inside and re.match(r"[nr]\w+$", fields[0], re.IGNORECASE):
            names.append(fields[0].lower())
    if not names:
        raise MeasurementError(f"no devices found in subckt {subckt}")
    return names


def internal_nodes(netlist, subckt):
    """nodes of one subcircuit that are not its ports, from its devices, resistors and capacitors"""
    inside, ports, nodes = False, None, []
    for line in netlist.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == subckt.lower()
            if inside:
                ports = {field.lower() for field in fields[2:]}
            continue
        if inside and fields[0].lower().startswith(".ends"):
            break
        if not inside:
            continue
        count = {"n": 4, "r": 2, "c": 2}.get(fields[0][0].lower())
        if count:
            nodes += [node.lower() for node in fields[1:1 + count]
                      if node.lower() not in ports and node != "0" and node.lower() not in nodes]
    if ports is None:
        raise MeasurementError(f"no subckt {subckt} in the netlist")
    return nodes


def vector_name(path, element, part=""):
    """ngspice's noise vector for element under instance path, e.g. onoise_n.xs0.nm2_1overf"""
    return f"onoise_{element[0]}.{path}.{element}{part}".lower()
