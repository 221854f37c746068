"""The testbenches' own measurements, run on stand-ins for the cells whose answers are known."""

import math
import os
import re
import subprocess
from pathlib import Path

import pytest

CASES = "tests/cases/stubs"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:e[-+]?\d+)?)\s*$", re.I | re.M)


def strip_cell(deck, cell="tgate"):
    """Drop the deck's own copy of a cell, as the sign-off tool does before it adds the extracted one."""
    return re.sub(rf"^\.subckt {cell}\b.*?^\.ends\b.*?$", "", deck, flags=re.S | re.M | re.I)


def kit_resistors(tmp_path):
    """Model lines for the kit's rppd at typ; the resistor model is an OSDI one, loaded from .spiceinit."""
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    (tmp_path / ".spiceinit").write_text(f"osdi {kit / 'osdi' / 'r3_cmc.osdi'}\n")
    return f".lib {kit / 'models' / 'cornerRES.lib'} res_typ"


def simulate(root, tmp_path, bench, stub, params=None, cell="tgate", edit=None):
    deck = strip_cell((root / "build" / "xschem" / f"{bench}.spice").read_text(), cell)
    if edit:
        deck = edit(deck)
    title, body = deck.split("\n", 1)
    body, end = re.match(r"(.*)^(\.end\s*)$", body, re.S | re.M | re.I).groups()
    # The last .param wins in ngspice, so the overrides go after the deck's own defaults.
    stubs = [stub] if isinstance(stub, str) else list(stub)
    lines = [title, ".param vdd=1.08"] + [(root / CASES / name).read_text() for name in stubs] + [body]
    if "rppd" in body:
        lines.insert(1, kit_resistors(tmp_path))
    lines += [f".param {name}={value}" for name, value in (params or {}).items()]
    lines.append(end)
    path = tmp_path / "deck.sp"
    path.write_text("\n".join(lines))
    env = dict(os.environ, HOME=str(tmp_path), OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, env=env, capture_output=True,
                            text=True, timeout=120)
    output = result.stdout + result.stderr
    return {name: float(value) for name, value in FIGURE.findall(output)}, output, result.returncode


@pytest.fixture
def bench(root, tmp_path, built):
    def run(name, stub, params=None, cell="tgate"):
        built(f"xschem/{name}.spice")
        return simulate(root, tmp_path, name, stub, params, cell)
    return run


# ON-RESISTANCE
@pytest.mark.parametrize("stub, worst, out_max, in_max", [
    ("ron_out_high.sp", 500, 500, 300),
    ("ron_in_high.sp", 500, 300, 500),
])
def test_ron_takes_the_worse_direction(bench, stub, worst, out_max, in_max):
    figures, output, _ = bench("tb_tgate_ron", stub)
    assert figures["ron_max_ohm"] == pytest.approx(worst, rel=1e-3), output
    assert figures["ron_out_max_ohm"] == pytest.approx(out_max, rel=1e-3)
    assert figures["ron_in_max_ohm"] == pytest.approx(in_max, rel=1e-3)
    assert figures["ron_at_0p55_ohm"] == pytest.approx((out_max + in_max) / 2, rel=1e-3)


@pytest.mark.parametrize("stub, worst, at, first, last", [
    ("ron_peak.sp", 1000, 0.55, 100, 100),
    ("ron_rising.sp", 600, 1.0, 150, 600),
    ("ron_falling.sp", 650, 0.1, 650, 200),
])
def test_ron_takes_the_worst_input(bench, stub, worst, at, first, last):
    figures, output, _ = bench("tb_tgate_ron", stub)
    assert figures["ron_max_ohm"] == pytest.approx(worst, rel=2e-3), output
    assert figures["vin_at_max_v"] == pytest.approx(at, abs=1e-6)
    assert figures["ron_at_0p1_ohm"] == pytest.approx(first, rel=2e-3)
    assert figures["ron_at_1p0_ohm"] == pytest.approx(last, rel=2e-3)


def test_ron_with_open_switch_fails_the_limit(bench):
    # ngspice keeps a floating B through gmin, so an open switch reads as a huge Ron, never a pass.
    figures, output, _ = bench("tb_tgate_ron", "open.sp")
    assert figures["ron_max_ohm"] > 10 * 2000, output


@pytest.mark.parametrize("name", ["tb_tgate_ron", "tb_tgate_inj"])
def test_missing_cell_is_an_error(bench, name):
    figures, output, status = bench(name, "missing.sp")
    assert re.search(r"error", output, re.I), output
    assert "ron_max_ohm" not in figures and "step_mv" not in figures


# INJECTION
# Hand calculation: the switch opens while G is still near VDD, then the whole 1.08 V edge couples
# through 10 fF onto 1 pF plus the 10 fF, which is 1.08 V x 10 fF / 1.01 pF = 10.69 mV.
@pytest.mark.parametrize("stub, sign", [("coupled_g.sp", -1), ("coupled_gb.sp", +1)])
@pytest.mark.parametrize("vin", [0.1, 1.0])
def test_injection_step_against_hand_calculation(bench, stub, sign, vin):
    figures, output, _ = bench("tb_tgate_inj", stub, {"vin": vin})
    expected = sign * 1.08 * 10e-15 / 1.01e-12 * 1000
    assert figures["step_mv"] == pytest.approx(expected, rel=0.02), output
    assert figures["vinput"] == pytest.approx(vin, abs=1e-6)


def test_injection_without_opening_is_zero(bench):
    figures, output, _ = bench("tb_tgate_inj", "resistor.sp")
    assert abs(figures["step_mv"]) < 1e-3, output


# RATIO
# The error is |C2 / (K C1) - 1| in percent, with each top plate measured while the other is grounded.
@pytest.mark.parametrize("stub, c1_ff, c2_ff, error_pct", [
    ("ratio45_exact.sp", 1000, 4500, 0.0),
    ("ratio45_high.sp", 1000, 4509.1, 0.20222),
    ("ratio45_low.sp", 1000, 4490.9, 0.20222),
    ("ratio45_swapped.sp", 4500, 1000, 95.0617),
    ("ratio45_coupled.sp", 1010, 4510, 0.77008),
])
def test_ratio_error(bench, stub, c1_ff, c2_ff, error_pct):
    figures, output, _ = bench("tb_cap_ratio45", stub, cell="cap_ratio45")
    assert figures["c1_ff"] == pytest.approx(c1_ff, rel=1e-6), output
    assert figures["c2_ff"] == pytest.approx(c2_ff, rel=1e-6)
    assert figures["error_pct"] == pytest.approx(error_pct, abs=1e-4)


@pytest.mark.parametrize("stub, error_pct", [("ratio3_exact.sp", 0.0), ("ratio3_high.sp", 0.20606)])
def test_ratio3_error(bench, stub, error_pct):
    figures, output, _ = bench("tb_cap_ratio3", stub, cell="cap_ratio3")
    assert figures["c1_ff"] == pytest.approx(55, rel=1e-6), output
    assert figures["error_pct"] == pytest.approx(error_pct, abs=1e-4)


def test_ratio_with_open_plate_is_no_pass(bench):
    figures, output, _ = bench("tb_cap_ratio45", "ratio45_open.sp", cell="cap_ratio45")
    assert re.search(r"error", output, re.I), output
    assert "error_pct" not in figures


@pytest.mark.parametrize("name, cell", [("tb_cap_ratio45", "cap_ratio45"), ("tb_cap_ratio3", "cap_ratio3")])
def test_ratio_without_cell_is_an_error(bench, name, cell):
    figures, output, _ = bench(name, "missing.sp", cell=cell)
    assert re.search(r"error", output, re.I), output
    assert "error_pct" not in figures


# T CHANNEL
# The pad's rppd (w 2 um, l 1.1 um) is the kit's at typ. The symbol's estimate, 70e-6 / w + 260 l / (w + 6 nm),
# gives 177.57 Ohm, and the model 177.15 Ohm.
RPPD_OHM = 70e-6 / 2e-6 + 260 * 1.1e-6 / (2e-6 + 6e-9)


def test_channel_ron_adds_the_pad_resistor(bench):
    figures, output, _ = bench("tb_tchannel_ron", "tchannel_resistor.sp", cell="tchannel")
    assert figures["ron_max_ohm"] == pytest.approx(1000 + RPPD_OHM, rel=5e-3), output
    assert figures["rppd_max_ohm"] == pytest.approx(RPPD_OHM, rel=5e-3)
    assert figures["ron_at_0p55_ohm"] == pytest.approx(1000 + RPPD_OHM, rel=5e-3)


# Current from OUT into the channel is positive; VCM is VDD / 2 = 0.54 V.
@pytest.mark.parametrize("stub, node_v, worst", [("tchannel_leak_vcm.sp", 0.54, 46.0),
                                                 ("tchannel_leak_vdd.sp", 1.08, 98.0)])
def test_channel_leakage_against_hand_calculation(bench, stub, node_v, worst):
    figures, output, _ = bench("tb_tchannel_leak", stub, cell="tchannel")
    for level, name in ((0.1, "leak_0p1_na"), (0.55, "leak_0p55_na"), (1.0, "leak_1p0_na")):
        assert figures[name] == pytest.approx((level - node_v) / 10e6 * 1e9, rel=1e-3, abs=1e-3), output
    assert figures["leak_max_na"] == pytest.approx(worst, rel=1e-3)


# Isolation is 20 log10((C + 1 pF) / C) for a coupling C into the 1 pF on OUT.
def iso_db(coupling_f):
    return 20 * math.log10((coupling_f + 1e-12) / coupling_f)


@pytest.mark.parametrize("stub, levels", [
    ("tchannel_coupled.sp", (1e-15, 1e-15, 1e-15)),
    ("tchannel_coupled_rising.sp", (2e-15, 6.5e-15, 11e-15)),
    ("tchannel_coupled_falling.sp", (11e-15, 6.5e-15, 2e-15)),
])
def test_channel_isolation_takes_the_worst_level(bench, stub, levels):
    figures, output, _ = bench("tb_tchannel_iso", stub, cell="tchannel")
    for coupling, name in zip(levels, ("iso_0p1_db", "iso_0p55_db", "iso_1p0_db")):
        assert figures[name] == pytest.approx(iso_db(coupling), abs=0.01), output
    assert figures["isolation_db"] == pytest.approx(min(iso_db(c) for c in levels), abs=0.01)


# The stand-in's switch opens as GO passes 1.07 V, so nearly the whole gate edge couples through the
# stand-in's capacitance C onto 1 pF: the step is -1.07 V C / (1 pF + C) from GO and +1.08 V C / (1 pF + C)
# from GOB. The gates copy S and H, so the gap is 2.51 ns - 2.09 ns = 0.42 ns.
def step_mv(volts, coupling_f):
    return volts * coupling_f / (1e-12 + coupling_f) * 1000


@pytest.mark.parametrize("stub, steps", [
    ("tchannel_inj_fixed.sp", [step_mv(-1.07, 1e-15)] * 3),
    ("tchannel_inj_gob.sp", [step_mv(1.08, 1e-15)] * 3),
    ("tchannel_inj_rising.sp", [step_mv(-1.07, c) for c in (1.1e-15, 1.55e-15, 2e-15)]),
    ("tchannel_inj_falling.sp", [step_mv(-1.07, c) for c in (2e-15, 1.55e-15, 1.1e-15)]),
])
def test_channel_injection_against_hand_calculation(bench, stub, steps):
    figures, output, _ = bench("tb_tchannel_inj", stub, cell="tchannel")
    for expected, name in zip(steps, ("step_0p1_mv", "step_0p55_mv", "step_1p0_mv")):
        assert figures[name] == pytest.approx(expected, rel=0.02), output
    assert figures["step_max_mv"] == pytest.approx(max(steps, key=abs), rel=0.02)
    assert figures["gap_min_ns"] == pytest.approx(0.42, abs=0.005)
    assert abs(figures["vcm_max_fc"]) < 1e-3


def test_channel_injection_prints_an_overlap_as_a_negative_gap(bench):
    figures, output, _ = bench("tb_tchannel_inj", "tchannel_inj_overlap.sp", cell="tchannel")
    assert figures["gap_min_ns"] == pytest.approx(0.01 - 0.09, abs=0.005), output


@pytest.mark.parametrize("name", ["tb_tchannel_ron", "tb_tchannel_inj", "tb_tchannel_leak", "tb_tchannel_iso"])
def test_channel_bench_without_cell_is_an_error(bench, name):
    figures, output, _ = bench(name, "missing.sp", cell="tchannel")
    assert re.search(r"error", output, re.I), output
    assert not {"ron_max_ohm", "step_max_mv", "leak_max_na", "isolation_db"} & set(figures)
