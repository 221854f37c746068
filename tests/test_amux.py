import importlib
import re

import klayout.db as kdb
import pytest

from conftest import ROOT, instances
from lonbar import blocks, pdk
from lonbar.blocks import row
from lonbar.blocks.apad import PadSize
from lonbar.blocks.tchannel import Switch

amux = importlib.import_module("lonbar.blocks.amux")


@pytest.fixture(scope="module")
def drawn():
    return blocks.amux()


def texts(drawn, purpose):
    """Label strings on every metal's given purpose, with their layer name."""
    found = {}
    for metal in ("Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"):
        index = drawn.layout.find_layer(*pdk.layer(f"{metal}.{purpose}"))
        if index is None:
            continue
        for shape in drawn.cell.shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text.string, []).append(metal)
    return found


# ARGUMENTS
@pytest.mark.parametrize("options, message", [
    ({"channels": 3}, "only 4 channels"),
    ({"channels": 5}, "only 4 channels"),
    ({"channels": True}, "only 4 channels"),
    ({"channels": "4"}, "only 4 channels"),
    ({"switch": (12.0, 24.0)}, "switch = .* must be a Switch"),
    ({"inside": None}, "inside = None must be a Switch"),
    ({"clock": 4}, "clock = 4 must be a Clock"),
    ({"pad": {}}, "pad = {} must be a PadSize"),
    ({"switch": Switch(1e6, 2e6)}, "largest device width, 500 um"),
    ({"clock": amux.Clock(delay_stages=17)}, "delay_stages = 17 is above the largest, 16"),
    ({"clock": amux.Clock(divide=-1)}, "divide = -1 must be at least 0"),
    ({"pad": PadSize(stripes=9)}, "stripes = 9"),
    ({"kit": "nokit"}, "nokit"),
])
def test_bad_arguments_refused(options, message):
    with pytest.raises(ValueError, match=message):
        blocks.amux(**options)


def test_defaults_are_the_signed_off_cells():
    netlist = amux.spice()
    for cell, text in (("tchannel", blocks.tchannel().spice), ("select", blocks.select().spice),
                       ("nonoverlap", blocks.nonoverlap().spice), ("apad", blocks.apad().spice),
                       ("vcm_ref", blocks.vcm_ref().spice)):
        assert text in netlist, cell


# NETLIST
def test_instances_and_ports():
    rows = amux.instances()
    assert [name for name, _, _ in rows] == ["XPAD0", "XCH0", "XPAD1", "XCH1", "XPAD2", "XCH2", "XPAD3", "XCH3",
                                              "XSEL", "XCLK", "XREF"]
    nets = {net for _, _, row in rows for net in row}
    assert set(amux.PORTS) <= nets
    channel = {name: row for name, _, row in rows}
    for k in range(4):
        assert channel[f"XPAD{k}"][:2] == (f"IN{k}", f"CORE{k}")
        assert channel[f"XCH{k}"][:2] == (f"CORE{k}", "OUT")
        assert channel[f"XCH{k}"][4:8] == (f"S{k}", f"SB{k}", f"H{k}", f"HB{k}")


def subcircuits(text):
    """Body lines of every subcircuit by name, comments dropped."""
    found = {}
    for name, ports, body in re.findall(r"^\.subckt (\w+) ([^\n]*)\n(.*?)^\.ends", text, re.M | re.S | re.I):
        found[name.lower()] = (ports.split(), [line for line in body.splitlines() if line and line[0] != "*"])
    return found


def test_generator_and_schematic_agree(built):
    schematic = subcircuits(built("xschem/amux4.spice").read_text())
    generator = subcircuits(amux.spice())
    assert schematic["amux4"][0] == list(amux.PORTS)
    assert sorted(line.split() for line in schematic["amux4"][1]) == sorted(
        [name, *nets, cell] for name, cell, nets in amux.instances())
    for cell in ("tchannel", "select", "nonoverlap", "apad", "vcm_ref"):
        assert schematic[cell][0] == generator[cell][0], cell
        assert instances("\n".join(schematic[cell][1])) == instances("\n".join(generator[cell][1])), cell


def test_committed_symbol_is_the_typed_out_one():
    spec = importlib.util.spec_from_file_location("amux4_sch", ROOT / "xschem" / "amux4_sch.py")
    script = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(script)
    assert (ROOT / "xschem" / "amux4.sym").read_text() == script.typeout.symbol(amux.PORTS, script.INPUTS,
                                                                              inouts=("VCM",))


# LAYOUT
def test_every_port_is_labelled(drawn):
    pins = texts(drawn, "pin")
    assert set(pins) == set(amux.PORTS)
    assert all(len(metals) == 1 for metals in pins.values())
    for k in range(4):
        assert pins[f"IN{k}"] == ["TopMetal2"]


def test_probed_nets_are_named(drawn):
    names = texts(drawn, "text")
    for k in range(4):
        for net in (f"S{k}", f"SB{k}", f"H{k}", f"HB{k}", f"CORE{k}", f"MID{k}"):
            assert net in names, net


def test_cells_are_flat_and_every_pad_device_is_ringed(drawn):
    assert drawn.cell.child_cells() == 0
    assert sorted(entry.name for entry in drawn.ringed) == sorted(f"{device}_PAD{k}" for k in range(4)
                                                                 for device in ("MG", "DN", "DP"))


def test_pads_in_one_row_with_their_channels_below(drawn):
    opening = {k: drawn.pins[f"IN{k}"][0][1] for k in range(4)}
    assert len({round(box.y1, 3) for box in opening.values()}) == 1
    pitch = {round(opening[k + 1].x1 - opening[k].x1, 3) for k in range(3)}
    assert len(pitch) == 1


def test_inner_nets_are_named(drawn):
    names = texts(drawn, "text")
    for k in range(4):
        for net in ("GO", "GOB", "GI", "GIB", "GS", "GSB"):
            assert f"{net}{k}" in names, f"{net}{k}"
    for net in ("sel_l1", "sel_l1b", "sel_l0", "sel_l0b", "sel_le", "sel_leb", "clk_f0_q", "clk_f0_qb", "clk_p1",
                "clk_p2"):
        assert net in names, net
    assert not any(name.startswith("sel_") and name[4:] in blocks.select().ports for name in names)


def test_control_pairs_have_one_length(drawn):
    lengths = {net: drawn.routes[net] for net in drawn.routes if net[:-1] in ("S", "SB", "H", "HB")}
    assert len(lengths) == 16
    assert max(lengths.values()) - min(lengths.values()) < pdk.GRID_UM
    assert min(lengths.values()) > 100.0


# The track order keeps a riser from a channel pin off a drop to a control-row pin at the same x.
@pytest.mark.parametrize("first, second", [("a", "b"), ("b", "a")])
def test_track_order_puts_the_upper_pin_higher(first, second):
    nets = {first: [(1000, "up"), (9000, "down")], second: [(1100, "down"), (5000, "up")]}
    order = amux.tracks(nets)
    assert order.index(first) > order.index(second)


def test_crossing_risers_are_refused():
    nets = {"a": [(1000, "up"), (5000, "down")], "b": [(1000, "down"), (5000, "up")]}
    with pytest.raises(ValueError, match="cycle"):
        amux.tracks(nets)


# HELD STATE
@pytest.mark.parametrize("channel", range(4))
def test_held_state_closes_one_channel(channel):
    held = amux.held_state(channel)
    assert held["xsel_l1"] == bool(channel & 2) and held["xsel_l0"] == bool(channel & 1)
    assert held["xsel_l1b"] != held["xsel_l1"] and held["xsel_le"] and not held["xsel_leb"]
    assert held["xclk_f0_q"] != held["xclk_f0_qb"]


@pytest.mark.parametrize("channel", [-1, 4, True, 1.0, "0"])
def test_held_state_refuses_a_bad_channel(channel):
    with pytest.raises(ValueError, match="channel"):
        amux.held_state(channel)


def test_settle_refuses_an_oscillating_list():
    ring = [row.Gate("I1", "inv", ("a",), "b"), row.Gate("I2", "inv", ("b",), "c"), row.Gate("I3", "inv", ("c",), "a")]
    with pytest.raises(ValueError, match="does not settle"):
        row.settle(ring, {})
    with pytest.raises(ValueError, match="drives the input a"):
        row.settle(ring, {"a": True})
