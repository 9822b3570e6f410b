import pytest

import ngspice
import pump


def fake_run(tmp_path, monkeypatch, stopped, message="Timestep too small; time = 7e-09"):
    """ngspice.run stand-in that stops at the steps in stopped, recording the decks"""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    decks = []

    def run(deck, name, folder=None):
        decks.append(deck)
        if any(f" 0 {step}\n" in deck for step in stopped):
            (tmp_path / f"{name}.log").write_text(f"doAnalyses: TRAN:  {message}\n")
            raise ngspice.SimulationError(f"{name}: {message}")
        return "DONE"

    monkeypatch.setattr(ngspice, "run", run)
    return decks


def test_lock_run_takes_the_longer_step_first(tmp_path, monkeypatch):
    decks = fake_run(tmp_path, monkeypatch, stopped=())
    assert pump.run_stepped("tran 1p 2.5e-08 0 LOCK_STEP\n", "pump_ripple") == "DONE"
    assert decks == ["tran 1p 2.5e-08 0 1.5p\n"]


def test_lock_run_stopped_on_the_step_is_run_again_at_one_picosecond(tmp_path, monkeypatch):
    decks = fake_run(tmp_path, monkeypatch, stopped=("1.5p",))
    assert pump.run_stepped("tran 1p 2.5e-08 0 LOCK_STEP\n", "pump_ripple") == "DONE"
    assert decks == ["tran 1p 2.5e-08 0 1.5p\n", "tran 1p 2.5e-08 0 1p\n"]


def test_lock_run_fails_on_other_errors_and_at_the_last_step(tmp_path, monkeypatch):
    decks = fake_run(tmp_path, monkeypatch, stopped=("1.5p",), message="singular matrix")
    with pytest.raises(ngspice.SimulationError, match="singular"):
        pump.run_stepped("tran 1p 2.5e-08 0 LOCK_STEP\n", "pump_enable")
    assert len(decks) == 1

    decks = fake_run(tmp_path, monkeypatch, stopped=("1.5p", "1p"))
    with pytest.raises(ngspice.SimulationError, match="too small"):
        pump.run_stepped("tran 1p 2.5e-08 0 LOCK_STEP\n", "pump_enable")
    assert len(decks) == 2
