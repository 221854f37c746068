import os
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "study"))
import amux4_rc  # noqa: E402

PORTS = "IN0 IN1 IN2 IN3 OUT SEL1 SEL0 EN CLK PH1 PH1B PH2 PH2B VCM VDD VSS"

CELLS = f"""* The cells of bench gap
.subckt tgate A B G GB VDD VSS
XN A G B VSS sg13_lv_nmos w=2u l=0.13u
.ends tgate
* amux4, extracted by Magic
.subckt amux4 {PORTS}
X0 OUT xch0_go mid0 VSS sg13_lv_nmos ad=1.36p w=4u l=0.35u pre_layout=0
X1 VSS IN0 dantenna l=0.78u w=28u
Cw0 CLK EN 6.06321e-15
.ends amux4
"""

# Magic lists every label as a port, in its own order, and splits each net into pieces.
MAGIC = f"""* NGSPICE file created from amux4.ext - technology: ihp-sg13g2

.subckt amux4 VDD IN0 IN1 IN2 IN3 EN CLK PH1 PH1B PH2 PH2B SEL1 SEL0 VCM OUT VSS
+ GO0 MID0 CORE0 clk_a1
X0 OUT.t1 GO0.t2 MID0.t3 VSS.t4 sg13_lv_nmos ad=1.36p w=4u l=0.35u
X1 IN0.t0 CORE0.t1 VSS.t5 rppd l=1.1u w=2u
R0 GO0 GO0.t2 12.5
R1 MID0.t3 MID0 0.5
R2 IN0 IN0.t0 0.2
R3 CORE0.t1 CORE0 0.3
R4 VSS VSS.t4 0.1
R5 VSS.t4 VSS.t5 0.1
R6 OUT OUT.t1 0.1
C0 GO0.t2 VSS.t4 1.5f
C1 a_100_200# clk_a1 0.2f $ **FLOATING
C2 CLK EN 0
.ends
"""


def block():
    plain = CELLS.replace("X0 OUT", "XR IN0 core0 VSS rppd l=1.1u w=2u\nX0 OUT")
    return amux4_rc.rc_block(MAGIC, plain), plain


# SWAP
def test_swap_replaces_amux4_and_keeps_the_other_cells():
    new = f".subckt amux4 {PORTS}\nR1 IN0 OUT 1k\n.ends amux4\n"
    swapped = amux4_rc.swap(CELLS, new)
    assert "R1 IN0 OUT 1k" in swapped
    assert "xch0_go" not in swapped
    assert "XN A G B VSS sg13_lv_nmos w=2u l=0.13u" in swapped
    assert swapped.count(".subckt") == 2


def test_swap_without_amux4_in_the_cells_raises():
    cells = CELLS.replace(".subckt amux4", ".subckt amux2")
    with pytest.raises(amux4_rc.RcError, match="no subcircuit amux4"):
        amux4_rc.swap(cells, f".subckt amux4 {PORTS}\n.ends\n")


def test_swap_without_amux4_in_the_new_netlist_raises():
    with pytest.raises(amux4_rc.RcError, match="no subcircuit amux4"):
        amux4_rc.swap(CELLS, f".subckt tgate {PORTS}\n.ends\n")


def test_swap_with_ports_in_another_order_raises():
    reordered = PORTS.replace("SEL1 SEL0", "SEL0 SEL1")
    with pytest.raises(amux4_rc.RcError, match="ports of amux4 differ"):
        amux4_rc.swap(CELLS, f".subckt amux4 {reordered}\n.ends\n")


def test_swap_with_a_port_missing_raises():
    with pytest.raises(amux4_rc.RcError, match="ports of amux4 differ"):
        amux4_rc.swap(CELLS, f".subckt amux4 {PORTS.replace(' VCM', '')}\n.ends\n")


# RC NETLIST
@pytest.mark.parametrize("label, net", [("GO0", "xch0_go"), ("GSB3", "xch3_gsb"), ("clk_f0_n1", "xclk_f0_n1"),
                                        ("sel_l0b", "xsel_l0b"), ("MID2", "mid2"), ("SB1", "sb1"), ("PH1B", "PH1B")])
def test_labels_take_the_schematic_names(label, net):
    assert amux4_rc.label_net(label, PORTS.split()) == net


def test_rc_block_is_in_signoff_terms():
    rc, _ = block()
    lines = rc.splitlines()
    assert lines[1] == f".subckt amux4 {PORTS}"
    assert "X0 OUT.t1 xch0_go.t2 mid0.t3 VSS.t4 sg13_lv_nmos ad=1.36p w=4u l=0.35u pre_layout=0" in lines
    assert "X1 IN0.t0 core0.t1 VSS.t5 rppd l=1.1u w=2u postsim=1" in lines
    assert "Xantenna0 VSS IN0 dantenna l=0.78u w=28u" in lines
    assert "Rfloat0 a_100_200_ 0 1e15" in lines
    assert not any(line.startswith("C2 ") for line in lines)
    assert sum(line.startswith("R") and not line.startswith("Rfloat") for line in lines) == 7


def test_rc_block_holds_signoff_devices():
    rc, plain = block()
    assert amux4_rc.same_devices(rc, plain) == 3
    assert amux4_rc.same_devices(amux4_rc.shorted(rc), plain) == 3


def test_a_device_on_another_net_is_caught():
    rc, plain = block()
    with pytest.raises(amux4_rc.RcError, match="differs from signoff"):
        amux4_rc.same_devices(rc, plain.replace("X0 OUT xch0_go", "X0 OUT xch0_gi"))


def test_shorted_block_has_whole_nets_and_no_wires():
    short = amux4_rc.shorted(block()[0]).splitlines()
    assert "X0 OUT xch0_go mid0 VSS sg13_lv_nmos ad=1.36p w=4u l=0.35u pre_layout=0" in short
    assert "X1 IN0 core0 VSS rppd l=1.1u w=2u" in short
    assert [line for line in short if line.startswith("R")] == ["Rfloat0 a_100_200_ 0 1e15", "Rfloat1 xclk_a1 0 1e15"]


# FIGURES
GAP_LOG = """Note: No compatibility mode selected!
gap_min_ns = 5.9758900000e-01
gap_pass = 1.0000000000e+00
gate_min_ns = 6.0614000000e-01
phase_min_ns = 5.9758900000e-01
"""


def test_reads_the_printed_figures():
    names = ("gap_min_ns", "gate_min_ns", "phase_min_ns")
    assert amux4_rc.read_figures(GAP_LOG, names) == {"gap_min_ns": 0.597589, "gate_min_ns": 0.60614,
                                                      "phase_min_ns": 0.597589}


def test_a_missing_figure_raises():
    with pytest.raises(amux4_rc.RcError, match="no figure gap_runt_ns"):
        amux4_rc.read_figures(GAP_LOG, ("gap_min_ns", "gap_runt_ns"))


@pytest.mark.parametrize("line", ["gap_min_ns = nan", "gap_min_ns = 5.97e-01ns", "gap_min_ns =", "gap_min_ns = 0.5 0.6"])
def test_a_garbled_figure_line_raises(line):
    with pytest.raises(amux4_rc.RcError, match="garbled"):
        amux4_rc.read_figures(GAP_LOG.replace("gap_min_ns = 5.9758900000e-01", line), ("gap_min_ns",))


def test_a_floating_wire_network_gets_one_path_to_ground():
    wires = [("a.n1", "a.n2"), ("b.t1", "b")]
    assert amux4_rc.floating(wires, {"a.n2", "b", "c"}, {"VSS", "b.t1"}) == ["a.n1", "c"]


def test_an_unexpected_element_raises():
    with pytest.raises(amux4_rc.RcError, match="unexpected element"):
        amux4_rc.rc_block(MAGIC.replace("C2 CLK EN 0", "D0 IN0 VSS dantenna"), block()[1])


def test_a_negative_capacitor_raises():
    with pytest.raises(amux4_rc.RcError, match="negative capacitor C2"):
        amux4_rc.rc_block(MAGIC.replace("C2 CLK EN 0", "C2 CLK EN -0.1f"), block()[1])


def test_node_names_hold_only_whole_nodes():
    rc, plain = block()
    assert {"xch0_go", "mid0", "vss", "vcm"} <= amux4_rc.node_names(rc)
    cut = amux4_rc.rc_block(MAGIC.replace("R0 GO0 GO0.t2", "R0 GO0.n1 GO0.t2"), plain)
    assert "xch0_go" not in amux4_rc.node_names(cut)
    assert "xch0_go" in amux4_rc.node_names(amux4_rc.shorted(cut))


def test_a_figure_printed_twice_raises():
    with pytest.raises(amux4_rc.RcError, match="printed twice"):
        amux4_rc.read_figures(GAP_LOG + "gap_min_ns = 5.0e-01\n", ("gap_min_ns",))


# RUNS
@pytest.mark.parametrize("text, status", [("Error: no such vector go_on_0\n", 0), ("run simulation(s) aborted\n", 0),
                                          ("doAnalyses: TRAN:  Timestep too small\n", 0), (GAP_LOG, 1)])
def test_a_failed_run_raises(text, status):
    with pytest.raises(amux4_rc.RcError, match="ngspice failed"):
        amux4_rc.check_log(text, status, "run.log")


def test_a_clean_log_passes():
    amux4_rc.check_log(GAP_LOG + "error_max = 1.0\nWarning: singular matrix:  check node x1.xch2_n3b\n", 0, "run.log")


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """An ngspice on PATH that runs the shell commands in its deck."""
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    fake = bin_folder / "ngspice"
    fake.write_text('#!/bin/sh\nshift\n. "$1"\n')
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}:{os.environ['PATH']}")

    def folder(name, commands):
        run = tmp_path / name
        run.mkdir()
        (run / "run.sp").write_text(commands + "\n")
        return run
    return folder


def test_simulate_returns_the_log(fake_ngspice):
    text, seconds = amux4_rc.simulate(fake_ngspice("good", "echo 'gap_min_ns = 5.0e-01'"))
    assert amux4_rc.read_figures(text, ("gap_min_ns",)) == {"gap_min_ns": 0.5}
    assert seconds >= 0


def test_simulate_stops_a_run_past_its_time(fake_ngspice, monkeypatch):
    monkeypatch.setattr(amux4_rc, "TIMEOUT_S", 0.5)
    with pytest.raises(amux4_rc.RcError, match="was stopped"):
        amux4_rc.simulate(fake_ngspice("slow", "exec sleep 30"))


def test_every_run_goes_on_after_one_fails(fake_ngspice):
    folders = {("gap", "typ", "rc"): fake_ngspice("bad", "exit 3"),
               ("gap", "typ", "c"): fake_ngspice("good", "echo 'gap_min_ns = 5.0e-01'")}
    runs, failures = amux4_rc.run_all(folders, 2)
    assert list(runs) == [("gap", "typ", "c")]
    assert "status 3" in failures["gap", "typ", "rc"]


def test_a_runt_figure_that_moved_in_one_kind_alone_gets_a_note():
    figures = {kind: {"gap_runt_ns": 0.5, "gap_runt_gate_ns": 1000.0} for kind in amux4_rc.KINDS}
    figures["rc"]["gap_runt_gate_ns"] = 0.91
    result = {"bench": "gap", "figures": figures, "drift": []}
    assert list(amux4_rc.notes(result)) == ["gap_runt_gate_ns reads 1000 (nothing moved in the runt run) in c, short alone"]


@pytest.mark.parametrize("word, farads", [("1.5f", 1.5e-15), ("1.5fF", 1.5e-15), ("2e-15", 2e-15), ("3meg", 3e6)])
def test_values_with_a_scale_are_read(word, farads):
    assert amux4_rc.value(word) == pytest.approx(farads)


@pytest.mark.parametrize("word", ["1.5x", "1.5F2", "f1", ""])
def test_garbled_value_raises(word):
    with pytest.raises(amux4_rc.RcError, match="cannot read"):
        amux4_rc.value(word)
