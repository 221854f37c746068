import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "study"))
from coupling import CouplingError, coupling_ff  # noqa: E402

NETLIST = """* stand-in
.subckt cell MID OUT GO
C1 MID OUT 1.5f
C2 MID__a_1_2 OUT__b_3 0.25f
C3 OUT MID 250a
C4 MID GO 9f
C5 OUT 0 2f
R1 MID MID__a_1_2 10
.ends
"""


def test_sums_every_piece_in_both_orders():
    assert coupling_ff(NETLIST, "MID", "OUT") == pytest.approx(2.0)
    assert coupling_ff(NETLIST, "out", "mid") == pytest.approx(2.0)
    assert coupling_ff(NETLIST, "MID", "GO") == pytest.approx(9.0)


def test_net_without_capacitors_is_an_error():
    with pytest.raises(CouplingError, match="vcm"):
        coupling_ff(NETLIST, "MID", "VCM")


@pytest.mark.parametrize("line", ["C9 MID OUT 1.5x", "C9 MID OUT", "C9 MID OUT nan"])
def test_garbled_capacitor_is_an_error(line):
    with pytest.raises(CouplingError, match="line 9"):
        coupling_ff(NETLIST.replace(".ends", line + "\n.ends"), "MID", "OUT")
