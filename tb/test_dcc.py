from model.duty_detector import OUTPUTS, DutyDetector
from tb.test_logic import Checks, case

HALF_PS = 2000
CMP_DELAY_PS = 300
RESET_DELAY_PS = 1000
CALIBRATION_LIMIT = 12000

# register offsets of rtl/dcc.sv
ADDR_CONTROL = 0
ADDR_CODES_I = 3
ADDR_CODES_Q = 4
ADDR_STATUS = 5

CAL_EN = 1
TRACK_EN = 2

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
    """Threshold left by the trim on the outputs, in trim steps."""
    detector = bench.detector
    return detector.threshold(bench.levels["trim"]) / detector.trim_step_v


def done(bench):
    return bench.levels["done"] == 1


async def calibrated(dut, config, checks, control=CAL_EN):
    bench = Bench(dut, DutyDetector(config["figures_file"], seed=config["seed"]))
    bench.start()
    await bench.release()
    if control != CAL_EN:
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
    levels = bench.levels
    read = None if None in (codes_i, codes_q, status) else {
        "code_i": codes_i & 0x3F, "code_ib": codes_i >> 8 & 0x3F,
        "code_q": codes_q & 0x3F, "code_qb": codes_q >> 8 & 0x3F,
        "trim": status & 0x7F, "done": status >> 7 & 1, "fail": status >> 8 & 1,
    }
    mismatches = ["unknown read"] if read is None else [
        f"{name} reads {value}, output {levels[name]}" for name, value in read.items() if levels[name] != value]
    checks.check("registers match outputs", not mismatches, "; ".join(mismatches))


# calibration from reset
@case
async def dcc_calibrate(dut, config, checks):
    tracking = "drift_cycles" in config
    bench, cycles = await calibrated(dut, config, checks, control=CAL_EN | TRACK_EN if tracking else CAL_EN)
    if cycles is None:
        return
    await bench.cycle(2)
    errors = check_codes(bench, checks)
    trim = trim_error(bench)
    checks.check("trim within one step", abs(trim) <= 1.0, f"threshold {trim:+.2f} trim steps")
    checks.check("dcc_fail low", bench.levels["fail"] == 0, f"DCC_FAIL {bench.levels['fail']}")
    checks.check("detector on only while tracking", bench.levels["ddet_en"] == int(tracking),
                 f"ddet_en {bench.levels['ddet_en']}")
    await check_registers(bench, checks)
    text = f"DCC_DONE after {cycles} cycles, code minus crossing {describe(errors)}, trim {bench.levels['trim']}"
    if "restart_cycles" in config:
        text += await restart(dut, bench, checks, config)
    if tracking:
        text += await tracked(bench, checks, config)
    checks.info["text"] = text


async def restart(dut, bench, checks, config):
    """LOCK low and high again, as at a restart or a ratio change, after the calibration."""
    before = bench.codes()
    enabled = []
    bench.watch.append(lambda bench: enabled.append(bench.levels["ddet_en"]))
    dut.lock.value = 0
    await bench.cycle(config["restart_cycles"])
    dut.lock.value = 1
    await bench.cycle(config["after_cycles"])
    after = bench.codes()
    checks.check("codes kept through a restart", after == before, f"{before} before, {after} after")
    checks.check("dcc_done kept", bench.levels["done"] == 1, f"DCC_DONE {bench.levels['done']}")
    checks.check("no new calibration", not any(enabled), f"ddet_en high {sum(enabled)} cycles")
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
        detector.offset_v += offset_step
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
    checks.check("control register reset", control == CAL_EN, f"DCC_CONTROL {control}")
    dut.rst_n.value = 1

    restarted = await bench.run_until(nulling, config["after_cycles"])
    checks.check("calibration starts again", restarted is not None, "no null of the comparator after the reset")
    held = {name: bench.levels[name] for name in ("code_i", "code_ib", "code_q", "code_qb", "done", "fail")}
    checks.check("codes stay at reset values", not any(held.values()), str(held))
    checks.check("outputs known", bench.unknown_seen == unknown, f"{bench.unknown_seen - unknown} unknown bits")
    checks.info["text"] = (f"reset at CKIB trial code {trial} with CKI at {code_i}, "
                           f"null again {restarted} cycles after release")


# REF lost during the search of an output
@case
async def dcc_ref_lost(dut, config, checks):
    from cocotb.triggers import Timer

    bench = Bench(dut, DutyDetector(config["figures_file"], seed=config["seed"]))
    bench.start()
    await bench.release()
    dut.lock.value = 1
    searching = await bench.run_until(searching_ckib, CALIBRATION_LIMIT)
    if not checks.check("search of CKIB starts", searching is not None, "sel never reached 1"):
        return
    await bench.cycle(config["search_cycles"])
    stored = await bench.read(ADDR_CODES_I), await bench.read(ADDR_CODES_Q)
    trial = bench.levels["code_ib"]

    # REF held high, LOCK cleared by the watchdog 40 ns later
    bench.stop_ref()
    await Timer(40, unit="ns")
    dut.lock.value = 0
    await Timer(int(config["stop_ns"]) - 40, unit="ns")
    bench.start_ref()
    await bench.cycle(config["relock_cycles"])
    codes_back = bench.codes()
    expected = {"cki": stored[0] & 0x3F, "ckib": stored[0] >> 8 & 0x3F,
                "ckq": stored[1] & 0x3F, "ckqb": stored[1] >> 8 & 0x3F}
    checks.check("stored codes back", codes_back == expected, f"{codes_back} against stored {expected}")
    checks.check("calibrated CKI kept", expected["cki"] != 0, "CKI was not stored before the loss")
    checks.check("dcc_done low", bench.levels["done"] == 0, f"DCC_DONE {bench.levels['done']}")
    checks.check("detector off", bench.levels["ddet_en"] == 0, "ddet_en high without LOCK")
    dut.lock.value = 1
    restarted = await bench.run_until(nulling, config["after_cycles"])
    checks.check("calibration starts again", restarted is not None, "no null of the comparator after LOCK")
    checks.check("codes held while nulling", bench.codes() == expected, f"{bench.codes()}")
    checks.info["text"] = (f"REF lost at CKIB trial code {trial}, CKIB back to {codes_back['ckib']}, "
                           f"CKI kept at {codes_back['cki']}, null again {restarted} cycles after LOCK")
