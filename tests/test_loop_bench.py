import subprocess
from pathlib import Path

import numpy as np
import pytest

import loop
import loop_measure
import waveform
from waveform import MeasurementError


def test_control_levels_follow_band_code_and_ratio():
    levels = loop.control_levels({"vdd": 0.7}, 22, 24, 7)
    assert [levels[f"band{index}"] for index in range(4, -1, -1)] == [0.7, 0, 0.7, 0.7, 0]
    assert [levels[f"icp{index}"] for index in range(5, -1, -1)] == [0, 0.7, 0.7, 0, 0, 0]
    assert (levels["nsel1"], levels["nsel0"]) == (0, 0.7)
    assert levels["pre_en"] == 0


def test_node_values_drop_branches_and_device_nodes():
    values = loop.node_values([("TIME", 1e-9), ("XRING.P1", 0.5), ("vring#branch", 1e-3),
                               ("n.xdiv2.xi.nm1#di", 0.2), ("ckp", 0.55)])
    assert values == {"xring.p1": 0.5, "ckp": 0.55}


def test_reference_is_placed_ahead_of_the_first_late_enough_div_edge():
    period = 1 / loop.F_REF
    edges = np.array([1.1e-9, 5.1e-9, 9.1e-9, 13.1e-9])
    ref_delay, enable, first_ref = loop.place_reference(edges, 70e-12, 3e-9)
    assert first_ref == pytest.approx(5.1e-9 - 70e-12)
    assert enable == pytest.approx(first_ref - period / 2)
    assert enable >= 3e-9
    assert 0 <= ref_delay < period
    crossing = ref_delay + loop.REF_EDGE / 2
    assert (first_ref - crossing) / period == pytest.approx(round((first_ref - crossing) / period))


def test_reference_placement_keeps_the_sign_of_the_step():
    edges = np.array([5.1e-9, 9.1e-9])
    late = loop.place_reference(edges, 70e-12, 0.0)[2]
    early = loop.place_reference(edges, -70e-12, 0.0)[2]
    assert late < 5.1e-9 < early


def test_reference_placement_without_a_late_edge_fails():
    with pytest.raises(MeasurementError):
        loop.place_reference(np.array([1.1e-9, 5.1e-9]), 70e-12, 4e-9)


CASES = Path(__file__).resolve().parent / "cases" / "loop"
LOOP_STATE = {"band": 22, "icp": 22, "nsel": 1, "pre_sel": 1, "ldo_en": 1, "pre_en": 0, "state": 11}


def test_switch_waits_for_a_low_reference():
    period = 1 / loop.F_REF
    # REF first rises at 1.01 ns, so 0.5 ns is in its low phase
    assert loop.switch_point(1e-9, 0.5e-9) == pytest.approx(0.5e-9)
    # REF high from 0.41 to 2.41 ns, so the switch moves past its fall
    switch = loop.switch_point(0.4e-9, 0.5e-9)
    assert switch == pytest.approx(0.4e-9 + loop.REF_EDGE / 2 + period / 2 + loop.SWITCH_MARGIN)


def test_settle_cycles_count_the_rising_edges_before_the_enable():
    period = 1 / loop.F_REF
    rise = 1.3e-9 + loop.REF_EDGE / 2
    enable = rise + 2 * period + period / 2
    assert loop.settle_cycles(1.3e-9, 0.5e-9, enable) == 3
    assert loop.settle_cycles(1.3e-9, rise + 0.1e-9, enable) == 2
    with pytest.raises(MeasurementError):
        loop.settle_cycles(1.3e-9, rise + 2 * period + 0.1e-9, enable)


def test_release_report_reads_the_logic():
    log = (CASES / "release.log").read_text()
    held, when = loop.release_report(log, LOOP_STATE, 3.3155e-9, 3e-12)
    assert held == LOOP_STATE
    assert when == pytest.approx(3.317384e-9)


def test_release_report_wrong_code_or_edge_fails():
    log = (CASES / "release.log").read_text()
    with pytest.raises(MeasurementError):
        loop.release_report(log, dict(LOOP_STATE, band=21), 3.3155e-9, 3e-12)
    with pytest.raises(MeasurementError):
        loop.release_report(log, LOOP_STATE, 3.3155e-9 - 4e-9, 3e-12)
    with pytest.raises(MeasurementError):
        loop.release_report(log, LOOP_STATE, 3.3155e-9 + 4e-9, 3e-12)


def test_release_report_missing_or_garbled_line_fails():
    log = (CASES / "release.log").read_text()
    with pytest.raises(MeasurementError):
        loop.release_report(log.replace("released", "held"), LOOP_STATE, 3.3155e-9, 3e-12)
    with pytest.raises(MeasurementError):
        loop.release_report(log.replace("icp 22", "icp x"), LOOP_STATE, 3.3155e-9, 3e-12)
    with pytest.raises(MeasurementError):
        loop.release_report(log + log, LOOP_STATE, 3.3155e-9, 3e-12)


def harness_log(tmp_path, settle, switch_ps):
    command = ["iverilog", "-g2012", "-s", "loop_ctrl_tb", "-o", str(tmp_path / "tb.vvp")]
    command += [f"-Ploop_ctrl_tb.PRESET_SETTLE={settle}", f"-Ploop_ctrl_tb.SWITCH_PS={switch_ps}",
                str(CASES / "loop_ctrl_tb.sv"), str(loop.HARNESS)]
    command += [str(source) for source in loop.LOGIC_SOURCES]
    subprocess.run(command, check=True, capture_output=True, text=True)
    return subprocess.run(["vvp", "-n", str(tmp_path / "tb.vvp")], check=True, capture_output=True, text=True).stdout


def test_harness_releases_after_preset_settle_rising_edges(tmp_path):
    # REF rises at 1.2, 5.2 and 9.2 ns after the switch, so LOOP starts at 9.2 and CP_EN rises at 11.2
    log = harness_log(tmp_path, 3, 700.0)
    held, when = loop.release_report(log, LOOP_STATE, 11.2e-9, 0.01e-12)
    assert "switched to REF at 700.000 ps" in log
    assert "pre_en 0 cp_en 1 at the end" in log


def test_harness_switch_waits_out_a_high_reference(tmp_path):
    # REF is high at 2 ns, so the switch waits for 3.2 ns and the rises counted are 5.2, 9.2 and 13.2
    log = harness_log(tmp_path, 3, 2000.0)
    loop.release_report(log, LOOP_STATE, 15.2e-9, 0.01e-12)
    assert "switched to REF at 3200.000 ps" in log


def power_up(vctrl_drift=0.0):
    time = np.linspace(0, 250e-9, 5001)
    return {"time": time, "v(vpre)": 0.325 - 0.325 * np.exp(-time / 20e-9),
            "v(vctrl)": 0.325 - 0.325 * np.exp(-time / 20e-9) + vctrl_drift * time / 250e-9}


def test_settled_values_are_the_last_points():
    values = loop.settled_values(power_up(), ("vpre", "vctrl"))
    assert values["vpre"] == pytest.approx(0.325 * (1 - np.exp(-12.5)), rel=1e-9)
    assert values["vctrl"] == pytest.approx(values["vpre"])


def test_a_node_still_moving_fails():
    # 7 mV over 250 ns is 0.56 mV over the last 20 ns
    with pytest.raises(MeasurementError):
        loop.settled_values(power_up(7e-3), ("vpre", "vctrl"))
    assert loop.settled_values(power_up(5e-3), ("vctrl",))["vctrl"] > 0.325
    rising = {"time": np.linspace(0, 100e-9, 11), "v(vpre)": 0.325 * (1 - np.exp(-np.linspace(0, 5, 11)))}
    with pytest.raises(MeasurementError):
        loop.settled_values(rising, ("vpre",))


def test_a_missing_or_short_power_up_fails():
    with pytest.raises(MeasurementError):
        loop.settled_values(power_up(), ("vpre", "vring"))
    short = {name: values[:20] for name, values in power_up().items()}
    with pytest.raises(MeasurementError):
        loop.settled_values(short, ("vpre",))


def saved_power_up(vring_drift=0.0):
    """the last 30 ns of a power-up as wrdata writes save all: bare names, branches and device nodes"""
    time = np.linspace(220e-9, 250e-9, 301)
    levels = {"vbg": 0.449, "vctrl": 0.331, "ibl": 0.336, "vbp": 0.367, "vbn": 0.344, "vpre": 0.325,
              "vring": 0.552, "up": 0.0, "upb": 0.7, "dn": 0.0, "dnb": 0.7, "xldo.gate": 0.21,
              "xldo.vbgf": 0.45, "xlpf.c1n": 0.331, "xbias.mid": 0.324, "xpfd.rst": 0.7, "xcp.ps": 0.56,
              "vdd": 0.7, "vdd#branch": -2.5e-3, "n.xldo.nm9#di": 0.552}
    table = {name: np.full_like(time, level) for name, level in levels.items()}
    table["vring"] = table["vring"] + vring_drift * (time - time[0]) / 30e-9
    return dict(time=time, **table)


def test_power_up_state_is_the_last_point_of_every_node():
    state = loop.power_up_state(saved_power_up())
    assert state["xldo.gate"] == pytest.approx(0.21) and state["vring"] == pytest.approx(0.552)
    assert "vdd#branch" not in state and "n.xldo.nm9#di" not in state and "time" not in state


def test_power_up_state_with_a_moving_or_missing_node_fails():
    # 0.6 mV over 30 ns is 0.4 mV over the last 20 ns, 0.9 mV is 0.6 mV
    assert loop.power_up_state(saved_power_up(0.6e-3))["vring"] == pytest.approx(0.5526)
    with pytest.raises(MeasurementError):
        loop.power_up_state(saved_power_up(0.9e-3))
    table = saved_power_up()
    del table["xldo.vbgf"]
    with pytest.raises(MeasurementError):
        loop.power_up_state(table)


def test_block_state_renames_nets_and_blocks_into_the_ip():
    state = loop.power_up_state(saved_power_up())
    start = loop.block_state(state, loop.CORE_NETS, loop.CORE_BLOCKS[1:4], loop.CORE_PORTS, "xip.")
    assert start["xip.vring"] == pytest.approx(0.552) and start["xip.xldo.gate"] == pytest.approx(0.21)
    assert start["xip.xcp.ps"] == pytest.approx(0.56) and start["xip.upb"] == pytest.approx(0.7)
    assert start["vctrl"] == pytest.approx(0.331) and start["vbg"] == pytest.approx(0.449)
    assert "xip.vdd" not in start and "vdd" not in start and "xip.xbias.mid" not in start
    assert len(start) == len(loop.CORE_NETS) + len(loop.CORE_PORTS) + 4
    same = loop.block_state(state, loop.CORE_NETS, loop.CORE_BLOCKS, loop.CORE_PORTS, "")
    assert same["xbias.mid"] == pytest.approx(0.324) and same["vring"] == pytest.approx(0.552)


def test_block_state_without_a_net_or_block_or_with_nan_fails():
    state = loop.power_up_state(saved_power_up())
    with pytest.raises(MeasurementError):
        loop.block_state({name: value for name, value in state.items() if name != "dnb"},
                         loop.CORE_NETS, loop.CORE_BLOCKS, loop.CORE_PORTS, "xip.")
    with pytest.raises(MeasurementError):
        loop.block_state(state, loop.CORE_NETS, loop.CORE_BLOCKS + ("xring.",), loop.CORE_PORTS, "xip.")
    with pytest.raises(MeasurementError):
        loop.block_state(dict(state, **{"xcp.ps": float("nan")}), loop.CORE_NETS, loop.CORE_BLOCKS,
                         loop.CORE_PORTS, "xip.")


def behavioural_run(tmp_path, vctrl, vring, sensitivity):
    table = (np.arange(0.2, 0.5001, 0.025), 3.5e9 + 1e9 * (np.arange(0.2, 0.5001, 0.025) - 0.3))
    deck = ["behavioural ring", f"Vvctrl vctrl 0 {vctrl}", f"Vvring vring 0 {vring}"]
    deck += loop.behavioural_lines(0.7, 7, table, sensitivity)
    deck += [".ic v(phase)=0", ".control", "tran 5p 100n 0 5p uic", "set wr_singlescale", "set wr_vecnames",
             "wrdata out.txt v(phase) v(div) v(cnt)", ".endc", ".end", ""]
    (tmp_path / "ring.sp").write_text("\n".join(deck))
    subprocess.run(["ngspice", "-b", "ring.sp"], cwd=tmp_path, capture_output=True, check=True, timeout=60)
    data = np.loadtxt(tmp_path / "out.txt", skiprows=1)
    return data[:, 0], data[:, 1], data[:, 2], data[:, 3]


def test_behavioural_divider_runs_at_the_curve_over_twice_the_ratio(tmp_path):
    t, phase, div, cnt = behavioural_run(tmp_path, 0.35, 0.55, 0.5)
    div_edges = waveform.crossings(t, div, 0.35)
    cnt_edges = waveform.crossings(t, cnt, 0.35)
    assert 1 / np.mean(np.diff(div_edges)) == pytest.approx(3.55e9 / 14, rel=1e-4)
    assert 1 / np.mean(np.diff(cnt_edges)) == pytest.approx(3.55e9 / 2, rel=1e-4)
    assert loop_measure.phase_edges(t, loop.F_REF * t + phase) == pytest.approx(div_edges, abs=0.2e-12)


def test_behavioural_ring_speeds_up_with_its_rail(tmp_path):
    t, _, div, _ = behavioural_run(tmp_path, 0.3, 0.55 * 1.02, 0.5)
    assert 1 / np.mean(np.diff(waveform.crossings(t, div, 0.35))) == pytest.approx(3.5e9 * 1.01 / 14, rel=1e-4)


def test_behavioural_ring_needs_an_ordered_curve():
    with pytest.raises(MeasurementError):
        loop.behavioural_lines(0.7, 7, ([0.3, 0.2], [3.5e9, 3.4e9]), 0.5)
    with pytest.raises(MeasurementError):
        loop.behavioural_lines(0.7, 7, ([0.2, 0.3], [3.5e9, -1.0]), 0.5)
    with pytest.raises(MeasurementError):
        loop.behavioural_lines(0.7, 7, ([0.2], [3.5e9]), 0.5)


def fake_runs(monkeypatch, tmp_path, logs):
    """ngspice.run that writes the next log and fails while it names a cause; records the steps"""
    steps = []
    monkeypatch.setattr(loop.ngspice, "workdir", lambda: tmp_path)

    def run(deck, title):
        steps.append(float(deck))
        text = logs[len(steps) - 1]
        (tmp_path / f"{title}.log").write_text(text)
        if text:
            raise loop.SimulationError(f"{title}: ngspice exited with 1")
        (tmp_path / f"{title}.txt").write_text("time v(div)\n0 0\n1e-9 0.7\n")

    monkeypatch.setattr(loop.ngspice, "run", run)
    return steps


def test_a_run_that_stops_on_a_step_is_repeated_finer(monkeypatch, tmp_path):
    steps = fake_runs(monkeypatch, tmp_path, ["doAnalyses: TRAN: Timestep too small; time = 7.1e-09", ""])
    table, step = loop.run_retried(lambda step: str(step), "run", (2e-12, 1.5e-12))
    assert steps == [2e-12, 1.5e-12] and step == 1.5e-12
    assert table["v(div)"][-1] == 0.7


def test_a_failed_operating_point_or_other_stop_is_not_repeated(monkeypatch, tmp_path):
    steps = fake_runs(monkeypatch, tmp_path, ["Error: Transient op failed, timestep too small", ""])
    with pytest.raises(loop.SimulationError):
        loop.run_retried(lambda step: str(step), "run", (2e-12, 1.5e-12))
    assert steps == [2e-12]
    steps = fake_runs(monkeypatch, tmp_path, ["singular matrix", ""])
    with pytest.raises(loop.SimulationError):
        loop.run_retried(lambda step: str(step), "run", (2e-12, 1.5e-12))
    assert steps == [2e-12]


def test_the_finest_step_is_not_repeated(monkeypatch, tmp_path):
    steps = fake_runs(monkeypatch, tmp_path, ["time reversal", "time reversal"])
    with pytest.raises(loop.SimulationError):
        loop.run_retried(lambda step: str(step), "run", (2e-12, 1.5e-12))
    assert steps == [2e-12, 1.5e-12]


def fake_pairs(monkeypatch, tmp_path, logs):
    """lock probe and lock run decks named by title and step; a run fails while its log names a cause"""
    decks = []
    monkeypatch.setattr(loop.ngspice, "workdir", lambda: tmp_path)
    monkeypatch.setattr(loop, "loop_deck", lambda *arguments, step: f"{arguments[8]} {step:g}")

    def run(deck, title):
        decks.append(deck)
        text = logs[len(decks) - 1]
        (tmp_path / f"{title}.log").write_text(text)
        if text:
            raise loop.SimulationError(f"{title}: ngspice exited with 1")
        # DIV crosses mid-supply rising at 1.5, 5.5 and 9.5 ns
        time = np.arange(0, 10.01, 0.2) * 1e-9
        div = np.where((time % 4e-9 > 1.55e-9) & (time % 4e-9 < 3.55e-9), 0.7, 0.0)
        rows = "\n".join(f"{t:.6e} {v:g}" for t, v in zip(time, div))
        (tmp_path / f"{title}.txt").write_text("time v(div)\n" + rows + "\n")

    monkeypatch.setattr(loop.ngspice, "run", run)
    return decks


def test_a_lock_run_that_stops_on_a_step_takes_a_new_probe_at_the_finer_step(monkeypatch, tmp_path):
    decks = fake_pairs(monkeypatch, tmp_path, ["", "doAnalyses: TRAN: Timestep too small", "", ""])
    edges, _, enable, first_ref, _ = loop.probe_and_lock({"vdd": 0.7}, 22, 24, 7, {}, 70e-12)
    assert decks == ["lock_probe 3e-12", "lock 3e-12", "lock_probe 2e-12", "lock 2e-12"]
    assert first_ref == pytest.approx(edges[1] - 70e-12) and enable == pytest.approx(first_ref - 2e-9)


def test_a_probe_that_stops_on_a_step_is_repeated_before_any_lock_run(monkeypatch, tmp_path):
    decks = fake_pairs(monkeypatch, tmp_path, ["time reversal", "", ""])
    loop.probe_and_lock({"vdd": 0.7}, 22, 24, 7, {}, 70e-12)
    assert decks == ["lock_probe 3e-12", "lock_probe 2e-12", "lock 2e-12"]


def test_a_lock_run_without_an_operating_point_or_at_the_finest_step_is_not_repeated(monkeypatch, tmp_path):
    decks = fake_pairs(monkeypatch, tmp_path, ["", "Error: Transient op failed, timestep too small"])
    with pytest.raises(loop.SimulationError):
        loop.probe_and_lock({"vdd": 0.7}, 22, 24, 7, {}, 70e-12)
    assert decks == ["lock_probe 3e-12", "lock 3e-12"]
    decks = fake_pairs(monkeypatch, tmp_path, ["", "time reversal"] * 3)
    with pytest.raises(loop.SimulationError):
        loop.probe_and_lock({"vdd": 0.7}, 22, 24, 7, {}, 70e-12)
    assert decks[-1] == "lock 1.5e-12" and len(decks) == 6
