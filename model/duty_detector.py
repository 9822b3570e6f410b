import json
import math
import random
from pathlib import Path

OUTPUTS = ("cki", "ckib", "ckq", "ckqb")
OUTPUT_FIGURES = ("duty0_pct", "step_first_ps", "step_last_ps")
COMPARATOR_FIGURES = ("offset_mv", "offset_chop_mv", "trim_step_mv", "noise_mv")
CODES = 64
TRIM_MIDDLE = 64


class DetectorError(ValueError):
    pass


def figure(table, name, where):
    try:
        value = float(table[name])
    except KeyError:
        raise DetectorError(f"missing figure {name} of {where}") from None
    except (TypeError, ValueError):
        raise DetectorError(f"figure {name} of {where} is not a number: {table[name]!r}") from None
    if not math.isfinite(value):
        raise DetectorError(f"figure {name} of {where} is not finite")
    return value


def load_figures(source):
    """Detector figures from a dict or a JSON file, checked for every figure the model reads."""
    if isinstance(source, (str, Path)):
        try:
            source = json.loads(Path(source).read_text())
        except (OSError, ValueError) as error:
            raise DetectorError(f"cannot read detector figures {source}: {error}") from None
    if not isinstance(source, dict):
        raise DetectorError("detector figures are not a table")
    for section in ("outputs", "comparator"):
        if not isinstance(source.get(section), dict):
            raise DetectorError(f"missing section {section} of the detector figures")
    figures = {"outputs": {}, "comparator": {}}
    for output in OUTPUTS:
        table = source["outputs"].get(output)
        if not isinstance(table, dict):
            raise DetectorError(f"missing output {output} of the detector figures")
        figures["outputs"][output] = {name: figure(table, name, output) for name in OUTPUT_FIGURES}
        figures["outputs"][output]["offset_uv"] = float(table.get("offset_uv", 0.0))
    for name in COMPARATOR_FIGURES:
        figures["comparator"][name] = figure(source["comparator"], name, "the comparator")
    for name in ("vdd_v", "f_out_hz", "tau_s", "ref_tau_s", "ref_period_s"):
        figures[name] = figure(source, name, "the detector")
    if figures["tau_s"] <= 0 or figures["ref_tau_s"] <= 0 or figures["ref_period_s"] <= 0:
        raise DetectorError("time constants and the REF period must be positive")
    return figures


class DutyDetector:
    """ddet and the four adjusters as seen by the logic, one decision per REF cycle.

    Each output's mean is VDD times its duty plus its own offset, through a first-order filter.
    The duty here (duty0_pct, step_first_ps, step_last_ps) is the filter input's mean over VDD,
    which the divider bench takes from each seed's waveform, and not the duty at mid-rail.
    The reference filter charges to VDD/2 once EN rises. CMP is high when sig minus refs, with
    Gaussian noise, lies above the threshold of the CHOP state: offset_mv + trim step x (TRIM - 64)
    with CHOP low, offset_chop_mv - trim step x (TRIM - 64) with CHOP high. ZERO puts the
    reference on sig.
    """

    def __init__(self, figures, seed=1):
        self.figures = load_figures(figures)
        self.vdd = self.figures["vdd_v"]
        self.period = self.figures["ref_period_s"]
        self.random = random.Random(seed)
        self.offset_v = self.figures["comparator"]["offset_mv"] * 1e-3
        self.offset_chop_v = self.figures["comparator"]["offset_chop_mv"] * 1e-3
        self.trim_step_v = self.figures["comparator"]["trim_step_mv"] * 1e-3
        self.noise_v = self.figures["comparator"]["noise_mv"] * 1e-3
        self.duty_shift = {output: 0.0 for output in OUTPUTS}
        self.duty_table = {output: self.code_duties(output) for output in OUTPUTS}
        self.codes = {output: 0 for output in OUTPUTS}
        self.filtered = {output: self.mean(output, 0) for output in OUTPUTS}
        self.reference = 0.0
        self.enabled = False

    def code_duties(self, output):
        """Duty cycle at each code, the step growing linearly from the first to the last."""
        table = self.figures["outputs"][output]
        first, last = table["step_first_ps"], table["step_last_ps"]
        duties = [table["duty0_pct"] / 100]
        for step in range(CODES - 1):
            step_s = (first + (last - first) * step / (CODES - 2)) * 1e-12
            duties.append(duties[-1] - step_s * self.figures["f_out_hz"])
        return duties

    def duty(self, output, code):
        """Duty cycle of an output at a code, as a fraction."""
        code = int(code)
        if not 0 <= code < CODES:
            raise DetectorError(f"code {code} outside 0 to {CODES - 1}")
        return self.duty_table[output][code] + self.duty_shift[output]

    def mean(self, output, code):
        return self.vdd * self.duty(output, code) + self.figures["outputs"][output]["offset_uv"] * 1e-6

    def crossing(self, output):
        """Fractional code at which the output's mean meets VDD/2, or None outside the range."""
        target = self.vdd / 2
        means = [self.mean(output, code) for code in range(CODES)]
        for code in range(CODES - 1):
            high, low = means[code], means[code + 1]
            if high >= target >= low:
                return code + (high - target) / (high - low)
        return None

    def threshold(self, trim, chop=0):
        """Threshold of sig minus refs at a trim code in one CHOP state, in volts."""
        shift = self.trim_step_v * (int(trim) - TRIM_MIDDLE)
        return self.offset_chop_v - shift if chop else self.offset_v + shift

    def shift_core_offset(self, volts):
        """Move the comparator's own offset, which CHOP cancels, by volts."""
        self.offset_v += volts
        self.offset_chop_v -= volts

    def step(self, codes, enabled):
        """Advance the filters by one REF period with the codes and EN of that period."""
        keep = math.exp(-self.period / self.figures["tau_s"])
        for output in OUTPUTS:
            target = self.mean(output, codes[output])
            self.filtered[output] = target + (self.filtered[output] - target) * keep
        self.codes = dict(codes)
        keep = math.exp(-self.period / self.figures["ref_tau_s"])
        target = self.vdd / 2 if enabled else 0.0
        self.reference = target + (self.reference - target) * keep
        self.enabled = bool(enabled)

    def decide(self, select, chop, zero, trim):
        """CMP after a rising REF edge, with the controls held through that edge."""
        if not self.enabled:
            return 0
        sig = self.reference if zero else self.filtered[OUTPUTS[int(select)]]
        noise = self.random.gauss(0.0, self.noise_v) if self.noise_v > 0 else 0.0
        return int(sig - self.reference + noise > self.threshold(trim, chop))
