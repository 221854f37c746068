import importlib
import importlib.util
import re
import shutil
import subprocess
import sys
from types import SimpleNamespace

import pytest

from conftest import ROOT, instances
from test_phasegap import crossings
from lonbar import blocks
from lonbar.blocks import row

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
    ({"delay_stages": 17}, "delay_stages = 17 is above the largest, 16"),
    ({"divide": 9}, "divide = 9 is above the largest, 8"),
    ({"fast": nonoverlap.Size(1e6, 2e6)}, "nor2 is drawn only at wn 2 um and wp 4 um"),
    ({"slow": nonoverlap.Size(1e6, 2e6)}, "largest device width, 500 um"),
    ({"final": nonoverlap.Size(202.0, 404.0)}, "101 fingers are above the largest finger count, 100"),
])
def test_refusals(options, message):
    with pytest.raises(ValueError, match=message):
        blocks.nonoverlap(**options)


def test_largest_options_drawn():
    drawn = blocks.nonoverlap(delay_stages=16, divide=8, name="nonoverlap_largest")
    names = set(instances(drawn.spice))
    assert len([n for n in names if re.match(r"MN0ID1_\d+A$", n)]) == 16
    assert "MN0F7N1" in names and "MN0F8N1" not in names


@pytest.mark.parametrize("stages", [1, 2, 4, 7])
def test_chain_has_the_pairs_asked_for(stages):
    chain = [g for g in nonoverlap.gates(delay_stages=stages) if g.name.startswith("ID1_")]
    assert len(chain) == 2 * stages
    assert chain[0].inputs == ("p1", "PH1") and chain[-1].output == "d1"
    assert [g.size.l for g in chain[:2]] == [nonoverlap.DELAY_FAST.l, nonoverlap.DELAY_SLOW.l]


# Every pair of a chain is set by its own phase's latch output, so the chain holds the other phase off for
# its whole delay after a phase of any length.
@pytest.mark.parametrize("phase", ["1", "2"])
def test_every_pair_is_set_by_its_latch(phase):
    firsts = [g for g in nonoverlap.gates() if g.name.startswith(f"ID{phase}_") and g.name.endswith("A")]
    assert len(firsts) == nonoverlap.DELAY_STAGES
    assert all(g.kind == "nor2" and g.inputs[0] == f"p{phase}" for g in firsts)
    latch = next(g for g in nonoverlap.gates() if g.output == f"p{phase}")
    assert latch.kind == "nor2" and f"d{'2' if phase == '1' else '1'}" in latch.inputs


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
    assert len(instances(schematic)) == len(nonoverlap.devices()) == 114


def test_ports_labelled_on_metal(drawn):
    assert set(drawn.pins) == set(nonoverlap.PORTS) == set(drawn.ports)
    layers = {name: shapes[0][0] for name, shapes in drawn.pins.items()}
    assert layers == dict.fromkeys(nonoverlap.PORTS[:6], "Metal3") | {"VDD": "Metal2", "VSS": "Metal2"}
    bbox = drawn.cell.bbox()
    assert (bbox.left, bbox.bottom) == (0, 0)
    assert [c.name for c in drawn.layout.each_cell()] == ["nonoverlap"]


def test_track_assignment_shares_tracks_only_apart():
    spans = [("a", 0, 5000), ("b", 5500, 9000), ("c", 5700, 6000), ("d", 1000, 2000)]
    tracks = row.tracks(spans)
    assert tracks == {"a": 0, "d": 1, "b": 1, "c": 0}


# FUNCTION BEFORE LAYOUT
# The cell with 0.25 pF on each phase output, as in the phasegap testbench.
LOADED = """
x1 clk en ph1 ph1b ph2 ph2b vdd 0 nonoverlap
c1 ph1 0 0.25p
c2 ph1b 0 0.25p
c3 ph2 0 0.25p
c4 ph2b 0 0.25p
"""

DIVIDER_BENCH = LOADED + """vdd vdd 0 {vdd}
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
# at 10 ns for divide 0, the rising one at 5 ns otherwise, and before the next CLK edge of either kind
# 5 ns later. With divide 2 the CLK-to-PH1 delay is about 2 ns at typ. A phase lasts half a phase
# period, less the gap and the flip-flop's delay.
@pytest.mark.parametrize("divide, period, start", [(0, 10.0, 10.0), (1, 20.0, 5.0), (2, 40.0, 5.0)])
def test_divider_function(tmp_path, divide, period, start):
    cell = SimpleNamespace(netlist=lambda: nonoverlap.spice(divide=divide))
    run = switch.Run("divide", "typ", 1.08, DIVIDER_BENCH)
    figures = switch.simulate(run, cell, tmp_path).values
    assert figures["period_ns"] == pytest.approx(period, rel=1e-3)
    assert period / 2 - 2.0 < figures["high_ns"] < period / 2
    assert start < figures["start_ns"] < start + 5.0


# The Makefile types the schematics out again when a generator changes, so a stale committed copy
# would pass unnoticed through the netlist comparison above.
@pytest.mark.parametrize("cell", ["nonoverlap", "tchannel", "select", "vcm_ref", "amux4"])
def test_committed_schematic_is_the_typed_out_one(cell):
    spec = importlib.util.spec_from_file_location(f"{cell}_sch", ROOT / "xschem" / f"{cell}_sch.py")
    script = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(script)
    assert (ROOT / "xschem" / f"{cell}.sch").read_text() == script.schematic()


# EN FALLING EARLY IN PHASE 1
EARLY_EN_BENCH = LOADED + """vdd vdd 0 {{vdd}}
ven en 0 pwl(0 0 3n 0 3.1n {{vdd}} {fall}n {{vdd}} {end}n 0)
vclk clk 0 pwl(0 0 5n 0 5.1n {{vdd}})
.control
tran 10p {stop}n
wrdata waves.txt v(ph1) v(ph1b) v(ph2) v(ph2b)
let points = length(time)
print points
.endc
"""


def early_en(netlist, folder, offset_ns):
    """Gap after EN falls offset_ns after PH1 passes 10 % of VDD, with CLK stopped in phase 1, and the number of
    times PH2 rises through 90 % of VDD after that EN fall."""
    cell = SimpleNamespace(netlist=lambda: netlist)

    def run(name, fall, stop):
        deck = EARLY_EN_BENCH.format(fall=f"{fall:.4f}", end=f"{fall + 0.1:.4f}", stop=stop)
        switch.simulate(switch.Run(name, "typ", 1.08, deck), cell, folder / name)
        rows = [list(map(float, line.split())) for line in (folder / name / "waves.txt").read_text().splitlines()
                if line.strip()]
        return [row[0] for row in rows], [[row[k] for row in rows] for k in (1, 3, 5, 7)]

    def edge(time, values, level, direction, after):
        return next((t for t, d in crossings(time, values, level) if d == direction and t > after), None)

    time, (ph1, *_) = run("first", 14.0, 10)
    rise = edge(time, ph1, 0.108, +1, 5e-9)
    fall = rise * 1e9 + offset_ns - 0.05      # EN passes half VDD 50 ps into its ramp
    time, (ph1, ph1b, ph2, ph2b) = run("early", fall, 15)
    after = fall * 1e-9
    off = max(edge(time, ph1, 0.108, -1, after), edge(time, ph1b, 0.972, +1, after))
    on = min(edge(time, ph2, 0.108, +1, after), edge(time, ph2b, 0.972, -1, after))
    rises = [t for t, d in crossings(time, ph2, 0.972) if d > 0 and t > after]
    return (on - off) * 1e9, len(rises)


@pytest.fixture(scope="module")
def landed(tmp_path_factory):
    """Netlist of the generator before the pulse stretcher, from a copy with tests/faults/plain_delay_chain.patch."""
    copy = tmp_path_factory.mktemp("landed")
    for folder in ("lonbar", "xschem"):
        shutil.copytree(ROOT / folder, copy / folder)
    result = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / "plain_delay_chain.patch")],
                            cwd=copy, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    script = "import importlib; print(importlib.import_module('lonbar.blocks.nonoverlap').spice(), end='')"
    result = subprocess.run([sys.executable, "-c", script], cwd=copy, capture_output=True, text=True, check=True)
    return result.stdout


# At typ and 1.08 V the landed generator let PH2 start 0.14 ns before PH1 was off when EN fell 0.3 ns after PH1
# rose, and PH2 droops and rises a second time when the delayed PH1 pulse arrives.
def test_early_en_fall_on_the_schematic(built, tmp_path):
    gap, rises = early_en(built("xschem/nonoverlap.spice").read_text(), tmp_path, 0.3)
    assert gap >= 0.3 and rises == 1, (gap, rises)


def test_early_en_fall_fails_the_landed_generator(landed, tmp_path):
    gap, rises = early_en(landed, tmp_path, 0.3)
    assert gap < 0 and rises == 2, (gap, rises)


# RUNT PHASE 1
def runt(netlist, folder, corner, vdd):
    deck = (ROOT / "build" / "xschem" / "tb_nonoverlap_runt.spice").read_text()
    deck = re.sub(r"^\.subckt nonoverlap\b.*?^\.ends\b.*?$", "", deck, flags=re.S | re.M | re.I)
    run = switch.Run("runt", corner, vdd, deck.split("\n", 1)[1].replace(".end\n", ""))
    return switch.simulate(run, SimpleNamespace(netlist=lambda: netlist), folder).values


# Before the pulse stretcher's inverter rose fast, an EN fall that left PH1 just above 10 % of VDD left the
# chain half set, and the gap fell to 0.14 ns to 0.22 ns at these corners (design review, phase generator).
@pytest.mark.parametrize("corner, vdd", [("ff_hot", 1.32), ("ff_cold", 1.32), ("typ", 1.32)])
def test_runt_phase1_on_the_schematic(built, tmp_path, corner, vdd):
    figures = runt(built("xschem/nonoverlap.spice").read_text(), tmp_path, corner, vdd)
    assert figures["gap_runt_ns"] >= 0.3, figures
    assert 0.1 < figures["runt_ph1_peak"] < 0.15 and figures["runt_offset_ns"] < 0


def test_runt_phase1_fails_the_landed_generator(built, landed, tmp_path):
    built("xschem/tb_nonoverlap_runt.spice")
    figures = runt(landed, tmp_path, "ff_hot", 1.32)
    assert figures["gap_runt_ns"] < 0.3, figures
