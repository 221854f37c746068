import importlib
import importlib.util
import re
import sys
from types import SimpleNamespace

import pytest

from conftest import ROOT, instances
from lonbar import blocks

sys.path.insert(0, str(ROOT / "study"))
import switch  # noqa: E402

nonoverlap = importlib.import_module("lonbar.blocks.nonoverlap")


@pytest.fixture(scope="module")
def drawn():
    return blocks.nonoverlap()


# GENERATOR
@pytest.mark.parametrize("options, message", [
    ({"delay_stages": 0}, "delay_stages = 0 must be at least 1"),
    ({"delay_stages": -2}, "at least 1"),
    ({"delay_stages": 1.5}, "whole number"),
    ({"delay_stages": 4.0}, "whole number"),
    ({"delay_stages": True}, "whole number"),
    ({"delay_stages": "4"}, "whole number"),
    ({"divide": -1}, "divide = -1 must be at least 0"),
    ({"divide": False}, "whole number"),
    ({"divide": None}, "whole number"),
])
def test_refusals(options, message):
    with pytest.raises(ValueError, match=message):
        blocks.nonoverlap(**options)


@pytest.mark.parametrize("stages", [1, 2, 4, 7])
def test_chain_has_the_pairs_asked_for(stages):
    chain = [g for g in nonoverlap.gates(delay_stages=stages) if g.name.startswith("ID1_")]
    assert len(chain) == 2 * stages
    assert chain[0].inputs == ("PH1",) and chain[-1].output == "d1"
    assert [g.size.l for g in chain[:2]] == [nonoverlap.DELAY_FAST.l, nonoverlap.DELAY_SLOW.l]


@pytest.mark.parametrize("divide, flip_flops", [(0, 1), (1, 1), (3, 3)])
def test_divider_stages(divide, flip_flops):
    names = {g.name for g in nonoverlap.gates(divide=divide)}
    assert {n[:2] for n in names if re.match(r"F\d+Q$", n)} == {f"F{k}" for k in range(flip_flops)}


def test_every_flip_flop_is_set_by_en():
    setters = [g for g in nonoverlap.gates(divide=3) if "setb" in g.inputs]
    assert sorted(g.name for g in setters) == sorted(f"F{k}{n}" for k in range(3) for n in ("N1", "Q"))


def test_generator_and_schematic_agree(built, drawn):
    schematic = built("xschem/nonoverlap.spice").read_text()
    assert re.search(r"^\.subckt nonoverlap " + " ".join(nonoverlap.PORTS) + r"\s*$", schematic, re.M | re.I)
    assert instances(schematic) == instances(drawn.spice)
    assert len(instances(schematic)) == len(nonoverlap.devices()) == 98


def test_ports_labelled_on_metal(drawn):
    assert set(drawn.pins) == set(nonoverlap.PORTS) == set(drawn.ports)
    layers = {name: shapes[0][0] for name, shapes in drawn.pins.items()}
    assert layers == dict.fromkeys(nonoverlap.PORTS[:6], "Metal3") | {"VDD": "Metal2", "VSS": "Metal2"}
    bbox = drawn.cell.bbox()
    assert (bbox.left, bbox.bottom) == (0, 0)
    assert [c.name for c in drawn.layout.each_cell()] == ["nonoverlap"]


def test_track_assignment_shares_tracks_only_apart():
    spans = [("a", 0.0, 5.0), ("b", 5.5, 9.0), ("c", 5.7, 6.0), ("d", 1.0, 2.0)]
    tracks = nonoverlap._tracks(spans)
    assert tracks == {"a": 0, "d": 1, "b": 1, "c": 0}


# FUNCTION BEFORE LAYOUT
DIVIDER_BENCH = """
x1 clk en ph1 ph1b ph2 ph2b vdd 0 nonoverlap
c1 ph1 0 0.25p
c2 ph1b 0 0.25p
c3 ph2 0 0.25p
c4 ph2b 0 0.25p
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 3n 0 3.1n {vdd})
vclk clk 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
.control
tran 10p 100n
let mid = 0.5 * mean(v(vdd))
meas tran r1 when v(ph1)=mid rise=1
meas tran r2 when v(ph1)=mid rise=2
meas tran r3 when v(ph1)=mid rise=3
meas tran f2 when v(ph1)=mid fall=2
let period_ns = (r3 - r2) * 1e9
let high_ns = (f2 - r2) * 1e9
let start_ns = r1 * 1e9
print period_ns high_ns start_ns
.endc
"""


# The first phase 1 starts after the first CLK edge after EN that the divider takes: the falling one
# at 10 ns for divide 0, the rising one at 5 ns otherwise. A phase lasts half a phase period, less the
# gap and the flip-flop's delay.
@pytest.mark.parametrize("divide, period, start", [(0, 10.0, 10.0), (1, 20.0, 5.0), (2, 40.0, 5.0)])
def test_divider_function(tmp_path, divide, period, start):
    cell = SimpleNamespace(netlist=lambda: nonoverlap.spice(divide=divide))
    run = switch.Run("divide", "typ", 1.08, DIVIDER_BENCH)
    figures = switch.simulate(run, cell, tmp_path).values
    assert figures["period_ns"] == pytest.approx(period, rel=1e-3)
    assert period / 2 - 2.0 < figures["high_ns"] < period / 2
    assert start < figures["start_ns"] < start + 2.0


# The Makefile types the schematics out again when a generator changes, so a stale committed copy
# would pass unnoticed through the netlist comparison above.
@pytest.mark.parametrize("cell", ["nonoverlap", "tchannel"])
def test_committed_schematic_is_the_typed_out_one(cell):
    spec = importlib.util.spec_from_file_location(f"{cell}_sch", ROOT / "xschem" / f"{cell}_sch.py")
    script = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(script)
    assert (ROOT / "xschem" / f"{cell}.sch").read_text() == script.schematic()
