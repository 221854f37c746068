"""The testbenches' own measurements, run on stand-ins for the cells whose answers are known."""

import os
import re
import subprocess

import pytest

CASES = "tests/cases/stubs"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:e[-+]?\d+)?)\s*$", re.I | re.M)


def strip_cell(deck, cell="tgate"):
    """Drop the deck's own copy of a cell, as the sign-off tool does before it adds the extracted one."""
    return re.sub(rf"^\.subckt {cell}\b.*?^\.ends\b.*?$", "", deck, flags=re.S | re.M | re.I)


def simulate(root, tmp_path, bench, stub, params=None, cell="tgate"):
    deck = strip_cell((root / "build" / "xschem" / f"{bench}.spice").read_text(), cell)
    title, body = deck.split("\n", 1)
    body, end = re.match(r"(.*)^(\.end\s*)$", body, re.S | re.M | re.I).groups()
    # The last .param wins in ngspice, so the overrides go after the deck's own defaults.
    lines = [title, ".param vdd=1.08", (root / CASES / stub).read_text(), body]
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
