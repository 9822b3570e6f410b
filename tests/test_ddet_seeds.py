import numpy as np
import pytest

import ddet_seeds
import ngspice
from ddet_seeds import (MIDDLE, TRAN_OPTIONS, circuit, decided_threshold, levels, probe_lines, ramp_readings,
                        search_code, search_lines, trim_margin, worst_of)
from waveform import MeasurementError

SETTINGS = {"vdd": 0.7, "rscale": 1.2, "cscale": 1.1}


# threshold from decisions
def test_threshold_of_a_rising_ramp_lies_between_the_last_low_and_the_first_high():
    values = np.arange(-1.0, 1.01, 0.1) * 1e-3
    decisions = (values > 0.33e-3).astype(int)
    assert decided_threshold(values, decisions) == pytest.approx(0.35e-3, abs=1e-9)


def test_threshold_of_a_falling_ramp():
    values = np.arange(1.0, -1.01, -0.1) * 1e-3
    decisions = (values > -0.42e-3).astype(int)
    assert decided_threshold(values, decisions, rising=False) == pytest.approx(-0.45e-3, abs=1e-9)


def test_threshold_of_a_bisection_in_any_order():
    values = [0.0, 16e-3, 8e-3, 4e-3, 6e-3, 5e-3, 4.5e-3, 4.75e-3]
    decisions = [int(value > 4.6e-3) for value in values]
    assert decided_threshold(values, decisions, rising=None) == pytest.approx(4.625e-3, abs=1e-9)


def test_swapped_chop_sense_is_caught():
    values = np.arange(-1.0, 1.01, 0.1) * 1e-3
    inverted = (values < 0.33e-3).astype(int)
    with pytest.raises(MeasurementError, match="lost its sense"):
        decided_threshold(values, inverted)
    with pytest.raises(MeasurementError, match="lost its sense"):
        decided_threshold(values[::-1], inverted[::-1], rising=None)


def test_threshold_outside_the_readings_fails():
    values = np.arange(-1.0, 1.01, 0.1) * 1e-3
    with pytest.raises(MeasurementError, match="every decision is 0"):
        decided_threshold(values, np.zeros(values.size, dtype=int))
    with pytest.raises(MeasurementError, match="every decision is 1"):
        decided_threshold(values, np.ones(values.size, dtype=int))


def test_chatter_takes_the_middle_of_the_band_and_wide_chatter_fails():
    values = np.arange(-1.0, 1.01, 0.1) * 1e-3
    decisions = (values > 0.25e-3).astype(int)
    decisions[14] = 0
    assert decided_threshold(values, decisions) == pytest.approx(0.35e-3, abs=1e-9)
    noisy = np.array([0, 1] * 10 + [1])
    with pytest.raises(MeasurementError, match="disagree"):
        decided_threshold(values, noisy)


def test_garbled_decisions_fail():
    with pytest.raises(MeasurementError, match="neither 0 nor 1"):
        decided_threshold([0.0, 1e-3], [0, 0.7])
    with pytest.raises(MeasurementError, match="not finite"):
        decided_threshold([0.0, np.nan], [0, 1])
    with pytest.raises(MeasurementError, match="equal lists"):
        decided_threshold([0.0, 1e-3, 2e-3], [0, 1])


def test_cmp_between_the_rails_fails():
    assert list(levels([0.0, 0.69, 0.01], 0.7)) == [0, 1, 0]
    with pytest.raises(MeasurementError, match="between the rails"):
        levels([0.0, 0.35], 0.7)


# worst of the seeds
def test_worst_of_in_both_orders():
    assert worst_of([0.02, 0.29], ["seed 1", "seed 2"]) == (0.29, "seed 2")
    assert worst_of([0.29, 0.02], ["seed 1", "seed 2"]) == (0.29, "seed 1")
    with pytest.raises(MeasurementError):
        worst_of([], [])
    with pytest.raises(MeasurementError):
        worst_of([0.1, np.inf], ["seed 1", "seed 2"])


def test_trim_margin_takes_the_larger_threshold():
    result = {"trim_step_mv": 0.4, "offset_mv": -3.0, "offset_chop_mv": 5.0}
    assert trim_margin(result) == pytest.approx(63 * 0.4 - 5.0)


# null search
def test_search_follows_the_votes_in_both_chop_states():
    threshold = {0: lambda code: 0.4 * (code - 70.3), 1: lambda code: -0.4 * (code - 70.3)}
    for chop in (0, 1):
        found, trials, decisions = 0, [], []
        for index in range(7):
            trial = found | (MIDDLE >> index)
            decision = int(threshold[chop](trial) < 0)
            trials.append(trial)
            decisions.append(decision)
            if decision != chop:
                found = trial
        assert search_code(trials, decisions, chop) == 70
    with pytest.raises(MeasurementError, match="not 96"):
        search_code([64, 32, 48, 56, 60, 62, 63], [1, 0, 0, 0, 0, 0, 0], 0)


# logs
def test_probe_and_search_lines_are_read_and_garbled_ones_fail():
    text = "probe low 0 0.001 0.7\nprobe low 1 -0.002 2e-05\nsearch high 0 64 0.7\n"
    assert probe_lines(text, "low") == ([0.001, -0.002], [0.7, 2e-05])
    with pytest.raises(MeasurementError, match="no probe lines"):
        probe_lines(text, "high")
    with pytest.raises(MeasurementError, match="missing or out of order"):
        probe_lines("probe low 1 0.001 0.7\n", "low")
    with pytest.raises(MeasurementError, match="garbled"):
        probe_lines("probe low 0 0.0.1 0.7\n", "low")
    with pytest.raises(MeasurementError, match="missing or out of order"):
        search_lines(text, "high")
    full = "".join(f"search high {index} {64 + index} 0.7\n" for index in range(7))
    assert search_lines(full, "high")[0] == list(range(64, 71))
    with pytest.raises(MeasurementError, match="not whole"):
        search_lines(full.replace("search high 3 67", "search high 3 67.5"), "high")


def test_missing_ramp_measure_fails():
    text = "reading0 = -1.0e-03\ndecision0 = 1.0e-05\nreading1 = 1.0e-03\n"
    with pytest.raises(MeasurementError, match="decision1 missing"):
        ramp_readings(text, 2)
    values, cmp = ramp_readings(text + "decision1 = 7.0e-01\n", 2)
    assert values == [-1e-3, 1e-3] and cmp == [1e-5, 0.7]


# deck
def test_circuit_sets_mismatch_chop_trim_and_source_impedance():
    text = circuit(SETTINGS, "* preamble", 75, 1, "* source")
    assert ".param mm=1" in text
    assert "Vchop CHOP 0 0.7" in text
    bits = {line.split()[0]: float(line.split()[3]) for line in text.splitlines() if line.startswith("Vtrim")}
    assert bits == {"Vtrim6": 0.7, "Vtrim5": 0.0, "Vtrim4": 0.0, "Vtrim3": 0.7, "Vtrim2": 0.0,
                    "Vtrim1": 0.7, "Vtrim0": 0.7}
    assert "Rsig sigsource SIG 120000" in text
    assert "Csig SIG 0 1.1e-13" in text
    assert "Xcmp VDD 0 SIG REFS REF CHOP EN VTRIM VMID ENB CMP ddet_cmp" in text


# repeated runs
def test_a_collapsed_step_is_run_once_more_tighter_and_other_failures_stand(tmp_path, monkeypatch):
    decks = []

    def collapsing(deck, name, folder):
        decks.append(deck)
        if "trtol=1" not in deck:
            (folder / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small; trouble with node sig\n")
            raise ngspice.SimulationError(f"{name}: ngspice exited with 1")
        return "DONE"

    monkeypatch.setattr(ngspice, "run", collapsing)
    assert ddet_seeds.run(f"* deck\n{TRAN_OPTIONS}\n", "ramp", tmp_path) == "DONE"
    assert len(decks) == 2 and "trtol=1" in decks[1]

    def failing(deck, name, folder):
        (folder / f"{name}.log").write_text("Error: no such vector\n")
        raise ngspice.SimulationError(f"{name}: ngspice exited with 1")

    monkeypatch.setattr(ngspice, "run", failing)
    with pytest.raises(ngspice.SimulationError):
        ddet_seeds.run(f"* deck\n{TRAN_OPTIONS}\n", "ramp", tmp_path)


def test_a_singular_matrix_in_gmin_stepping_is_run_once_with_source_stepping(tmp_path, monkeypatch):
    decks = []

    def singular(deck, name, folder):
        decks.append((name, deck))
        if "gminsteps=0" not in deck:
            (folder / f"{name}.log").write_text("Note: Starting dynamic gmin stepping\n")
            raise ngspice.SimulationError(f"{name}: Warning: singular matrix:  check node xcmp.inp")
        return "DONE"

    monkeypatch.setattr(ngspice, "run", singular)
    deck = f"* deck\n{ddet_seeds.ROBUST_OPTIONS}\n{TRAN_OPTIONS}\n"
    assert ddet_seeds.run(deck, "probes", tmp_path) == "DONE"
    assert [name for name, _ in decks] == ["probes", "probes_source"]
    assert ddet_seeds.PROBE_OPTIONS in decks[1][1] and TRAN_OPTIONS in decks[1][1]

    def always_singular(deck, name, folder):
        decks.append((name, deck))
        (folder / f"{name}.log").write_text("Warning: singular matrix:  check node inp\n")
        raise ngspice.SimulationError(f"{name}: Warning: singular matrix:  check node inp")

    decks.clear()
    monkeypatch.setattr(ngspice, "run", always_singular)
    with pytest.raises(ngspice.SimulationError):
        ddet_seeds.run(deck, "probes", tmp_path)
    assert [name for name, _ in decks] == ["probes", "probes_source"]
