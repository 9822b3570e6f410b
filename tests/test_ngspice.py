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


LDO = """.subckt bias VDD VSS
NM1 VRING GATE VDD VDD pmos_lvt l=20n nfin=4
.ends
.subckt ldo VDD VSS VBG EN IBL VRING
NM1 IBL IBL VSS VSS nmos_lvt l=40n nfin=2
NM8 GATE EN VDD VDD pmos_lvt l=20n nfin=2
NM9 VRING GATE VDD VDD pmos_lvt l=20n nfin=2000
.ends
"""


def test_pass_device_is_found_in_ldo_only():
    assert ngspice.pass_device(LDO) == "nm9"


def test_pass_device_with_swapped_terminals():
    swapped = LDO.replace("NM9 VRING GATE VDD VDD", "NM9 VDD GATE VRING VDD")
    assert ngspice.pass_device(swapped) == "nm9"


def test_pass_device_missing_fails():
    with pytest.raises(SimulationError):
        ngspice.pass_device(LDO.replace("pmos_lvt l=20n nfin=2000", "nmos_lvt l=20n nfin=2000"))
    with pytest.raises(SimulationError):
        ngspice.pass_device("")


def test_bits_order_and_range():
    assert ngspice.bits(24, 6) == [0, 1, 1, 0, 0, 0]
    assert ngspice.bits(1, 2) == [0, 1]
    assert ngspice.bits(2, 2) == [1, 0]
    with pytest.raises(SimulationError):
        ngspice.bits(32, 5)
    with pytest.raises(SimulationError):
        ngspice.bits(-1, 5)


def test_bit_levels_keyed_by_bit_number():
    assert ngspice.bit_levels(5, 3, 0.7) == {2: 0.7, 1: 0.0, 0: 0.7}
    assert ngspice.bit_levels(1, 2, 0.7) == {1: 0.0, 0: 0.7}
    with pytest.raises(ngspice.SimulationError):
        ngspice.bit_levels(8, 3, 0.7)


def test_code_nets_put_each_code_msb_first_in_output_order():
    nets = ngspice.code_nets((1, 32, 63, 0), low="0", high="VDD").split()
    assert len(nets) == 24
    assert nets[:6] == ["0"] * 5 + ["VDD"]
    assert nets[6:12] == ["VDD"] + ["0"] * 5
    assert nets[12:18] == ["VDD"] * 6
    assert nets[18:] == ["0"] * 6
    assert ngspice.code_nets() == " ".join(["0"] * 24)


def test_code_nets_refuse_a_wrong_count_or_width():
    with pytest.raises(ngspice.SimulationError):
        ngspice.code_nets((0, 0, 0))
    with pytest.raises(ngspice.SimulationError):
        ngspice.code_nets((64, 0, 0, 0))
