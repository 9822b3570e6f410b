import json
import random
from pathlib import Path

from model.duty_detector import OUTPUTS, DutyDetector
from tb.test_logic import Checks, case

HALF_PS = 2000
CMP_DELAY_PS = 300
RESET_DELAY_PS = 1000
CALIBRATION_LIMIT = 16000

# register offsets of rtl/dcc.sv
ADDR_CONTROL = 0
ADDR_CODES_I = 3
ADDR_CODES_Q = 4
ADDR_STATUS = 5

CAL_EN = 1
TRACK_EN = 2
RECALIBRATE = 8
DEAD_BAND = 2
DEAD_BAND_SHIFT = 4
CONTROL_RESET = CAL_EN | TRACK_EN | DEAD_BAND << DEAD_BAND_SHIFT

PORTS = {
    "ddet_en": 1, "sel": 2, "chop": 1, "zero": 1, "trim": 7,
    "code_i": 6, "code_ib": 6, "code_q": 6, "code_qb": 6, "done": 1, "fail": 1, "reg_rdata": 16,
}
CODE_PORTS = dict(zip(OUTPUTS, ("code_i", "code_ib", "code_q", "code_qb")))
RESET_LEVELS = {"ddet_en": 0, "sel": 0, "chop": 0, "zero": 0, "trim": 64,
                "code_i": 0, "code_ib": 0, "code_q": 0, "code_qb": 0, "done": 0, "fail": 0}


class Bench:
    """The dcc module on its own, with the detector model answering on dcc's CMP input."""

    def __init__(self, dut, detector):
        self.dut = dut
        self.handles = {name: getattr(dut, name) for name in PORTS}
        self.detector = detector
        self.levels = {}
        self.held = None
        self.unknown_seen = 0
        self.cycles = 0
        self.clock = None
        self.watch = []
        self.dead_band = DEAD_BAND

    def sample(self):
        levels = {}
        unknown = 0
        for name, handle in self.handles.items():
            value = handle.value
            try:
                levels[name] = value.to_unsigned() if PORTS[name] > 1 else int(value)
            except ValueError:
                unknown += sum(bit not in "01" for bit in str(value))
                levels[name] = None
        self.levels = levels
        self.unknown_seen += unknown
        return levels

    def codes(self, levels=None):
        levels = levels or self.levels
        return {output: levels[port] for output, port in CODE_PORTS.items()}

    def start(self):
        from cocotb.clock import Clock

        dut = self.dut
        dut.rst_n.value = 0
        dut.lock.value = 0
        dut.cmp.value = 0
        dut.reg_write.value = 0
        dut.reg_addr.value = ADDR_STATUS
        dut.reg_wdata.value = 0
        self.clock = Clock(dut.ref_clk, 2 * HALF_PS, unit="ps", impl="gpi")
        self.clock.start(start_high=False)

    def stop_ref(self):
        self.clock.stop()
        self.held = None

    def start_ref(self):
        self.clock.start(start_high=False)

    async def cycle(self, count=1):
        """Run to CMP_DELAY_PS after the next rising REF edge, answering that edge's decision on CMP."""
        from cocotb.triggers import RisingEdge, Timer

        for _ in range(count):
            await RisingEdge(self.dut.ref_clk)
            held = self.held
            await Timer(CMP_DELAY_PS, unit="ps")
            if held is not None and None not in self.codes(held).values():
                self.detector.step(self.codes(held), held["ddet_en"])
                self.dut.cmp.value = self.detector.decide(held["sel"], held["chop"], held["zero"], held["trim"])
            self.held = dict(self.sample())
            self.cycles += 1
            for hook in self.watch:
                hook(self)

    async def release(self, cycles=2):
        await self.cycle(cycles)
        self.dut.rst_n.value = 1
        await self.cycle(3)

    async def write(self, address, data):
        dut = self.dut
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        dut.reg_write.value = 1
        await self.cycle(1)
        dut.reg_write.value = 0
        dut.reg_addr.value = ADDR_STATUS

    async def read(self, address):
        from cocotb.triggers import Timer

        self.dut.reg_addr.value = address
        await Timer(1, unit="ps")
        bits = str(self.dut.reg_rdata.value)
        self.dut.reg_addr.value = ADDR_STATUS
        return None if any(bit not in "01" for bit in bits) else int(bits, 2)

    async def run_until(self, condition, limit):
        for count in range(1, limit + 1):
            await self.cycle()
            if condition(self):
                return count
        return None


def code_errors(bench):
    """Distance of each output's code from its crossing, in codes, None where out of range."""
    errors = {}
    for output, code in bench.codes().items():
        crossing = bench.detector.crossing(output)
        errors[output] = None if crossing is None or code is None else code - crossing
    return errors


def within_one_step(errors, outputs=OUTPUTS):
    return all(errors[output] is not None and abs(errors[output]) <= 1.0 for output in outputs)


def describe(errors):
    return ", ".join(f"{output} {'none' if error is None else f'{error:+.2f}'}" for output, error in errors.items())


def trim_error(bench):
    """Half the difference of the two CHOP thresholds at the stored trim, in trim steps."""
    detector = bench.detector
    trim = stored_trim(bench)
    return (detector.threshold(trim, 0) - detector.threshold(trim, 1)) / 2 / detector.trim_step_v


def stored_trim(bench):
    """The null, which the trim output carries outside the output windows of tracking."""
    levels = bench.levels
    if levels["ddet_en"] == 1 and levels["zero"] == 0 and levels["done"] == 1:
        return levels["trim"] - bench.dead_band
    return levels["trim"]


def done(bench):
    return bench.levels["done"] == 1


async def calibrated(dut, config, checks, control=CONTROL_RESET, detector=None):
    bench = Bench(dut, detector or DutyDetector(config["figures_file"], seed=config["seed"]))
    bench.dead_band = control >> DEAD_BAND_SHIFT & 0xF
    bench.start()
    await bench.release()
    if control != CONTROL_RESET:
        await bench.write(ADDR_CONTROL, control)
    await bench.cycle(10)
    dut.lock.value = 1
    cycles = await bench.run_until(done, CALIBRATION_LIMIT)
    checks.check("dcc_done rises", cycles is not None, f"no DCC_DONE within {CALIBRATION_LIMIT} cycles")
    checks.info["cycles"] = cycles
    return bench, cycles


def check_codes(bench, checks, outputs=OUTPUTS, label="codes within one step"):
    errors = code_errors(bench)
    checks.check(label, within_one_step(errors, outputs), describe(errors))
    return errors


async def check_registers(bench, checks):
    codes_i = await bench.read(ADDR_CODES_I)
    codes_q = await bench.read(ADDR_CODES_Q)
    status = await bench.read(ADDR_STATUS)
    levels = dict(bench.levels, trim=stored_trim(bench))
    read = None if None in (codes_i, codes_q, status) else {
        "code_i": codes_i & 0x3F, "code_ib": codes_i >> 8 & 0x3F,
        "code_q": codes_q & 0x3F, "code_qb": codes_q >> 8 & 0x3F,
        "trim": status & 0x7F, "done": status >> 7 & 1, "fail": status >> 8 & 1,
    }
    mismatches = ["unknown read"] if read is None else [
        f"{name} reads {value}, output {levels[name]}" for name, value in read.items() if levels[name] != value]
    checks.check("registers match outputs", not mismatches, "; ".join(mismatches))


# calibration from reset with the reset values, so tracking follows
@case
async def dcc_calibrate(dut, config, checks):
    bench, cycles = await calibrated(dut, config, checks)
    if cycles is None:
        return
    await bench.cycle(2)
    errors = check_codes(bench, checks)
    trim = trim_error(bench)
    checks.check("trim within one step", abs(trim) <= 1.0, f"CHOP thresholds {2 * trim:+.2f} trim steps apart")
    checks.check("dcc_fail low", bench.levels["fail"] == 0, f"DCC_FAIL {bench.levels['fail']}")
    checks.check("detector on for tracking", bench.levels["ddet_en"] == 1, f"ddet_en {bench.levels['ddet_en']}")
    await check_registers(bench, checks)
    text = f"DCC_DONE after {cycles} cycles, code minus crossing {describe(errors)}, trim {stored_trim(bench)}"
    if "restart_cycles" in config:
        text += await restart(dut, bench, checks, config)
    if "drift_cycles" in config:
        text += await tracked(bench, checks, config)
    checks.info["text"] = text


async def restart(dut, bench, checks, config):
    """LOCK low and high again, as at a restart or a ratio change, after the calibration.

    A calibration starts only with DCC_DONE low, so DCC_DONE held high shows that none ran.
    """
    before = bench.codes()
    finished = []
    enabled = []
    bench.watch.append(lambda bench: finished.append(bench.levels["done"]))
    bench.watch.append(lambda bench: enabled.append(bench.levels["ddet_en"]))
    dut.lock.value = 0
    await bench.cycle(config["restart_cycles"])
    stopped = enabled[-1] == 0
    dut.lock.value = 1
    await bench.cycle(config["after_cycles"])
    after = bench.codes()
    checks.check("codes kept through a restart", after == before, f"{before} before, {after} after")
    checks.check("no new calibration", all(finished), f"DCC_DONE low {len(finished) - sum(finished)} cycles")
    checks.check("detector off without LOCK", stopped, "ddet_en high with LOCK low")
    checks.check("tracking again after LOCK", bench.levels["ddet_en"] == 1, "ddet_en low")
    bench.watch.clear()
    return f", codes kept through LOCK low for {config['restart_cycles']} cycles"


# calibration alone, its codes read back by the divider bench
async def calibrated_codes(dut, config, checks):
    bench, cycles = await calibrated(dut, config, checks)
    if cycles is None:
        return bench
    await bench.cycle(2)
    checks.check("dcc_fail low", bench.levels["fail"] == 0, f"DCC_FAIL {bench.levels['fail']}")
    checks.info["codes"] = bench.codes()
    checks.info["trim"] = bench.levels["trim"]
    return bench


@case
async def dcc_codes(dut, config, checks):
    await calibrated_codes(dut, config, checks)


# several seeds in one simulation, each from reset
@case
async def dcc_codes_seeds(dut, config, checks):
    from cocotb.triggers import Timer

    checks.info["runs"] = []
    for run in config["runs"]:
        seed_checks = Checks(run)
        bench = await calibrated_codes(dut, run, seed_checks)
        checks.info["runs"].append({"seed": run["seed"], "checks": seed_checks.items, "info": seed_checks.info})
        bench.stop_ref()
        await Timer(4 * HALF_PS, unit="ps")
    checks.check("every seed run", len(checks.info["runs"]) == len(config["runs"]),
                 f"{len(checks.info['runs'])} of {len(config['runs'])}")


# an output beyond the adjuster's range
@case
async def dcc_full_scale(dut, config, checks):
    bench, cycles = await calibrated(dut, config, checks)
    if cycles is None:
        return
    await bench.cycle(2)
    status = await bench.read(ADDR_STATUS)
    checks.check("dcc_fail high", bench.levels["fail"] == 1, f"DCC_FAIL {bench.levels['fail']}")
    mask = None if status is None else status >> 9 & 0x1F
    checks.check("failed output named", mask == 0b10000, f"fail mask {mask}")
    checks.check("full-scale code", bench.levels["code_qb"] == 63, f"CKQB code {bench.levels['code_qb']}")
    errors = check_codes(bench, checks, outputs=OUTPUTS[:3], label="other codes within one step")
    checks.info["text"] = f"DCC_FAIL {bench.levels['fail']}, CKQB code {bench.levels['code_qb']}, {describe(errors)}"


# slow drift of duty or offset under tracking
async def drift(bench, checks, config):
    per_cycle = config["cycles_per_step"]
    duty_step = config.get("duty_drift_pct", 0.0) / 100 / per_cycle
    offset_step = config.get("offset_drift_mv", 0.0) * 1e-3 / per_cycle
    worst = {output: 0.0 for output in OUTPUTS}
    detector = bench.detector
    for index in range(config["drift_cycles"]):
        detector.duty_shift["cki"] += duty_step
        detector.shift_core_offset(offset_step)
        await bench.cycle()
        if index >= config["lag_cycles"] and index % 50 == 0:
            for output, error in code_errors(bench).items():
                worst[output] = max(worst[output], abs(error) if error is not None else 99.0)
    return worst


async def tracked(bench, checks, config):
    """Duty drift on CKI and offset drift on the comparator under tracking."""
    start = bench.levels["code_i"]
    worst = await drift(bench, checks, config)
    errors = check_codes(bench, checks, label="codes within one step at the end of the drift")
    lagged = {output: error for output, error in worst.items() if error > config["lag_steps"]}
    checks.check(f"codes within {config['lag_steps']} steps during the drift", not lagged,
                 ", ".join(f"{output} {error:.2f}" for output, error in lagged.items()))
    trim = trim_error(bench)
    checks.check("trim within one step at the end of the drift", abs(trim) <= 1.0,
                 f"threshold {trim:+.2f} trim steps")
    return (f", drift: CKI {start} to {bench.levels['code_i']}, trim {bench.levels['trim']}, "
            f"worst {max(worst.values()):.2f} steps, end {describe(errors)}")


def searching_ckib(bench):
    return bench.levels["sel"] == 1 and bench.levels["zero"] == 0 and bench.levels["ddet_en"] == 1


def nulling(bench):
    return bench.levels["zero"] == 1 and bench.levels["ddet_en"] == 1


# reset during the search of an output
@case
async def dcc_reset(dut, config, checks):
    from cocotb.triggers import Timer

    bench = Bench(dut, DutyDetector(config["figures_file"], seed=config["seed"]))
    bench.start()
    await bench.release()
    dut.lock.value = 1
    searching = await bench.run_until(searching_ckib, CALIBRATION_LIMIT)
    if not checks.check("search of CKIB starts", searching is not None, "sel never reached 1"):
        return
    await bench.cycle(config["search_cycles"])
    trial = bench.levels["code_ib"]
    code_i = bench.levels["code_i"]
    unknown = bench.unknown_seen

    # reset between edges, levels read before any edge
    await Timer(RESET_DELAY_PS, unit="ps")
    dut.rst_n.value = 0
    await Timer(1, unit="ps")
    reset_levels = dict(bench.sample())
    wrong = {name: reset_levels[name] for name, value in RESET_LEVELS.items() if reset_levels[name] != value}
    checks.check("reset values", not wrong, str(wrong))
    await bench.cycle(config["reset_cycles"])
    control = await bench.read(ADDR_CONTROL)
    checks.check("control register reset", control == CONTROL_RESET, f"DCC_CONTROL {control}")
    dut.rst_n.value = 1

    restarted = await bench.run_until(nulling, config["after_cycles"])
    checks.check("calibration starts again", restarted is not None, "no null of the comparator after the reset")
    held = {name: bench.levels[name] for name in ("code_i", "code_ib", "code_q", "code_qb", "done", "fail")}
    checks.check("codes stay at reset values", not any(held.values()), str(held))
    checks.check("outputs known", bench.unknown_seen == unknown, f"{bench.unknown_seen - unknown} unknown bits")
    checks.info["text"] = (f"reset at CKIB trial code {trial} with CKI at {code_i}, "
                           f"null again {restarted} cycles after release")


# offsets of the comparator that CHOP cancels, each calibrated from reset
# Each run also moves every crossing to a drawn code, so that the codes sample every place in a
# step and the searches take every path.
def sweep_offsets(config):
    if "offsets_mv" in config:
        return [float(offset) for offset in config["offsets_mv"]]
    draw = random.Random(config["offset_seed"])
    span = config["offset_span_mv"]
    return [round(draw.uniform(-span, span), 3) for _ in range(config["offsets"])]


def duty_between(detector, output, place):
    code = min(int(place), 62)
    fraction = place - code
    return detector.duty(output, code) * (1 - fraction) + detector.duty(output, code + 1) * fraction


def move_crossings(detector, draw, low, high):
    for output in OUTPUTS:
        target = draw.uniform(low, high)
        detector.duty_shift[output] = (duty_between(detector, output, detector.crossing(output))
                                       - duty_between(detector, output, target))


@case
async def dcc_offset_sweep(dut, config, checks):
    from cocotb.triggers import Timer

    figures = json.loads(Path(config["figures_file"]).read_text())
    offsets = sweep_offsets(config)
    draw = random.Random(config.get("offset_seed", 0) + 1)
    errors = []
    lost = []
    for index, offset in enumerate(offsets):
        figures["comparator"].update(offset_mv=offset, offset_chop_mv=-offset)
        run_checks = Checks(config)
        detector = DutyDetector(figures, seed=config["seed"] + index)
        move_crossings(detector, draw, *config["crossings"])
        bench, cycles = await calibrated(dut, config, run_checks, detector=detector)
        if cycles is not None:
            await bench.cycle(2)
            if bench.levels["fail"] != 0:
                lost.append(f"{offset:+.3f} mV: DCC_FAIL")
            for output, error in code_errors(bench).items():
                if error is None:
                    lost.append(f"{offset:+.3f} mV: {output} out of range")
                else:
                    errors.append((error, offset, output))
        else:
            lost.append(f"{offset:+.3f} mV: no DCC_DONE")
        bench.stop_ref()
        await Timer(4 * HALF_PS, unit="ps")

    checks.check("every offset calibrated", not lost, "; ".join(lost))
    if not checks.check("codes measured", len(errors) == len(OUTPUTS) * len(offsets), f"{len(errors)} codes"):
        return
    mean = sum(error for error, _, _ in errors) / len(errors)
    worst, worst_offset, worst_output = max(errors, key=lambda item: abs(item[0]))
    mean_magnitude = sum(abs(error) for error, _, _ in errors) / len(errors)
    over_half = sum(abs(error) > 0.5 for error, _, _ in errors)
    checks.check(f"mean code error within {config['mean_steps']} step", abs(mean) <= config["mean_steps"],
                 f"{mean:+.3f} steps")
    checks.check(f"worst code error within {config['worst_steps']} step", abs(worst) <= config["worst_steps"],
                 f"{worst:+.3f} steps at {worst_output.upper()}, {worst_offset:+.3f} mV")
    checks.info.update(mean_steps=mean, worst_steps=worst, mean_magnitude_steps=mean_magnitude, over_half=over_half)
    checks.info["text"] = (f"{len(offsets)} offsets from {min(offsets):+.2f} to {max(offsets):+.2f} mV, "
                           f"{len(errors)} codes: mean error {mean:+.3f}, mean magnitude {mean_magnitude:.3f}, "
                           f"worst {worst:+.3f} steps ({worst_output.upper()} at {worst_offset:+.3f} mV), "
                           f"{over_half} over half a step")


# tracking with nothing drifting
def visit_counter(counts, moves):
    last = {"window": None, "codes": None}

    def watch(bench):
        levels = bench.levels
        window = levels["sel"] if levels["ddet_en"] == 1 and levels["zero"] == 0 else None
        if window is not None and window != last["window"]:
            counts[OUTPUTS[window]] += 1
        last["window"] = window
        codes = bench.codes()
        if last["codes"] is not None:
            for output in OUTPUTS:
                if codes[output] != last["codes"][output]:
                    moves[output] += 1
        last["codes"] = codes

    return watch


@case
async def dcc_idle(dut, config, checks):
    bench, cycles = await calibrated(dut, config, checks)
    if cycles is None:
        return
    start = bench.codes()
    counts = {output: 0 for output in OUTPUTS}
    moves = {output: 0 for output in OUTPUTS}
    bench.watch.append(visit_counter(counts, moves))
    limit = config["visits"] * config["round_cycles"] + config["round_cycles"]
    visited = await bench.run_until(lambda bench: min(counts.values()) >= config["visits"], limit)
    checks.check(f"{config['visits']} visits of every output", visited is not None, str(counts))
    over = {output: count for output, count in moves.items() if count > config["max_moves"]}
    checks.check(f"at most {config['max_moves']} moves an output", not over, str(over))
    errors = check_codes(bench, checks, label="codes within one step at the end")
    checks.info["moves"] = moves
    checks.info["text"] = (f"codes {list(start.values())} after calibration, moves "
                           + ", ".join(f"{output} {count}" for output, count in moves.items())
                           + f" in {min(counts.values())} visits each, end {describe(errors)}")


# the recalibration strobe written alone
@case
async def dcc_recalibrate(dut, config, checks):
    bench, cycles = await calibrated(dut, config, checks)
    if cycles is None:
        return
    await bench.cycle(config["tracking_cycles"])
    texts = []
    for label, control in (("tracking", CONTROL_RESET), ("calibration disabled", CONTROL_RESET & ~CAL_EN)):
        if control != CONTROL_RESET:
            await bench.write(ADDR_CONTROL, control)
            await bench.cycle(config["tracking_cycles"])
        await bench.write(ADDR_CONTROL, RECALIBRATE)
        cleared = await bench.run_until(lambda bench: bench.levels["done"] == 0, 3)
        checks.check(f"dcc_done cleared ({label})", cleared is not None, "DCC_DONE stayed high")
        again = await bench.run_until(done, CALIBRATION_LIMIT)
        if not checks.check(f"dcc_done returns ({label})", again is not None,
                            f"no DCC_DONE within {CALIBRATION_LIMIT} cycles of the strobe"):
            return
        await bench.cycle(2)
        read = await bench.read(ADDR_CONTROL)
        expected = control | CAL_EN
        checks.check(f"strobe sets only the enable ({label})", read == expected,
                     f"DCC_CONTROL reads {read}, expected {expected}")
        errors = check_codes(bench, checks, label=f"codes within one step ({label})")
        texts.append(f"{label}: DCC_DONE {again} cycles after the strobe, {describe(errors)}")
    checks.info["text"] = "; ".join(texts)


# REF lost with its first edge back at several phases against the watchdog's clear of LOCK
def store_edges(bench, lock_cycle):
    """Cycles from LOCK to the edges that store CKI's code and the last code, found on a clean run."""
    edges = {}

    def watch(bench):
        levels = bench.levels
        if "cki" not in edges and levels["sel"] == 1 and levels["zero"] == 0:
            edges["cki"] = bench.cycles - lock_cycle
        if "last" not in edges and levels["done"] == 1:
            edges["last"] = bench.cycles - lock_cycle

    return edges, watch


def stored_sane(bench):
    """Each code at 0, its reset value, or within one step of its crossing."""
    wrong = {}
    for output, error in code_errors(bench).items():
        code = bench.codes()[output]
        if code != 0 and (error is None or abs(error) > 1.0):
            wrong[output] = code
    return wrong


async def lose_ref(dut, config, checks, store, phase_ps):
    from cocotb import start_soon
    from cocotb.triggers import Timer

    bench = Bench(dut, DutyDetector(config["figures_file"], seed=config["seed"]))
    bench.start()
    await bench.release()
    await bench.cycle(10)
    dut.lock.value = 1
    await bench.cycle(store - 1)

    # REF held high, LOCK cleared 40 ns later, the first edge back phase_ps after the clear
    bench.stop_ref()

    async def clear():
        await Timer(config["clear_ps"], unit="ps")
        dut.lock.value = 0

    start_soon(clear())
    back = config["clear_ps"] + phase_ps
    await Timer(back - HALF_PS, unit="ps")
    bench.start_ref()
    await bench.cycle(config["relock_cycles"])
    label = f"{phase_ps:+d} ps"
    wrong = stored_sane(bench)
    checks.check(f"no corrupted code ({label})", not wrong, str(wrong))
    finished = bench.levels["done"] == 1
    if finished:
        checks.check(f"dcc_done only with every code ({label})", 0 not in bench.codes().values(), str(bench.codes()))
    checks.check(f"detector off ({label})", bench.levels["ddet_en"] == 0, "ddet_en high without LOCK")
    await check_registers(bench, checks)
    before = bench.codes()

    dut.lock.value = 1
    restarted = await bench.run_until(lambda bench: bench.levels["ddet_en"] == 1, config["after_cycles"])
    checks.check(f"detector on again ({label})", restarted is not None, "ddet_en low after LOCK")
    checks.check(f"codes held as it starts ({label})", bench.codes() == before, f"{bench.codes()} after {before}")
    if not finished:
        again = await bench.run_until(done, CALIBRATION_LIMIT)
        checks.check(f"dcc_done after the new calibration ({label})", again is not None, "no DCC_DONE")
        await bench.cycle(2)
        errors = code_errors(bench)
        checks.check(f"codes within one step after it ({label})", within_one_step(errors), describe(errors))
    bench.stop_ref()
    await Timer(4 * HALF_PS, unit="ps")
    return before, finished


@case
async def dcc_ref_lost(dut, config, checks):
    from cocotb.triggers import Timer

    bench = Bench(dut, DutyDetector(config["figures_file"], seed=config["seed"]))
    bench.start()
    await bench.release()
    await bench.cycle(10)
    dut.lock.value = 1
    edges, watch = store_edges(bench, bench.cycles)
    bench.watch.append(watch)
    await bench.run_until(done, CALIBRATION_LIMIT)
    bench.stop_ref()
    await Timer(4 * HALF_PS, unit="ps")
    if not checks.check("clean run stores every code", set(edges) == {"cki", "last"}, str(edges)):
        return

    outcomes = []
    for store in ("cki", "last"):
        for phase in config["phases_ps"]:
            codes, finished = await lose_ref(dut, config, checks, edges[store], int(phase))
            stored = sum(code != 0 for code in codes.values())
            outcomes.append(f"{store} {int(phase):+d} ps: {stored} stored{', done' if finished else ''}")
    checks.info["text"] = f"store edges {edges}; " + "; ".join(outcomes)
