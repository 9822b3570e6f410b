import pytest

import loop
from ngspice import SimulationError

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
    assert loop.pass_device(LDO) == "nm9"


def test_pass_device_with_swapped_terminals():
    swapped = LDO.replace("NM9 VRING GATE VDD VDD", "NM9 VDD GATE VRING VDD")
    assert loop.pass_device(swapped) == "nm9"


def test_pass_device_missing_fails():
    with pytest.raises(SimulationError):
        loop.pass_device(LDO.replace("pmos_lvt l=20n nfin=2000", "nmos_lvt l=20n nfin=2000"))
    with pytest.raises(SimulationError):
        loop.pass_device("")


def test_bits_order():
    assert loop.bits(24, 6) == [0, 1, 1, 0, 0, 0]
    assert loop.bits(1, 2) == [0, 1]
