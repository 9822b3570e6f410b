import re
import sys
from pathlib import Path

import numpy as np

DECK = Path(__file__).resolve().parent / "ddet.sp"

PERIOD = 500e-12
EDGE = 30e-12
SHIFT = 50e-12
DRIVER = 1.5e3
LOAD = 20e-15
FIRST_R, FIRST_C = 73e3, 1e-12
SECOND_R, SECOND_C = 100e3, 100e-15

# rising edge of each output after t = 0, as the deck's sources place them
OUTPUTS = {"cki": SHIFT, "ckib": SHIFT + PERIOD / 2, "ckq": SHIFT + PERIOD / 4,
           "ckqb": SHIFT + 3 * PERIOD / 4}


def source(times, rise_at, period=PERIOD, edge=EDGE):
    """a 0 to 1 trapezoid of 50% duty, measured at mid-swing, rising at rise_at"""
    high = period / 2 - edge
    phase = np.mod(times - rise_at, period)
    return np.where(phase < edge, phase / edge,
                    np.where(phase < edge + high, 1.0,
                             np.where(phase < 2 * edge + high, 1.0 - (phase - edge - high) / edge, 0.0)))


def start(rise_at, rscale=1.0, cscale=1.0, points=1 << 14, harmonics=4000):
    """deviation from the mean at t = 0 of the driver node and both filter nodes, per volt of swing"""
    times = np.arange(points) * PERIOD / points
    spectrum = np.fft.rfft(source(times, rise_at)) / points
    s = 2j * np.pi * np.arange(len(spectrum)) / PERIOD
    s[0] = 1e-30
    second = 1 / (s * SECOND_C * cscale)
    first = 1 / (s * FIRST_C * cscale + 1 / (SECOND_R * rscale + second))
    driver = 1 / (s * LOAD + 1 / (FIRST_R * rscale + first))
    to_driver = driver / (DRIVER + driver)
    to_first = to_driver * first / (FIRST_R * rscale + first)
    to_second = to_first * second / (SECOND_R * rscale + second)
    result = {}
    for name, gain in (("driver", to_driver), ("first", to_first), ("second", to_second)):
        wave = spectrum * gain
        result[name] = 2 * np.sum(wave[1:harmonics].real)
    return result


def deck_values(text):
    """the deviations written in the deck's .ic lines, per output and node"""
    values = {}
    pattern = r"v\((?:xd\.)?(\w+)\)=\{(?:vdd\*\(duty([-+][\d.e-]+)\)|duty\*vdd([-+][\d.e-]+)\*scale)"
    for match in re.finditer(pattern, text):
        node, driver, filtered = match.groups()
        values[node] = float(driver if driver is not None else filtered)
    return values


def main():
    for name, rise_at in OUTPUTS.items():
        values = start(rise_at)
        print(f"{name}: driver {values['driver']:+.6f}, first {values['first']:+.5e}, "
              f"second {values['second']:+.3e} per volt")
    return 0


if __name__ == "__main__":
    sys.exit(main())
