import pytest

import ngspice
from ngspice import SimulationError


def test_read_table(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a) v(b)\n 0 0.1 0.2\n 1e-9 0.3 0.4\n")
    table = ngspice.read_table(path)
    assert table["v(b)"][1] == pytest.approx(0.4)
    assert table["time"][1] == pytest.approx(1e-9)


def test_read_table_missing_and_garbled(tmp_path):
    with pytest.raises(SimulationError):
        ngspice.read_table(tmp_path / "none.txt")
    path = tmp_path / "bad.txt"
    path.write_text(" time v(a)\n 0 0.1 0.3\n")
    with pytest.raises(SimulationError):
        ngspice.read_table(path)
    path.write_text(" time v(a)\n 0 zero\n")
    with pytest.raises(SimulationError):
        ngspice.read_table(path)
    path.write_text("")
    with pytest.raises(SimulationError):
        ngspice.read_table(path)


def test_log_errors_are_caught():
    ngspice.check_log("Warning: Model issue on line 35\nNo. of Data Rows : 10\n")
    with pytest.raises(SimulationError):
        ngspice.check_log("Error: no such vector v(x)\n")
    with pytest.raises(SimulationError):
        ngspice.check_log("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")


def test_measures():
    values = ngspice.measures("f_ghz = 3.5\nfoo bar\nkvco               =  1.200000e+09\n")
    assert values == {"f_ghz": 3.5, "kvco": 1.2e9}


def test_environment_required(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SimulationError):
        ngspice.preamble()
