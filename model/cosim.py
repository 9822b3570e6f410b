import json
import math
import os
import sys
from pathlib import Path

from model.plant import Plant, curve_fits, load_params

REPO = Path(__file__).resolve().parents[1]
RTL = [REPO / "rtl" / "dcc.sv", REPO / "rtl" / "ctrl.sv"]
TIMESCALE = ("1ps", "1fs")
STEPS_PER_SECOND = 10**15
SETTLE_WINDOW_S = 20e-12

# numpy's thread pool only costs CPU time at the plant's problem size
SINGLE_THREAD = {"OPENBLAS_NUM_THREADS": "1", "OMP_NUM_THREADS": "1", "MKL_NUM_THREADS": "1"}

OUTPUTS = {
    "reg_rdata": 16, "ldo_en": 1, "band": 5, "icp": 6, "nsel": 2,
    "pre_en": 1, "pre_sel": 2, "cp_en": 1, "lock": 1, "cal_fail": 1,
    "ddet_en": 1, "sel": 2, "chop": 1, "zero": 1, "trim": 7,
    "dcc_i": 6, "dcc_ib": 6, "dcc_q": 6, "dcc_qb": 6, "dcc_done": 1, "dcc_fail": 1,
}
CONTROLS = ("ldo_en", "band", "icp", "nsel", "pre_en", "pre_sel", "cp_en")


class CosimError(RuntimeError):
    pass


class GatedPlant(Plant):
    """A Plant whose REF can be stopped and started again.

    A stopped REF edge still counts as a cycle of the plant's record, but it never sets UP, so the
    detector holds DN from the next DIV edge as the hardware does.
    """

    def __init__(self, params, **options):
        super().__init__(params, **options)
        self.ref_gaps = []

    def stop_ref(self, t):
        self.ref_gaps.append([float(t), math.inf])

    def start_ref(self, t):
        if not self.ref_gaps or self.ref_gaps[-1][1] != math.inf:
            raise CosimError("REF started again without a stop")
        self.ref_gaps[-1][1] = float(t)

    def ref_running(self, t):
        return not any(start <= t < end for start, end in self.ref_gaps)

    def _handle(self, kind, data):
        if kind == "up" and not self.ref_running(self.t - self.params["pfd"]["ref_delay_s"]):
            return
        super()._handle(kind, data)


def lock_time(history, t_release, window_s=SETTLE_WINDOW_S):
    """Lock rise, settling and lock time of one run, each in seconds from t_release or None."""
    if not history:
        raise CosimError("no REF cycle recorded")
    try:
        times = [float(record["t"]) for record in history]
        errors = [record["phase_error_s"] for record in history]
        locks = [int(record["lock"]) for record in history]
    except (KeyError, TypeError, ValueError) as error:
        raise CosimError(f"garbled history record: {error!r}") from None
    if any(b <= a for a, b in zip(times, times[1:])):
        raise CosimError("history times do not rise")
    if any(level not in (0, 1) for level in locks):
        raise CosimError("lock is not 0 or 1 in every record")
    if t_release > times[-1]:
        raise CosimError("reset released after the last record")

    # last rise of a LOCK that stays high to the end
    rise = None
    if locks[-1]:
        index = len(locks) - 1
        while index > 0 and locks[index - 1]:
            index -= 1
        rise = times[index]

    # first record after the last one outside the window
    settle = None
    for index in range(len(errors) - 1, -1, -1):
        error = errors[index]
        if error is None or not abs(float(error)) <= window_s:
            if index + 1 < len(errors):
                settle = times[index + 1]
            break
    else:
        settle = times[0]

    result = {
        "lock_rise_s": None if rise is None else rise - t_release,
        "settle_s": None if settle is None else max(settle - t_release, 0.0),
    }
    if rise is None or settle is None:
        result["lock_time_s"] = None
    else:
        result["lock_time_s"] = max(result["lock_rise_s"], result["settle_s"])
    return result


def unknown_bits(value):
    return sum(bit not in "01" for bit in str(value))


def state_of(levels, rst_n):
    if not rst_n:
        return "reset"
    if levels.get("cal_fail"):
        return "fail"
    if levels.get("lock"):
        return "lock"
    if levels.get("cp_en"):
        return "acquire"
    if levels.get("pre_en"):
        return "calibrate"
    if levels.get("ldo_en"):
        return "regulator"
    return "idle"


class Loop:
    """Closes the loops of the ctrl instance `dut` around `plant` inside a cocotb test.

    Plant time zero is the simulator time at construction, so several loops can follow one
    another in one simulation.
    """

    def __init__(self, dut, plant):
        from cocotb.simtime import get_sim_time

        self.dut = dut
        self.plant = plant
        self.origin = int(get_sim_time("step"))
        self.half_period = plant.ref_period / 2
        self.half_index = 1
        self.rst_n = 0
        self.t_release = None
        self.released_at = 0
        self.levels = {}
        self.unknown = {}
        self.unknown_seen = {name: set() for name in OUTPUTS}
        self.sent = {}
        self.records = []
        self.cp_en_high = 0
        self.pins = {"div": dut.div, "cnt": dut.cnt}
        self.after_edge = []
        self.trace = None
        self.ref_stopped = False
        self.ref_resume = False
        self.ref_level = 0

    @property
    def t(self):
        return self.half_index * self.half_period

    @property
    def ref_high(self):
        return self.half_index % 2 == 0 and self.half_index > 0

    async def at(self, t):
        from cocotb.simtime import get_sim_time
        from cocotb.triggers import Timer

        step = self.origin + int(round(t * STEPS_PER_SECOND))
        delay = step - int(get_sim_time("step"))
        if delay > 0:
            await Timer(delay, unit="step")

    def start(self, reg_addr=0):
        dut = self.dut
        dut.ref_clk.value = 0
        self.ref_level = 0
        dut.rst_n.value = 0
        dut.div.value = 0
        dut.cnt.value = 0
        dut.reg_sel.value = 0
        dut.reg_write.value = 0
        dut.reg_addr.value = reg_addr
        dut.reg_wdata.value = 0
        dut.dcc_cmp.value = 0
        self.rst_n = 0

    def sample(self):
        levels, unknown = {}, {}
        for name in OUTPUTS:
            bits = str(getattr(self.dut, name).value)
            bad = {index for index, bit in enumerate(reversed(bits)) if bit not in "01"}
            unknown[name] = len(bad)
            self.unknown_seen[name] |= bad
            levels[name] = None if bad else int(bits, 2)
        self.levels, self.unknown = levels, unknown
        return levels

    def drive_plant(self):
        update = {}
        for name in CONTROLS:
            value = self.levels.get(name)
            if value is not None and self.sent.get(name) != value:
                update[name] = value
        if update:
            self.plant.set_controls(**update)
            self.sent.update(update)

    async def half(self):
        """Advance to the next REF half edge, apply it, and pass the outputs to the plant."""
        self.half_index += 1
        t_edge = self.t
        for t, name, level in self.plant.advance(t_edge):
            await self.at(t)
            self.pins[name].value = level

        await self.at(t_edge)
        rising = self.half_index % 2 == 0
        level = 1 if rising else 0
        if self.ref_stopped and self.ref_resume and level != self.ref_level:
            self.ref_stopped = self.ref_resume = False
            self.plant.start_ref(t_edge)
        if not self.ref_stopped:
            self.dut.ref_clk.value = level
            self.ref_level = level

        await self.at(t_edge + 1e-12)
        self.sample()
        self.drive_plant()
        if self.levels["cp_en"] == 1:
            self.cp_en_high += 1
        if self.trace is not None:
            self.trace.append(self.trace_row())
        if rising:
            self.records.append({
                "t": t_edge,
                "lock": self.levels["lock"],
                "cal_fail": self.levels["cal_fail"],
                "state": state_of(self.levels, self.rst_n),
                "unknown": sum(self.unknown.values()),
            })
        for hook in self.after_edge:
            hook(self)

    def trace_row(self):
        """Outputs, sequencer state and plant at this half edge, for a plot of a run."""
        from model.plant import PlantError

        # STATUS is on reg_rdata only while address 0 is set
        address = str(self.dut.reg_addr.value)
        status = self.levels["reg_rdata"]
        state = None
        if status is not None and address == f"{ADDR_STATUS:05b}":
            state = status & 0xF
        try:
            frequency = self.plant.frequency_hz
        except PlantError:
            frequency = None

        row = {"t": self.t, "rst_n": self.rst_n, "state": state}
        row.update({name: self.levels[name] for name in OUTPUTS if name != "reg_rdata"})
        row.update(vctrl=self.plant.vctrl, freq_hz=frequency)
        return row

    def stop_ref(self):
        """Hold ref_clk at its present level from now on, in the logic and in the plant."""
        if not hasattr(self.plant, "stop_ref"):
            raise CosimError("the plant cannot stop REF (use GatedPlant)")
        self.ref_stopped = True
        self.ref_resume = False
        self.plant.stop_ref(self.t + self.half_period / 2)

    def start_ref(self):
        """Let REF run again from its next edge that changes ref_clk, on the old edge grid."""
        if not self.ref_stopped:
            raise CosimError("REF is not stopped")
        self.ref_resume = True

    async def cycle(self, count=1):
        """Run to the REF rising edge `count` cycles on."""
        for _ in range(count):
            await self.half()
            while not self.ref_high:
                await self.half()

    async def finish(self):
        """Step to the falling edge so that the last REF cycle gets its DIV edge and phase error."""
        if self.ref_high:
            await self.half()

    async def release(self, cycles=2):
        """Hold rst_n low for `cycles` REF cycles, then release it on a falling edge."""
        await self.cycle(cycles)
        return await self.release_now()

    async def release_now(self):
        """Release rst_n on the next falling REF edge, or now if that was the last edge."""
        if self.ref_high:
            await self.half()
        self.dut.rst_n.value = 1
        self.rst_n = 1
        self.t_release = self.t
        self.released_at = len(self.records)
        return self.t_release

    async def write(self, address, data):
        """One register write, sampled on the next REF rising edge."""
        dut = self.dut
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        dut.reg_write.value = 1
        dut.reg_sel.value = 1
        await self.cycle(1)
        dut.reg_sel.value = 0
        dut.reg_write.value = 0
        dut.reg_addr.value = 0

    async def read(self, address):
        """One register read, taken one REF cycle after the address is set."""
        from cocotb.triggers import Timer

        dut = self.dut
        dut.reg_addr.value = address
        dut.reg_sel.value = 1
        dut.reg_write.value = 0
        await self.cycle(1)
        await Timer(1, unit="step")
        value = dut.reg_rdata.value
        dut.reg_sel.value = 0
        dut.reg_addr.value = 0
        if unknown_bits(value):
            return None
        return int(str(value), 2)

    async def peek(self, address):
        """reg_rdata at `address` now, with the outputs sampled at the same instant."""
        from cocotb.triggers import Timer

        self.dut.reg_addr.value = address
        await Timer(1, unit="step")
        value = self.dut.reg_rdata.value
        levels = dict(self.sample())
        self.dut.reg_addr.value = 0
        return (None if unknown_bits(value) else int(str(value), 2)), levels

    def history(self):
        """Per REF cycle records joined with the plant's own (vctrl, phase error)."""
        plant_records = {}
        for record in self.plant.history:
            plant_records[round(record["t"] / self.plant.ref_period)] = record
        joined = []
        for record in self.records:
            extra = plant_records.get(round(record["t"] / self.plant.ref_period), {})
            joined.append({
                **record,
                "vctrl": extra.get("vctrl"),
                "phase_error_s": extra.get("phase_error_s"),
            })
        return joined


ADDR_STATUS = 0x0
ADDR_CODES = 0x1
ADDR_CONTROL = 0x6
COUNT_REGISTERS = {
    "search_count": 0x2, "trim_lo": 0x3, "trim_hi": 0x4, "trim_delta": 0x5, "lock_count": 0xE,
}


async def select_ratio(loop, nsel):
    """Write NSEL into CONTROL once the register block is out of reset, and check it."""
    await loop.cycle(3)
    await loop.write(ADDR_CONTROL, nsel & 0x3)
    await loop.cycle(1)
    if loop.levels["nsel"] != nsel:
        raise CosimError(f"nsel output is {loop.levels['nsel']} after writing {nsel}")


async def read_counts(loop):
    counts = {}
    for name, address in COUNT_REGISTERS.items():
        counts[name], _ = await loop.peek(address)
    if counts["trim_delta"] is not None and counts["trim_delta"] >= 0x8000:
        counts["trim_delta"] -= 0x10000
    return counts


def summary(loop):
    """Result of one run as plain JSON values."""
    history = loop.history()
    locks = [record["lock"] for record in history[loop.released_at:]]
    levels = loop.levels
    return {
        "lock": bool(levels["lock"]),
        "cal_fail": bool(levels["cal_fail"]),
        "band": levels["band"],
        "icp": levels["icp"],
        "nsel": levels["nsel"],
        "t_release": loop.t_release,
        "cycles": len(history),
        "cycles_after_release": len(history) - loop.released_at,
        "lock_rises": sum(1 for a, b in zip(locks, locks[1:]) if a == 0 and b == 1),
        "lock_falls": sum(1 for a, b in zip(locks, locks[1:]) if a == 1 and b == 0),
        "unknown_bits": max((record["unknown"] for record in history), default=0),
        "history": history,
    }


def build(workdir, toplevel="ctrl"):
    """Compile the logic with `toplevel` as its top into workdir/sim_build and return the runner."""
    from cocotb_tools.runner import get_runner

    for source in RTL:
        if not source.is_file():
            raise CosimError(f"missing {source}")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    log = workdir / "build.log"
    try:
        runner.build(
            sources=RTL,
            hdl_toplevel=toplevel,
            build_dir=workdir / "sim_build",
            timescale=TIMESCALE,
            always=True,
            log_file=log,
        )
    except (RuntimeError, SystemExit) as error:
        raise CosimError(f"Icarus build failed ({error}):\n{tail(log)}") from None
    return runner


def tail(path, lines=30):
    try:
        return "\n".join(Path(path).read_text(errors="replace").splitlines()[-lines:])
    except OSError:
        return f"(no log at {path})"


def plain(value):
    if hasattr(value, "tolist"):
        return value.tolist()
    raise TypeError(f"{type(value).__name__} cannot go into the cosimulation config")


def simulate(runner, workdir, test_module, testcase, config, seed=1, name=None, toplevel="ctrl"):
    """Run one cocotb test with `config` as its input and return the JSON that it writes."""
    from cocotb_tools.check_results import get_results

    workdir = Path(workdir).resolve()
    run_dir = workdir / (name or testcase)
    run_dir.mkdir(parents=True, exist_ok=True)
    config_path = run_dir / "config.json"
    result_path = run_dir / "result.json"
    log = run_dir / "sim.log"
    results_xml = run_dir / "results.xml"
    if result_path.exists():
        result_path.unlink()
    config_path.write_text(json.dumps({**config, "result": str(result_path)}, indent=1, default=plain))

    path = os.pathsep.join([str(REPO)] + [entry for entry in sys.path if entry])
    try:
        runner.test(
            test_module=test_module,
            hdl_toplevel=toplevel,
            test_filter=rf"(^|\.){testcase}$",
            build_dir=workdir / "sim_build",
            test_dir=run_dir,
            results_xml=str(results_xml),
            extra_env={"AUCQUA_COSIM_CONFIG": str(config_path), "PYTHONPATH": path, **SINGLE_THREAD},
            timescale=TIMESCALE,
            seed=seed,
            log_file=log,
        )
    except (RuntimeError, SystemExit) as error:
        raise CosimError(f"simulation of {testcase} failed ({error}):\n{tail(log)}") from None

    try:
        tests, failed = get_results(results_xml)
    except RuntimeError as error:
        raise CosimError(f"{testcase}: {error}\n{tail(log)}") from None
    if tests != 1 or failed:
        raise CosimError(f"{testcase}: {failed} of {tests} cocotb tests failed:\n{tail(log)}")
    if not result_path.is_file():
        raise CosimError(f"{testcase} wrote no result ({result_path})")
    try:
        return json.loads(result_path.read_text())
    except ValueError as error:
        raise CosimError(f"{testcase} wrote a garbled result: {error}") from None


def load_config():
    path = os.environ.get("AUCQUA_COSIM_CONFIG")
    if not path:
        raise CosimError("AUCQUA_COSIM_CONFIG is not set")
    return json.loads(Path(path).read_text())


def write_result(config, result, trace=None):
    Path(config["result"]).write_text(json.dumps(result, indent=1))
    if config.get("trace"):
        Path(config["trace"]).write_text(json.dumps(trace or [], indent=0))


def cold_start(params, nsel, workdir, registers=None, max_cycles=2000, after_lock_cycles=50,
               seed=1, jitter_rms_s=0.0, trace=None):
    """Cold start of ctrl around a Plant of `params` (a dict or a parameter file).

    registers is a list of (address, data) writes made after the ratio is written. The run stops
    after_lock_cycles after LOCK or CAL_FAIL rises, or max_cycles after the release of rst_n.
    With a path as trace, every REF half edge is also written there (Loop.trace_row).
    """
    if isinstance(params, (str, Path)):
        params_entry = {"params_file": str(Path(params).resolve())}
        fits = curve_fits(load_params(params))
    else:
        params_entry = {"params": params}
        fits = curve_fits(params)
    config = {
        **params_entry,
        "fits": fits,
        "nsel": int(nsel),
        "registers": [[int(a), int(d)] for a, d in (registers or [])],
        "max_cycles": int(max_cycles),
        "after_lock_cycles": int(after_lock_cycles),
        "seed": int(seed),
        "jitter_rms_s": float(jitter_rms_s),
    }
    if trace is not None:
        config["trace"] = str(Path(trace).resolve())
    runner = build(workdir)
    result = simulate(runner, workdir, "model.cosim_test", "cold_start", config, seed=seed)

    history = result.get("history")
    if not history or result.get("cycles") != len(history) or not result.get("complete"):
        raise CosimError("cold start ended without its records")
    result.update(lock_time(history, result["t_release"]))
    return result
