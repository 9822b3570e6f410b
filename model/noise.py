import math

import numpy as np

BOLTZMANN = 1.380649e-23
TRAPEZOID = getattr(np, "trapezoid", None) or np.trapz
BAND_HZ = (10e3, 100e6)
POINTS = 2000

# where a source enters the loop: at the detector's input, inside the loop ahead of the output, or after it
AT_INPUT, IN_LOOP, AT_OUTPUT = "input", "loop", "output"


def _density(freq_hz, values, name):
    """log-log interpolation of a one-sided density table, flat beyond its ends"""
    freq = np.asarray(freq_hz, dtype=float)
    values = np.asarray(values, dtype=float)
    if freq.ndim != 1 or freq.shape != values.shape or freq.size < 2:
        raise ValueError(f"{name}: the density table must be two 1-D arrays of equal length, two points or more")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))):
        raise ValueError(f"{name}: the density table holds NaN or infinity")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ValueError(f"{name}: frequencies must be positive and rising")
    if np.any(values < 0):
        raise ValueError(f"{name}: a density is negative")
    floor = np.log(np.maximum(values, 1e-300))

    def density(f):
        return np.exp(np.interp(np.log(f), np.log(freq), floor))

    return density


def _number(name, value, positive=True):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise ValueError(f"{name} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value) or value < 0 or (positive and value == 0):
        raise ValueError(f"{name} must be finite and {'positive' if positive else 'not negative'}: {value!r}")
    return value


# sources, each as a timing density in s^2/Hz at its own point of entry
def ring_source(white_s2, flicker_s3):
    white = _number("ring white coefficient", white_s2)
    flicker = _number("ring flicker coefficient", flicker_s3, positive=False)
    return lambda f: white / f**2 + flicker / f**3


def control_source(volt_density, kvco_hz_per_v, f_ring_hz):
    """a voltage density on VCTRL, through the ring's gain, as free-running timing"""
    gain = _number("kvco_hz_per_v", kvco_hz_per_v) / _number("f_ring_hz", f_ring_hz)
    return lambda f: volt_density(f) * (gain / (2 * math.pi * f)) ** 2


def rail_source(freq_hz, volt_density, rail_sensitivity, vring_v):
    """a voltage density on VRING, through the ring's rail sensitivity (fractional frequency per fractional rail)

    The sensitivity carries its sign, which a density does not see.
    """
    density = _density(freq_hz, volt_density, "rail noise")
    if isinstance(rail_sensitivity, (int, float, np.floating, np.integer)) and not isinstance(rail_sensitivity, bool):
        rail_sensitivity = abs(rail_sensitivity)
    gain = _number("rail_sensitivity", rail_sensitivity) / _number("vring_v", vring_v)
    return lambda f: density(f) * (gain / (2 * math.pi * f)) ** 2


def resistor_source(r_ohm, c1_f, c2_f, temp_c, kvco_hz_per_v, f_ring_hz):
    """thermal noise of the filter's resistor, which reaches VCTRL through C2 over the R-C1 branch"""
    r = _number("r_ohm", r_ohm)
    c1 = _number("c1_f", c1_f)
    c2 = _number("c2_f", c2_f)
    white = 4 * BOLTZMANN * (float(temp_c) + 273.15) * r
    tau_pole = r * c1 * c2 / (c1 + c2)

    def at_control(f):
        return white * (c1 / (c1 + c2)) ** 2 / (1 + (2 * math.pi * f * tau_pole) ** 2)

    return control_source(at_control, kvco_hz_per_v, f_ring_hz)


def pump_source(freq_hz, up_a2hz, dn_a2hz, on_s, icp_a, f_ref_hz):
    """each branch's density while on, scaled by its duty, referred to the detector's input by Icp f_ref"""
    up = _density(freq_hz, up_a2hz, "pump up noise")
    dn = _density(freq_hz, dn_a2hz, "pump down noise")
    f_ref = _number("f_ref_hz", f_ref_hz)
    duty = _number("on_s", on_s) * f_ref
    if duty >= 1:
        raise ValueError(f"the pump is on for {duty:.2f} of a cycle")
    scale = duty / (_number("icp_a", icp_a) * f_ref) ** 2
    return lambda f: (up(f) + dn(f)) * scale


def pump_average_source(freq_hz, average_a2hz, icp_a, f_ref_hz):
    """the pump's density averaged over the REF cycle, referred to the detector's input by Icp f_ref"""
    density = _density(freq_hz, average_a2hz, "pump average noise")
    scale = 1 / (_number("icp_a", icp_a) * _number("f_ref_hz", f_ref_hz)) ** 2
    return lambda f: density(f) * scale


def reference_source(floor_dbc_hz, f_ref_hz):
    """a flat phase-noise floor of the reference, as timing"""
    phase = 2 * 10 ** (float(floor_dbc_hz) / 10)
    timing = phase / (2 * math.pi * _number("f_ref_hz", f_ref_hz)) ** 2
    return lambda f: np.full_like(np.asarray(f, dtype=float), timing)


def edge_source(sigma_s, rate_hz):
    """independent jitter on each edge, white up to half the edge rate"""
    sigma = _number("sigma_s", sigma_s, positive=False)
    rate = _number("rate_hz", rate_hz)
    return lambda f: np.full_like(np.asarray(f, dtype=float), 2 * sigma**2 / rate)


# the loop's shaping and the integral
def shaping(transfer, where):
    if where == AT_INPUT:
        return lambda f: np.abs(transfer(f)) ** 2
    if where == IN_LOOP:
        return lambda f: np.abs(1 - transfer(f)) ** 2
    if where == AT_OUTPUT:
        return lambda f: np.ones_like(np.asarray(f, dtype=float))
    raise ValueError(f"unknown point of entry {where!r}")


def output_jitter(transfer, sources, band_hz=BAND_HZ, points=POINTS):
    """rms output jitter over the band, each source's own figure and share, and the output densities

    sources maps a name to (density, where), with density in s^2/Hz at its point of entry.
    """
    if not sources:
        raise ValueError("no noise source given")
    low, high = (float(edge) for edge in band_hz)
    if not 0 < low < high:
        raise ValueError(f"the band {band_hz} is not a rising pair of positive frequencies")
    freq = np.geomspace(low, high, int(points))
    densities = {}
    for name, (density, where) in sources.items():
        values = np.asarray(density(freq), dtype=float) * shaping(transfer, where)(freq)
        if values.shape != freq.shape or not np.all(np.isfinite(values)) or np.any(values < 0):
            raise ValueError(f"source {name} gives a density that is not finite and positive over the band")
        densities[name] = values
    variances = {name: float(TRAPEZOID(values, freq)) for name, values in densities.items()}
    total = sum(variances.values())
    if not total > 0:
        raise ValueError("the sources add up to no jitter")
    return {
        "rj_s": math.sqrt(total),
        "by_source_s": {name: math.sqrt(value) for name, value in variances.items()},
        "share": {name: value / total for name, value in variances.items()},
        "freq_hz": freq,
        "densities_s2": densities,
    }


def phase_noise_dbc(timing_s2, f_carrier_hz):
    """single-sideband phase noise at a carrier from a one-sided timing density"""
    timing = np.asarray(timing_s2, dtype=float)
    return 10 * np.log10(np.maximum((2 * math.pi * f_carrier_hz) ** 2 * timing / 2, 1e-300))
