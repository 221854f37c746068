import math

import pytest

from test_benches import RPPD_OHM, simulate

# strip_cell takes a regular expression, so this one pattern drops the deck's apad and tchannel alike.
CELLS = "(?:apad|tchannel)"
VDD = 1.08
STRIPE_UM = 56


@pytest.fixture
def bench(root, tmp_path, built):
    def run(name, stub):
        built(f"xschem/{name}.spice")
        return simulate(root, tmp_path, name, stub, cell=CELLS)
    return run


# PAD CAPACITANCE
# The 177 Ohm in series with 70 fF has a time constant of 12 fs, which moves the 1 MHz reading by about 1e-8.
@pytest.mark.parametrize("stub, total, pad", [("pad_linear.sp", 170, 120), ("pad_201.sp", 201, 151)])
def test_padcap_against_hand_calculation(bench, stub, total, pad):
    figures, output, _ = bench("tb_padcap", stub)
    for name in ("cap_ff", "cap_010_ff", "cap_055_ff", "cap_100_ff"):
        assert figures[name] == pytest.approx(total, abs=1e-3), output
    assert figures["cap_channel_ff"] == pytest.approx(50, abs=1e-3)
    assert figures["cap_pad_ff"] == pytest.approx(pad, abs=1e-3)


# Junction stand-ins: cj0 100 fF, vj 0.7 V, m 0.5, reverse biased by V(PAD) to VSS or VDD - V(PAD) to VDD.
def junction_ff(reverse_v):
    return 100 / (1 + reverse_v / 0.7) ** 0.5


@pytest.mark.parametrize("stub, reverse, worst", [
    ("pad_junction_vss.sp", lambda pad_v: pad_v, "cap_010_ff"),
    ("pad_junction_vdd.sp", lambda pad_v: VDD - pad_v, "cap_100_ff"),
], ids=["to_vss", "to_vdd"])
def test_padcap_takes_the_largest_level(bench, stub, reverse, worst):
    figures, output, _ = bench("tb_padcap", stub)
    for level, name in ((0.1, "cap_010_ff"), (0.55, "cap_055_ff"), (1.0, "cap_100_ff")):
        assert figures[name] == pytest.approx(junction_ff(reverse(level)) + 50, abs=1e-3), output
    assert figures["cap_ff"] == pytest.approx(figures[worst], abs=1e-3)
    assert figures["cap_channel_ff"] == pytest.approx(50, abs=1e-3)
    assert figures["cap_pad_ff"] == pytest.approx(junction_ff(reverse(0.55)), abs=1e-3)


@pytest.mark.parametrize("name, figure", [("tb_padcap", "cap_ff"), ("tb_apad_esd", "pad_v_pos")])
def test_pad_bench_without_apad_is_an_error(bench, name, figure):
    figures, output, status = bench(name, "pad_no_apad.sp")
    assert status != 0 or figure not in figures, output
    assert "unknown subckt" in output


# ESD
# The HBM pulse peaks at 1.33 A (1 - exp(-5)) = 1.321 A at 10 ns. The figures are held to 2 % of the hand
# calculation because the kit rppd reads about 0.6 % above rppd_ohm at 12 V, where rppd_ohm is taken at 10 mA,
# and the peak falls between time points about 0.2 % below 1.321 A.
PEAK_A = 1.33 * (1 - math.exp(-5))


def test_esd_currents_to_vss_against_hand_calculation(bench):
    figures, output, _ = bench("tb_apad_esd", "pad_esd_vss.sp")
    # The deck's replicas name rppd, so simulate loads the kit model that the stand-in's XR1 uses as well.
    rppd = figures["rppd_ohm"]
    assert rppd == pytest.approx(RPPD_OHM, rel=5e-3), output
    rppd_a = PEAK_A * 10 / (10 + rppd + 1)
    assert figures["pad_v_pos"] == pytest.approx(PEAK_A * 10 * (rppd + 1) / (10 + rppd + 1), rel=0.02)
    assert figures["rppd_ma_pos"] == pytest.approx(rppd_a * 1e3, rel=0.02)
    assert figures["secondary_ma_pos"] == pytest.approx(rppd_a * 1e3, rel=0.02)
    assert figures["dantenna_a_pos"] == pytest.approx(PEAK_A - rppd_a, rel=0.02)
    assert figures["dpantenna_a_pos"] < 1e-6

    # Linear parts, exact
    assert figures["dantenna_a_pos"] == pytest.approx(figures["pad_v_pos"] / 10, rel=1e-4)
    assert figures["core_v_pos"] == pytest.approx(figures["secondary_ma_pos"] / 1e3, rel=1e-4)     # 1 Ohm
    assert figures["dantenna_ma_um_pos"] == pytest.approx(figures["dantenna_a_pos"] / STRIPE_UM * 1e3, rel=1e-4)


def test_esd_currents_to_vdd_are_not_read_as_vss(bench):
    # At 10 ns the 1 nF has taken at most 1.33 A x 10 ns, so VDD is below 13.3 V and PAD below 13.3 V + 10 Ohm
    # x 1.33 A. The kit rppd only rises above rppd_ohm at high voltage, so it takes at most 26.6 V / (R + 1) of
    # the pulse and the VDD pin takes the rest.
    figures, output, _ = bench("tb_apad_esd", "pad_esd_vdd.sp")
    bound_a = PEAK_A - 26.6 / (figures["rppd_ohm"] + 1)
    for polarity in ("pos", "neg"):
        assert bound_a < figures[f"dpantenna_a_{polarity}"] < 1.33, output
        assert figures[f"dantenna_a_{polarity}"] < 1e-6
        assert figures[f"dpantenna_ma_um_{polarity}"] == pytest.approx(
            figures[f"dpantenna_a_{polarity}"] / STRIPE_UM * 1e3, rel=1e-4)


def test_esd_secondary_leaves_out_the_channel_current(bench):
    # The 10 Ohm channel stand-in takes 1/11 of the rppd current, so the 1 Ohm at CORE takes 10/11 of it.
    figures, output, _ = bench("tb_apad_esd", "pad_esd_channel.sp")
    for polarity in ("pos", "neg"):
        rppd_ma = figures[f"rppd_ma_{polarity}"]
        assert figures[f"secondary_ma_{polarity}"] == pytest.approx(rppd_ma * 10 / 11, rel=1e-4), output
        assert figures[f"core_v_{polarity}"] == pytest.approx(figures[f"secondary_ma_{polarity}"] / 1e3, rel=1e-4)


def test_esd_negative_pulse_mirrors_the_positive(bench):
    figures, output, _ = bench("tb_apad_esd", "pad_esd_vss.sp")
    for name in ("pad_v", "core_v", "rppd_ma", "secondary_ma", "dantenna_a", "dantenna_ma_um"):
        assert figures[f"{name}_neg"] == pytest.approx(figures[f"{name}_pos"], rel=1e-3), output
    assert figures["dpantenna_a_neg"] < 1e-6
