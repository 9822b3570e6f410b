import logging
import traceback

import cocotb

from model.cosim import (
    ADDR_CODES, ADDR_CONTROL, ADDR_STATUS, OUTPUTS, GatedPlant, Loop, load_config, lock_time,
    select_ratio, write_result,
)
from model.duty_detector import OUTPUTS as DCC_OUTPUTS
from model.duty_detector import DutyDetector
from model.plant import load_params

SETTLE_WINDOW_S = 20e-12
SLIP_LIMIT_S = 1e-6
REF_LOST_BIT = 14

# register map of rtl/ctrl.sv
ADDR_TRIM_A = 0x7
ADDR_SEARCH_WINDOW = 0x8
ADDR_POWER_WAIT = 0x9
ADDR_SEARCH_SETTLE = 0xA
ADDR_PRESET_SETTLE = 0xB
ADDR_LOG_INDEX = 0xC
ADDR_DCC_CONTROL = 0x10
ADDR_DCC_MANUAL_I = 0x11
ADDR_DCC_MANUAL_Q = 0x12
ADDR_DCC_CODES_I = 0x13
ADDR_DCC_CODES_Q = 0x14
ADDR_DCC_STATUS = 0x15


class Checks:
    def __init__(self, config):
        self.config = config
        self.items = []
        self.info = {}

    def check(self, name, ok, detail=""):
        self.items.append({"name": name, "ok": bool(ok), "detail": detail})
        return bool(ok)

    def write(self, error=None):
        write_result(self.config, {"checks": self.items, "info": self.info, "error": error})


def case(function):
    """Run a case body and write its checks, with any exception as the case's error."""
    async def wrapper(dut):
        config = load_config()
        checks = Checks(config)
        try:
            await function(dut, config, checks)
        except Exception as error:
            checks.write(f"{type(error).__name__}: {error}")
            logging.getLogger("cocotb.tb").error(traceback.format_exc())
            return
        checks.write()

    wrapper.__name__ = function.__name__
    wrapper.__qualname__ = function.__name__
    return cocotb.test()(wrapper)


def new_plant(config, jitter_rms_s=0.0):
    params = load_params(config["params_file"])
    params["f_ref_hz"] *= 1 + config.get("ref_ppm", 0) * 1e-6
    return GatedPlant(params, nsel=config["nsel"], seed=config["seed"], jitter_rms_s=jitter_rms_s)


async def started(dut, config, jitter_rms_s=0.0):
    loop = Loop(dut, new_plant(config, jitter_rms_s))
    loop.start()
    await loop.release()
    await select_ratio(loop, config["nsel"])
    return loop


async def run_until(loop, condition, limit):
    """Run REF cycles until condition(loop) holds; the number of cycles, or None after limit."""
    for count in range(1, limit + 1):
        await loop.cycle()
        if condition(loop):
            return count
    return None


def locked(loop):
    return loop.levels["lock"] == 1


def describe_lock(loop):
    figures = lock_time(loop.history(), loop.t_release, SETTLE_WINDOW_S)
    if figures["lock_time_s"] is None:
        return figures, "never locks"
    return figures, f"lock time {figures['lock_time_s'] * 1e6:.2f} us"


def last_phase_error(loop):
    history = loop.history()
    return history[-1]["phase_error_s"] if history else None


def phase_inside(error):
    return error is not None and abs(error) <= SETTLE_WINDOW_S


def picoseconds(error):
    return "none" if error is None else f"{error * 1e12:.1f} ps"


async def ref_lost_bit(loop):
    status, _ = await loop.peek(ADDR_STATUS)
    return None if status is None else (status >> REF_LOST_BIT) & 1


async def lock_and_check(loop, checks, limit, after=50):
    """Wait for LOCK, then check the flags, codes and final phase error of a cold start."""
    if not checks.check("lock rises", await run_until(loop, locked, limit) is not None,
                        f"no LOCK within {limit} cycles"):
        return False
    await loop.cycle(after)
    await loop.finish()
    levels = loop.levels
    checks.check("lock held", locked(loop), "LOCK fell after rising")
    checks.check("cal_fail low", levels["cal_fail"] == 0, f"CAL_FAIL {levels['cal_fail']}")
    checks.check("band legal", levels["band"] is not None and 0 <= levels["band"] <= 31,
                 f"band {levels['band']}")
    checks.check("icp legal", levels["icp"] is not None and 8 <= levels["icp"] <= 63,
                 f"icp {levels['icp']}")
    checks.check("icp 10 to 50", levels["icp"] is not None and 10 <= levels["icp"] <= 50,
                 f"icp {levels['icp']}")
    error = last_phase_error(loop)
    checks.check("phase error", phase_inside(error), f"final phase error {picoseconds(error)}")
    lost = await ref_lost_bit(loop)
    checks.check("ref_lost clear", lost == 0, f"REF_LOST {lost}")
    figures, text = describe_lock(loop)
    checks.info.update(figures)
    checks.info.update(band=levels["band"], icp=levels["icp"], text=text)
    return True


# cold start
@case
async def cold_start(dut, config, checks):
    loop = await started(dut, config)
    await lock_and_check(loop, checks, config["max_cycles"])
    checks.info["text"] = (f"ratio {6 + config['nsel']}, " + checks.info.get("text", "")
                           + f", band {loop.levels['band']}, icp {loop.levels['icp']}")


# ring short of the target
@case
async def short_ring(dut, config, checks):
    loop = await started(dut, config)
    flagged = await run_until(loop, lambda loop: loop.levels["cal_fail"] == 1, config["max_cycles"])
    checks.check("cal_fail rises", flagged is not None, f"no CAL_FAIL within {config['max_cycles']} cycles")
    await loop.cycle(config["after_cycles"])
    history = loop.history()[loop.released_at:]
    checks.check("lock never rises", all(record["lock"] == 0 for record in history), "LOCK rose")
    checks.check("cp_en stays low", loop.cp_en_high == 0,
                 f"cp_en high for {loop.cp_en_high} half cycles")
    checks.info["cal_fail_flagged"] = int(flagged is not None)
    outcome = "no CAL_FAIL" if flagged is None else f"CAL_FAIL after {flagged} cycles"
    checks.info["text"] = f"{outcome}, band {loop.levels['band']}"


# loop held off frequency
@case
async def off_frequency(dut, config, checks):
    loop = await started(dut, config)
    released = await run_until(loop, lambda loop: loop.levels["cp_en"] == 1, config["max_cycles"])
    if not checks.check("loop released", released is not None, "cp_en never rose"):
        return
    target = 2 * (6 + config["nsel"]) / loop.plant.ref_period
    loop.plant.hold(target * (1 + config["offset"]))
    held_at = len(loop.records)
    await loop.cycle(config["hold_cycles"])
    history = loop.history()[loop.released_at:]
    rises = [record["t"] for record in history if record["lock"] != 0]
    checks.check("lock never rises", not rises,
                 f"LOCK high {len(rises)} cycles, first at {rises[0] * 1e6:.3f} us" if rises else "")
    checks.info["text"] = (f"ratio {6 + config['nsel']}, held {config['offset'] * 100:+.1f}% "
                           f"for {len(loop.records) - held_at} cycles")


# forced slip after lock
@case
async def slip(dut, config, checks):
    loop = await started(dut, config)
    if not checks.check("lock rises", await run_until(loop, locked, config["max_cycles"]) is not None,
                        "no LOCK before the slip"):
        return
    await loop.cycle(20)
    if not checks.check("lock held before the slip", locked(loop), "LOCK fell before the slip"):
        return
    t_slip = loop.t
    loop.plant.slip(config["direction"])
    limit = int(SLIP_LIMIT_S / loop.plant.ref_period) + 10
    fell = await run_until(loop, lambda loop: loop.levels["lock"] == 0, limit)
    if fell is None:
        checks.check("lock falls within 1 us", False, f"LOCK still high {limit} cycles after the slip")
        return
    delay = loop.t - t_slip
    checks.check("lock falls within 1 us", delay <= SLIP_LIMIT_S, f"LOCK fell {delay * 1e6:.3f} us after the slip")
    checks.info["text"] = f"slip {config['direction']:+d}, LOCK fell after {delay * 1e9:.0f} ns"


# clean lock with edge jitter
@case
async def jitter_hold(dut, config, checks):
    loop = await started(dut, config, config["jitter_rms_s"])
    if not checks.check("lock rises", await run_until(loop, locked, config["max_cycles"]) is not None,
                        "no LOCK"):
        return
    rose_at = len(loop.records)
    await loop.cycle(config["hold_cycles"])
    history = loop.history()[rose_at:]
    drops = sum(1 for record in history if record["lock"] != 1)
    checks.check("lock never falls", drops == 0, f"LOCK low {drops} of {len(history)} cycles")
    checks.info["text"] = (f"{config['jitter_rms_s'] * 1e12:.1f} ps rms on DIV, "
                           f"{len(history)} cycles after LOCK")


# reference stopped after lock and started again
@case
async def ref_loss(dut, config, checks):
    loop = await started(dut, config)
    if not checks.check("lock rises", await run_until(loop, locked, config["max_cycles"]) is not None,
                        "no LOCK before REF stops"):
        return
    await loop.cycle(20)
    if config["stop_level"] == 0:
        await loop.half()
    if not checks.check("lock held before the stop", locked(loop), "LOCK fell before the stop"):
        return
    t_last = loop.t
    t_last_rising = t_last if loop.ref_high else t_last - loop.half_period

    # REF held for stop_s
    loop.stop_ref()
    fell = None
    rose_again = False
    while loop.t < t_last + config["stop_s"]:
        await loop.half()
        if fell is None and loop.levels["lock"] == 0:
            fell = loop.t
        rose_again |= fell is not None and loop.levels["lock"] != 0
    lost_stopped = await ref_lost_bit(loop)
    delay = None if fell is None else fell - t_last_rising
    checks.check("lock falls within 100 ns", delay is not None and delay <= config["fall_limit_s"],
                 "LOCK never fell" if delay is None else f"LOCK low {delay * 1e9:.0f} ns after the last rising REF edge")
    checks.check("lock stays low while REF is stopped", not rose_again, "LOCK rose again")
    checks.check("ref_lost set while REF is stopped", lost_stopped == 1, f"REF_LOST {lost_stopped}")

    # REF back on the old edge grid
    loop.start_ref()
    flags = {"cal_fail": 0, "pre_en": 0}

    def watch(loop):
        for name in flags:
            flags[name] |= loop.levels[name] == 1
    loop.after_edge.append(watch)
    while loop.ref_stopped:
        await loop.half()
    t_back = loop.t
    limit = int(config["relock_s"] / loop.plant.ref_period) + 2
    relocked = await run_until(loop, locked, limit)
    relock = None if relocked is None else loop.t - t_back
    checks.check("lock again within 5 us", relock is not None and relock <= config["relock_s"],
                 f"no LOCK {limit} cycles after REF returned" if relock is None
                 else f"LOCK {relock * 1e6:.2f} us after REF returned")
    checks.check("sequence restarts", flags["pre_en"] == 1, "pre_en never rose after REF returned")
    checks.check("cal_fail stays low", flags["cal_fail"] == 0, "CAL_FAIL rose after REF returned")
    await loop.cycle(20)
    checks.check("lock held after the return", locked(loop), "LOCK fell after relocking")

    # sticky flag, cleared by writing its bit
    lost_back = await ref_lost_bit(loop)
    checks.check("ref_lost held after the return", lost_back == 1, f"REF_LOST {lost_back}")
    await loop.write(ADDR_STATUS, 1 << REF_LOST_BIT)
    status = await loop.read(ADDR_STATUS)
    cleared = None if status is None else (status >> REF_LOST_BIT) & 1
    checks.check("ref_lost cleared by a write", cleared == 0, f"REF_LOST {cleared} after the write")

    level = "high" if config["stop_level"] else "low"
    checks.info["text"] = (f"ratio {6 + config['nsel']}, REF held {level} for {config['stop_s'] * 1e6:.1f} us, "
                           + ("LOCK never fell" if delay is None else f"LOCK low after {delay * 1e9:.0f} ns")
                           + (", no relock" if relock is None else f", LOCK again after {relock * 1e6:.2f} us"))


# reference off by a few hundred ppm
@case
async def ref_offset(dut, config, checks):
    loop = await started(dut, config)
    if not await lock_and_check(loop, checks, config["max_cycles"]):
        return
    rose_at = len(loop.records)
    await loop.cycle(config["hold_cycles"])
    history = loop.history()[rose_at:]
    drops = sum(1 for record in history if record["lock"] != 1)
    checks.check("lock never falls", drops == 0, f"LOCK low {drops} of {len(history)} cycles")
    lost = await ref_lost_bit(loop)
    checks.check("ref_lost stays clear", lost == 0, f"REF_LOST {lost}")
    checks.info["text"] = (f"REF {config['ref_ppm']:+d} ppm, ratio {6 + config['nsel']}, "
                           + checks.info.get("text", "") + f", {len(history)} cycles held")


# ratio change after lock
@case
async def ratio_change(dut, config, checks):
    loop = await started(dut, config)
    if not checks.check("first lock", await run_until(loop, locked, config["max_cycles"]) is not None,
                        f"no LOCK at ratio {6 + config['nsel']}"):
        return
    await loop.cycle(20)

    new = config["new_nsel"]
    t_write = loop.t
    await loop.write(ADDR_CONTROL, new)
    restarted = await run_until(loop, lambda loop: loop.levels["pre_en"] == 1, 20)
    checks.check("sequence restarts", restarted is not None, "pre_en did not rise after the write")
    checks.check("lock drops", loop.levels["lock"] == 0, "LOCK high after the restart")
    checks.check("nsel output", loop.levels["nsel"] == new, f"nsel {loop.levels['nsel']}")
    t_restart = loop.t
    if not await lock_and_check(loop, checks, config["max_cycles"]):
        return
    checks.check("plant ratio", loop.plant.ratio == 6 + new, f"plant divides by {loop.plant.ratio}")
    relock = [record["t"] for record in loop.history() if record["t"] > t_restart and record["lock"] == 1]
    checks.info["text"] = (f"ratio {6 + config['nsel']} to {6 + new}, LOCK again "
                           f"{(relock[0] - t_write) * 1e6:.2f} us after the write, "
                           f"band {loop.levels['band']}, icp {loop.levels['icp']}")


# register port
READ_BACK = [
    (ADDR_CONTROL, 0x7FFB, [0x2A52, 0x55A9, 0x0001]),
    (ADDR_TRIM_A, 0x0FFF, [0x0A5C, 0x05A3, 0x00B6]),
    (ADDR_SEARCH_WINDOW, 0x007F, [32, 64, 16]),
    (ADDR_POWER_WAIT, 0xFFFF, [0xA5C3, 0x5A3C, 0x0064]),
    (ADDR_SEARCH_SETTLE, 0xFFFF, [0xC35A, 0x3CA5, 0x0004]),
    (ADDR_PRESET_SETTLE, 0xFFFF, [0x9669, 0x6996, 0x0014]),
    (ADDR_LOG_INDEX, 0x0007, [5, 2, 0]),
    (ADDR_DCC_CONTROL, 0x00F7, [0x0055, 0x00A2, 0x0023]),
    (ADDR_DCC_MANUAL_I, 0x3F3F, [0x2A15, 0x152A, 0x0000]),
    (ADDR_DCC_MANUAL_Q, 0x3F3F, [0x3C03, 0x033C, 0x0000]),
]


def status_mismatches(status, codes, control, levels):
    expected = {
        "lock": (status >> 4) & 1,
        "cal_fail": (status >> 5) & 1,
        "band": (status >> 8) & 0x1F,
        "cp_en": (status >> 13) & 1,
        "icp": codes & 0x3F,
        "nsel": control & 0x3,
    }
    return [f"{name} reads {value}, output {levels[name]}"
            for name, value in expected.items() if levels[name] != value]


@case
async def registers(dut, config, checks):
    loop = await started(dut, config)
    mismatches = []
    samples = 0

    # status against outputs through the whole sequence
    for _ in range(config["max_cycles"] // 4):
        await loop.cycle(4)
        status, levels = await loop.peek(ADDR_STATUS)
        codes, _ = await loop.peek(ADDR_CODES)
        control, _ = await loop.peek(ADDR_CONTROL)
        samples += 1
        if None in (status, codes, control):
            mismatches.append(f"unknown read at {loop.t * 1e6:.3f} us")
        else:
            mismatches += [f"{text} at {loop.t * 1e6:.3f} us"
                           for text in status_mismatches(status, codes, control, levels)]
        if locked(loop):
            break
    checks.check("status matches outputs", not mismatches, "; ".join(mismatches[:3]))
    checks.check("lock during the status reads", locked(loop), "no LOCK")

    # read back every writable register
    failed = []
    for address, mask, values in READ_BACK:
        for value in values:
            await loop.write(address, value)
            read = await loop.read(address)
            if read != value & mask:
                failed.append(f"0x{address:X} wrote 0x{value:04X} read "
                              + ("X" if read is None else f"0x{read:04X}"))
    checks.check("registers read back", not failed, "; ".join(failed[:3]))

    status, levels = await loop.peek(ADDR_STATUS)
    codes, _ = await loop.peek(ADDR_CODES)
    control, _ = await loop.peek(ADDR_CONTROL)
    after = (["unknown read"] if None in (status, codes, control)
             else status_mismatches(status, codes, control, levels))
    checks.check("status matches outputs after writes", not after, "; ".join(after))
    checks.info["text"] = f"{samples} status samples, {sum(len(v) for _, _, v in READ_BACK)} writes"


# reset during the band search
def unknown_now(loop):
    return sum(loop.unknown.values())


@case
async def reset_in_search(dut, config, checks):
    from cocotb.triggers import Timer

    loop = await started(dut, config)
    searching = await run_until(loop, lambda loop: loop.levels["pre_en"] == 1, config["max_cycles"])
    if not checks.check("search starts", searching is not None, "pre_en never rose"):
        return
    await loop.cycle(config["search_cycles"])
    band_before = loop.levels["band"]
    status, _ = await loop.peek(ADDR_STATUS)
    checks.check("reset lands in the search", status is not None and 2 <= status & 0xF <= 4,
                 f"STATUS {status}")

    worst = 0
    await loop.at(loop.t + loop.half_period / 2)
    dut.rst_n.value = 0
    loop.rst_n = 0
    await Timer(1, unit="step")
    loop.sample()
    worst = max(worst, unknown_now(loop))
    reset_levels = dict(loop.levels)
    for _ in range(2 * config["reset_cycles"]):
        await loop.half()
        worst = max(worst, unknown_now(loop))
    await loop.release_now()

    idle = {name: reset_levels[name] for name in ("cp_en", "lock", "cal_fail")}
    checks.check("outputs idle in reset", all(value == 0 for value in idle.values()), str(idle))
    flags = []
    loop.after_edge.append(lambda loop: flags.append(unknown_now(loop)))
    done = await run_until(loop, locked, config["max_cycles"])
    worst = max([worst] + flags)
    checks.check("outputs known", worst == 0, f"{worst} output bits unknown")
    checks.check("sequence completes", done is not None and loop.levels["cal_fail"] == 0,
                 "no LOCK after the reset" if done is None else "CAL_FAIL after the reset")
    checks.info["text"] = f"reset in the search at band {band_before}, LOCK {done} cycles after release"


# reset from time zero
@case
async def reset_x(dut, config, checks):
    loop = Loop(dut, new_plant(config))
    loop.start()
    await loop.at(loop.half_period)
    loop.sample()
    at_start = sum(loop.unknown.values())
    await loop.release(config["reset_cycles"])
    await loop.cycle(config["after_cycles"])
    seen = {name: sorted(bits) for name, bits in loop.unknown_seen.items() if bits}
    count = sum(len(bits) for bits in seen.values())
    checks.check("no unknown output bit", count == 0, str(seen))
    checks.info["reset_x"] = count
    checks.info["text"] = (f"{count} of {sum(OUTPUTS.values())} output bits unknown "
                           f"({at_start} before the first REF edge)")


# duty-cycle calibration through ctrl
DCC_PORTS = dict(zip(DCC_OUTPUTS, ("dcc_i", "dcc_ib", "dcc_q", "dcc_qb")))


class DetectorLink:
    """Answers on dcc_cmp after each rising REF edge, from the controls held through that edge."""

    def __init__(self, detector):
        self.detector = detector
        self.held = None

    def __call__(self, loop):
        if not loop.ref_high or loop.ref_stopped:
            return
        held = self.held
        if held is not None and None not in held.values():
            self.detector.step({output: held[port] for output, port in DCC_PORTS.items()}, held["ddet_en"])
            loop.dut.dcc_cmp.value = self.detector.decide(held["sel"], held["chop"], held["zero"], held["trim"])
        self.held = {name: loop.levels[name] for name in (*DCC_PORTS.values(), "ddet_en", "sel", "chop", "zero", "trim")}


def dcc_codes(loop):
    return {output: loop.levels[port] for output, port in DCC_PORTS.items()}


@case
async def dcc_through_ctrl(dut, config, checks):
    loop = await started(dut, config)
    detector = DutyDetector(config["figures_file"], seed=config["seed"])
    loop.after_edge.append(DetectorLink(detector))
    if not checks.check("lock rises", await run_until(loop, locked, config["max_cycles"]) is not None,
                        "no LOCK"):
        return
    lock_at = len(loop.records)
    finished = await run_until(loop, lambda loop: loop.levels["dcc_done"] == 1, config["dcc_cycles"])
    if not checks.check("dcc_done rises", finished is not None, f"no DCC_DONE within {config['dcc_cycles']} cycles"):
        return
    await loop.cycle(2)
    codes = dcc_codes(loop)
    errors = {output: codes[output] - detector.crossing(output) for output in DCC_OUTPUTS}
    checks.check("codes within one step", all(abs(error) <= 1.0 for error in errors.values()),
                 ", ".join(f"{output} {error:+.2f}" for output, error in errors.items()))
    checks.check("dcc_fail low", loop.levels["dcc_fail"] == 0, f"DCC_FAIL {loop.levels['dcc_fail']}")
    checks.check("lock held through the calibration",
                 all(record["lock"] == 1 for record in loop.records[lock_at:]), "LOCK fell")

    # registers against outputs
    words = [(await loop.peek(address))[0] for address in (ADDR_DCC_CODES_I, ADDR_DCC_CODES_Q, ADDR_DCC_STATUS)]
    if None in words:
        checks.check("dcc registers match outputs", False, "unknown read")
    else:
        read = {"cki": words[0] & 0x3F, "ckib": words[0] >> 8 & 0x3F, "ckq": words[1] & 0x3F,
                "ckqb": words[1] >> 8 & 0x3F}
        status = {"trim": words[2] & 0x7F, "dcc_done": words[2] >> 7 & 1, "dcc_fail": words[2] >> 8 & 1}
        wrong = [f"{name} reads {value}" for name, value in read.items() if codes[name] != value]
        wrong += [f"{name} reads {value}" for name, value in status.items() if loop.levels[name] != value]
        checks.check("dcc registers match outputs", not wrong, "; ".join(wrong))

    # ratio change keeps the codes, and a new calibration would need DCC_DONE low
    finished_levels = []
    loop.after_edge.append(lambda loop: finished_levels.append(loop.levels["dcc_done"]))
    await loop.write(ADDR_CONTROL, config["new_nsel"])
    dropped = await run_until(loop, lambda loop: loop.levels["lock"] == 0, 20)
    checks.check("lock drops at the ratio change", dropped is not None, "LOCK stayed high")
    relocked = await run_until(loop, locked, config["max_cycles"])
    checks.check("lock again", relocked is not None, f"no LOCK at ratio {6 + config['new_nsel']}")
    await loop.cycle(100)
    checks.check("codes kept", dcc_codes(loop) == codes, f"{codes} before, {dcc_codes(loop)} after")
    checks.check("no new calibration", all(finished_levels),
                 f"DCC_DONE low {len(finished_levels) - sum(finished_levels)} half cycles")
    checks.check("tracking again", loop.levels["ddet_en"] == 1, "ddet_en low after LOCK")
    checks.info["text"] = (f"DCC_DONE {finished} cycles after LOCK, codes {list(codes.values())}, "
                           f"kept through ratio {6 + config['nsel']} to {6 + config['new_nsel']}")
