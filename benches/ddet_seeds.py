import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import ngspice  # noqa: E402
from divider import SEEDS, seeded_preamble  # noqa: E402
from waveform import MeasurementError  # noqa: E402

MIDDLE = 64
CODES = 128
REF_PERIOD = 4e-9
REF_EDGE = 20e-12
SOURCE_OHMS = 100e3
SOURCE_FF = 100.0

# a probe starts from the operating point, with the latch in reset, and reads the first decision;
# CMP settles 150 ps after the REF edge at ss_cold
PROBE_EDGE = 0.1e-9
PROBE_READ = 0.35e-9

# bisections from the operating point, each range a half-width in mV about its centre
FIRST_RANGE_MV = 32.0
FIRST_PROBES = 9
CHOP_RANGE_MV = 2.5
CHOP_PROBES = 6
STEP_RANGE_MV = 3.0
STEP_PROBES = 6
STEP_GUESS_MV = 0.33
LEAST_STEP_CODES = 8
WIDER = 4.0
TRIES = 2

# a decision from the operating point reads up to 0.16 mV off the threshold of a running
# comparator, whose trim nodes and inputs carry the kickback of the decisions before, so the
# thresholds at the null code come from a slow ramp with the comparator running; the decisions of
# its lead-in are not read
RAMP_MV = 0.15
RAMP_MARGIN_MV = 0.3
LEAD_CYCLES = 2
CHATTER_DECISIONS = 4

# at -40 C some operating points need more newton iterations than the default, as in the ddet
# deck, because the latch's tail and the nodes between off devices are set by leakage alone
TRAN_OPTIONS = "option chgtol=1e-17 itl4=100 itl1=500 itl2=500"

# a latch that regenerates slowly from near balance can stop a run with a time step too small, as
# in the ddet deck at ss_cold; such a run is repeated once with the tighter truncation error
TIGHTER = " trtol=1"

# operating points by gmin stepping from the start; source stepping alone takes a fifth of the
# time at tt but fails at ss_cold and at some codes at ff_cold, so it serves only where gmin
# stepping meets a singular matrix, with this as its fallback
ROBUST_OPTIONS = ".options noopiter"
PROBE_OPTIONS = ".options noopiter gminsteps=0"

TRAN_STEP = "10p"
TRAN_LONGEST = "50p"


def decided_threshold(values, decisions, rising=True):
    """sig minus refs at which the decisions change, from each reading and its decision

    A decision of 1 means sig stands above the threshold. The threshold is the midpoint between
    the highest reading decided 0 and the lowest decided 1. On a ramp the first decision must be
    0 when it rises and 1 when it falls; a sequence that starts on the other side has its sense
    inverted and fails.
    """
    values = np.asarray(values, dtype=float)
    decisions = np.asarray(decisions)
    if values.ndim != 1 or values.shape != decisions.shape or values.size < 2:
        raise MeasurementError("readings and decisions must be equal lists of two or more")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("a reading is not finite")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise MeasurementError("a decision is neither 0 nor 1")
    low = values[decisions == 0]
    high = values[decisions == 1]
    if low.size == 0 or high.size == 0:
        side = "above" if low.size == 0 else "below"
        raise MeasurementError(f"every decision is {int(high.size > 0)}: the threshold lies {side} "
                               f"the readings {values.min() * 1e3:.3f} to {values.max() * 1e3:.3f} mV")
    first = decisions[np.argmin(values)] if rising is None else decisions[0]
    expected = 0 if rising in (True, None) else 1
    if first != expected:
        raise MeasurementError("the decisions change the wrong way: CMP has lost its sense")
    top, bottom = low.max(), high.min()
    if top > bottom:
        mixed = np.count_nonzero((values >= bottom) & (values <= top))
        if mixed > CHATTER_DECISIONS:
            raise MeasurementError(f"{mixed} decisions disagree between {bottom * 1e3:.3f} and "
                                   f"{top * 1e3:.3f} mV")
    return float((top + bottom) / 2)


def worst_of(values, names):
    """largest value and its name, refusing an empty or non-finite list"""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or values.size != len(names):
        raise MeasurementError("no values, or not one name for each value")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("a value is not finite")
    index = int(np.argmax(values))
    return float(values[index]), names[index]


def probe_lines(text, stage):
    """readings and decisions of the probe lines of one stage in a log"""
    pattern = re.compile(rf"^probe {stage} (\d+) (\S+) (\S+)\s*$", re.MULTILINE)
    rows = pattern.findall(text)
    if not rows:
        raise MeasurementError(f"no probe lines of stage {stage}")
    try:
        rows = [(int(index), float(value), float(cmp)) for index, value, cmp in rows]
    except ValueError as error:
        raise MeasurementError(f"probe line of stage {stage} garbled: {error}") from None
    if [row[0] for row in rows] != list(range(len(rows))):
        raise MeasurementError(f"probe lines of stage {stage} are missing or out of order")
    return [row[1] for row in rows], [row[2] for row in rows]


def levels(values, supply):
    """decisions from CMP voltages, refusing one between the rails"""
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasurementError("a CMP reading is not finite")
    if np.any((values > 0.2 * supply) & (values < 0.8 * supply)):
        raise MeasurementError("CMP is between the rails when read")
    return (values > supply / 2).astype(int)


def trim_sources(code, supply):
    bits = ngspice.bits(code, 7)
    return "\n".join(f"Vtrim{6 - index} TRIM{6 - index} 0 {supply * bit:g}" for index, bit in enumerate(bits))


def circuit(settings, preamble, code, chop, source, mismatch=1):
    supply = settings["vdd"]
    ohms = SOURCE_OHMS * settings["rscale"]
    farads = SOURCE_FF * 1e-15 * settings["cscale"]
    return f"""{preamble}
.param mm={mismatch}
Vdd VDD 0 {supply:g}
Ven EN 0 {supply:g}
Vchop CHOP 0 {supply * chop:g}
{trim_sources(code, supply)}
{source}
Rsig sigsource SIG {ohms:g}
Csig SIG 0 {farads:g}
Vrefs refssource 0 {supply / 2:g}
Rrefs refssource REFS {ohms:g}
Crefs REFS 0 {farads:g}
Cwsig SIG 0 {{cwire*cscale}}
Cwrefs REFS 0 {{cwire*cscale}}
Cwtrim VTRIM 0 {{cwire*cscale}}
Cwmid VMID 0 {{cwire*cscale}}
Cwenb ENB 0 {{cwire*cscale}}
Xcmp VDD 0 SIG REFS REF CHOP EN VTRIM VMID ENB CMP ddet_cmp
Xtrim VDD 0 ENB TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VTRIM VMID ddet_trim
Ccmp CMP 0 1f"""


def probe_reference(supply):
    return (f"Vref REF 0 PULSE(0 {supply:g} {PROBE_EDGE:.4e} {REF_EDGE:.4e} {REF_EDGE:.4e} "
            f"{REF_PERIOD / 2 - REF_EDGE:.4e} {REF_PERIOD:.4e})")


def probe_body(supply, echo):
    """one decision from the operating point at the sources as altered, echoed with echo"""
    return f"""  tran {TRAN_STEP} {PROBE_EDGE + PROBE_READ + REF_EDGE:.4e} 0 {TRAN_LONGEST}
  let difference = v(SIG) - v(REFS)
  meas tran reading find difference at={PROBE_EDGE:.4e}
  meas tran decision find v(CMP) at={PROBE_EDGE + PROBE_READ:.4e}
  echo "{echo}"
  let above = decision gt {supply / 2:.6e}"""


def code_lines(supply, code):
    """alter the trim sources to the code held in the control vector code"""
    lines = []
    for bit in range(6, -1, -1):
        lines.append(f"  let level = {supply:g} * (floor({code} / {2 ** bit}) - 2 * floor({code} / {2 ** (bit + 1)}))")
        lines.append(f"  alter vtrim{bit} dc = $&level")
    return "\n".join(lines)


def bisection_control(supply, stage, code, chop, centre, half_range, probes):
    """bisection of the threshold at a code; centre is a number or a control expression"""
    return f"""alter vchop dc = {supply * chop:g}
let trial = {code}
{code_lines(supply, "trial")}
let centre = {centre}
let edge = centre - {half_range:.6e}
set low = "$&edge"
let edge = centre + {half_range:.6e}
set high = "$&edge"
set index = 0
while $index < {probes}
  let middle = ($low + $high) / 2
  let level = {supply / 2:.6e} + middle
  alter vsig dc = $&level
{probe_body(supply, f"probe {stage} $index $&reading $&decision")}
  if above
    set high = "$&middle"
  else
    set low = "$&middle"
  end
  destroy all
  let next = $index + 1
  set index = "$&next"
end"""


def search_control(supply, stage, chop):
    """the logic's null search, one bit a decision from the MSB, sig and refs both at VDD/2"""
    return f"""alter vchop dc = {supply * chop:g}
alter vsig dc = {supply / 2:.6e}
set found = 0
set bit = {MIDDLE}
set index = 0
while $index < 7
  let trial = $found + $bit
{code_lines(supply, "trial")}
{probe_body(supply, f"search {stage} $index $&trial $&decision")}
  let vote = {"1 - above" if chop else "above"}
  if vote
    set found = "$&trial"
  end
  destroy all
  let next = $index + 1
  set index = "$&next"
  let next = $bit / 2
  set bit = "$&next"
end"""


def probe_deck(settings, preamble, stages, title, mismatch=1):
    """probes from the operating point, each reading the first decision after REF rises"""
    supply = settings["vdd"]
    source = f"Vsig sigsource 0 {supply / 2:g}\n{probe_reference(supply)}"
    return f"""* ddet comparator, {title}
{circuit(settings, preamble, MIDDLE, 0, source, mismatch)}
{ROBUST_OPTIONS}
.control
{TRAN_OPTIONS}
{chr(10).join(stages)}
echo DONE
.endc
.end
"""


def search_code(trials, decisions, chop):
    """the code that the null search ends on, checking that each trial follows from the votes"""
    if len(trials) != 7 or len(decisions) != 7:
        raise MeasurementError(f"the null search has {len(trials)} trials, not 7")
    found = 0
    for index, (trial, decision) in enumerate(zip(trials, decisions)):
        expected = found | (MIDDLE >> index)
        if trial != expected:
            raise MeasurementError(f"null search trial {index} is code {trial}, not {expected}")
        vote = 1 - decision if chop else decision
        if vote:
            found = trial
    return found


def search_lines(text, stage):
    """trial codes and decisions of the search lines of one stage in a log"""
    pattern = re.compile(rf"^search {stage} (\d+) (\S+) (\S+)\s*$", re.MULTILINE)
    rows = pattern.findall(text)
    try:
        rows = [(int(index), float(code), float(cmp)) for index, code, cmp in rows]
    except ValueError as error:
        raise MeasurementError(f"search line of stage {stage} garbled: {error}") from None
    if [row[0] for row in rows] != list(range(7)):
        raise MeasurementError(f"search lines of stage {stage} are missing or out of order")
    codes = [row[1] for row in rows]
    if any(code != int(code) for code in codes):
        raise MeasurementError(f"search of stage {stage} tried a code that is not whole")
    return [int(code) for code in codes], [row[2] for row in rows]


def ramp_deck(settings, preamble, code, chop, low, high, stage):
    """a slow rise of sig through low to high, one decision per REF period"""
    supply = settings["vdd"]
    tau = SOURCE_OHMS * SOURCE_FF * 1e-15 * settings["rscale"] * settings["cscale"]
    rate = RAMP_MV * 1e-3 / REF_PERIOD
    decisions = LEAD_CYCLES + int(np.ceil((high - low) / (RAMP_MV * 1e-3))) + 1
    first = REF_PERIOD / 4
    stop = first + (decisions - 1) * REF_PERIOD + PROBE_READ + REF_EDGE
    start = low - LEAD_CYCLES * RAMP_MV * 1e-3 - first * rate
    reference = (f"Vref REF 0 PULSE(0 {supply:g} {first:.4e} {REF_EDGE:.4e} {REF_EDGE:.4e} "
                 f"{REF_PERIOD / 2 - REF_EDGE:.4e} {REF_PERIOD:.4e})")
    source = (f"Vsig sigsource 0 PWL(0 {supply / 2 + start + tau * rate:.6e} "
              f"{stop:.4e} {supply / 2 + start + tau * rate + rate * stop:.6e})\n{reference}")
    reads = []
    for index in range(decisions):
        edge = first + index * REF_PERIOD
        reads.append(f"meas tran reading{index} find difference at={edge:.4e}")
        reads.append(f"meas tran decision{index} find v(CMP) at={edge + PROBE_READ:.4e}")
    return decisions, f"""* ddet comparator, ramp of stage {stage}
{circuit(settings, preamble, code, chop, source)}
.ic v(SIG)={supply / 2 + start:.6e}
.control
{TRAN_OPTIONS}
tran {TRAN_STEP} {stop:.4e} 0 {TRAN_LONGEST}
let difference = v(SIG) - v(REFS)
{chr(10).join(reads)}
echo DONE
.endc
.end
"""


def run(deck, name, folder=None):
    """simulate a deck, again with source stepping where gmin stepping met a singular matrix, and
    with a tighter truncation error where the step collapsed"""
    folder = Path(folder) if folder else ngspice.workdir()
    try:
        return ngspice.run(deck, name, folder)
    except ngspice.SimulationError as error:
        log = folder / f"{name}.log"
        text = (str(error) + (log.read_text() if log.is_file() else "")).lower()
        if "singular matrix" in text and ROBUST_OPTIONS in deck and PROBE_OPTIONS not in deck:
            return run(deck.replace(ROBUST_OPTIONS, PROBE_OPTIONS), name + "_source", folder)
        if "timestep too small" not in text or TIGHTER in deck:
            raise
    return run(deck.replace(TRAN_OPTIONS, TRAN_OPTIONS + TIGHTER), name + "_tighter", folder)


def ramp_readings(text, decisions):
    values = ngspice.measures(text)
    readings, levels_read = [], []
    for index in range(decisions):
        for name, store in ((f"reading{index}", readings), (f"decision{index}", levels_read)):
            if name not in values:
                raise MeasurementError(f"measure {name} missing from the ramp's log")
            store.append(values[name])
    return readings, levels_read


class Seed:
    def __init__(self, settings, seed):
        self.settings = settings
        self.seed = seed
        self.folder = ngspice.workdir() / f"seed{seed}"
        self.folder.mkdir(parents=True, exist_ok=True)
        self.preamble = seeded_preamble(seed, [])

    def fail(self, stage, error):
        return MeasurementError(f"seed {self.seed}, {stage}: {error}")

    def bisection(self, text, stage):
        values, cmp = probe_lines(text, stage)
        return decided_threshold(values, levels(cmp, self.settings["vdd"]), rising=None)

    def bisect(self, code, chop, centre, half_range, probes, stage):
        """threshold in V from probes from the operating point, widening a range that misses it"""
        supply = self.settings["vdd"]
        for attempt in range(TRIES):
            control = bisection_control(supply, stage, code, chop, f"{centre:.6e}", half_range, probes)
            deck = probe_deck(self.settings, self.preamble, [control], f"bisection {stage}")
            text = run(deck, f"{stage}_{attempt}", self.folder)
            try:
                return self.bisection(text, stage)
            except MeasurementError as error:
                if "every decision" not in str(error) or attempt == TRIES - 1:
                    raise self.fail(stage, error) from None
            half_range *= WIDER
            probes += 2

    def ramp(self, code, chop, centre, stage):
        """threshold in V on a slow rise with the comparator running, moved on where it misses"""
        margin = RAMP_MARGIN_MV * 1e-3
        for attempt in range(TRIES + 1):
            decisions, deck = ramp_deck(self.settings, self.preamble, code, chop, centre - margin,
                                        centre + margin, stage)
            text = run(deck, f"{stage}_{attempt}", self.folder)
            readings, cmp = ramp_readings(text, decisions)
            readings = readings[LEAD_CYCLES:]
            found = levels(cmp[LEAD_CYCLES:], self.settings["vdd"])
            try:
                return decided_threshold(readings, found)
            except MeasurementError as error:
                if "every decision" not in str(error) or attempt == TRIES:
                    raise self.fail(stage, error) from None
            centre += (2 * margin if found[0] == 0 else -2 * margin)
            margin *= 2

    def thresholds(self):
        supply = self.settings["vdd"]

        # both thresholds at code 64 and the null search in both CHOP states, in one run
        stages = [
            bisection_control(supply, "low", MIDDLE, 0, "0", FIRST_RANGE_MV * 1e-3, FIRST_PROBES),
            bisection_control(supply, "high", MIDDLE, 1, "-($low + $high) / 2", CHOP_RANGE_MV * 1e-3,
                              CHOP_PROBES),
            search_control(supply, "low", 0),
            search_control(supply, "high", 1),
        ]
        text = run(probe_deck(self.settings, self.preamble, stages, "thresholds at code 64 and the null "
                              "search"), "probes", self.folder)
        try:
            low = self.bisection(text, "low")
        except MeasurementError as error:
            raise self.fail("threshold at code 64, CHOP low", error) from None
        try:
            high = self.bisection(text, "high")
        except MeasurementError as error:
            if "every decision" not in str(error):
                raise self.fail("threshold at code 64, CHOP high", error) from None
            high = self.bisect(MIDDLE, 1, -low, WIDER * CHOP_RANGE_MV * 1e-3, CHOP_PROBES + 2, "high")
        found = []
        for chop, stage in enumerate(("low", "high")):
            trials, cmp = search_lines(text, stage)
            found.append(search_code(trials, levels(cmp, supply), chop))
        null = (found[0] + found[1] + 1) >> 1

        # step over at least 8 codes, towards the null
        moved = null if abs(null - MIDDLE) >= LEAST_STEP_CODES else (
            MIDDLE - LEAST_STEP_CODES if null < MIDDLE else MIDDLE + LEAST_STEP_CODES)
        predicted = low + STEP_GUESS_MV * 1e-3 * (moved - MIDDLE)
        step = (self.bisect(moved, 0, predicted, STEP_RANGE_MV * 1e-3, STEP_PROBES, f"step{moved}")
                - low) / (moved - MIDDLE)

        residual = (low + high) / 2
        null_low = self.ramp(null, 0, residual, f"ramplow{null}")
        null_high = self.ramp(null, 1, residual, f"ramphigh{null}")
        return {"seed": self.seed, "offset_mv": low * 1e3, "offset_chop_mv": high * 1e3,
                "trim_step_mv": step * 1e3, "null_trim": null, "search_codes": found,
                "null_mv": null_low * 1e3, "null_chop_mv": null_high * 1e3,
                "residual_pct": (null_low + null_high) / 2 / supply * 100}


def thresholds(settings, seeds=SEEDS, workers=1):
    """the comparator's CHOP thresholds at code 64, trim step, null code and the residual after
    chopping at the null, one dict for each seed, in the order of seeds"""
    if workers < 1:
        raise MeasurementError("at least one worker is needed")

    def measure(seed):
        return Seed(settings, seed).thresholds()

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(measure, seeds))


def trim_margin(result):
    """63 steps of the seed's own trim less the larger of its two thresholds at code 64"""
    return 63 * result["trim_step_mv"] - max(abs(result["offset_mv"]), abs(result["offset_chop_mv"]))


def report(results):
    """each seed's thresholds, then the worst residual and trim margin over the seeds and the
    offset's spread as figures"""
    for result in results:
        print(f"seed {result['seed']}: thresholds {result['offset_mv']:+.3f} and "
              f"{result['offset_chop_mv']:+.3f} mV at code 64, step {result['trim_step_mv']:.4f} mV, "
              f"null code {result['null_trim']}, thresholds {result['null_mv']:+.4f} and "
              f"{result['null_chop_mv']:+.4f} mV there, residual {result['residual_pct']:+.4f}%")

    names = [f"seed {result['seed']}" for result in results]
    residual, residual_at = worst_of([abs(result["residual_pct"]) for result in results], names)
    shortfall, margin_at = worst_of([-trim_margin(result) for result in results], names)
    offsets = np.array([result["offset_mv"] for result in results])
    print(f"residual set by {residual_at}, trim margin by {margin_at}")
    print(f"offset_sigma_mv = {np.std(offsets, ddof=1):.3f}")
    print(f"offset_worst_mv = {offsets[np.argmax(np.abs(offsets))]:.3f}")
    print(f"trim_step_min_mv = {min(result['trim_step_mv'] for result in results):.4f}")
    print(f"threshold_err_pct = {residual:.4f}")
    print(f"trim_margin_mv = {-shortfall:.3f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--workers", type=int, default=1,
                        help="seeds simulated at once, each ngspice on one thread")
    arguments = parser.parse_args()
    settings = ngspice.corner()
    started = ngspice.cpu_seconds()

    results = thresholds(settings, SEEDS, arguments.workers)
    report(results)
    print(f"ddet_seeds cpu: {ngspice.cpu_seconds() - started:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, MeasurementError) as error:
        print(f"ddet_seeds: {error}", file=sys.stderr)
        print(f"cpu time: {ngspice.cpu_seconds():.0f} s")
        sys.exit(1)
