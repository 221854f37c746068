"""Type out the channel testbenches (tb_channel_*.sch): one extracted tchannel behind its pad's rppd."""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

from amux4_tb_sch import FINE, LEVELS, LIMIT_OHM, SWEEP  # noqa: E402
from control_tb_sch import Sheet, channel  # noqa: E402

# ON-RESISTANCE
# S and H hold the channel closed; the sweep is the block's, 50 mV steps and then 10 mV around the coarse peak.
RON_TAIL = """
let ron_max_ohm = $ron_ch0
let vin_at_max_v = $at_ch0
let ron_pass = 0
if ron_max_ohm le {limit}
  let ron_pass = 1
end
print ron_max_ohm ron_pass vin_at_max_v
"""


def held_channel(sheet):
    channel(sheet, "x1", 0, 0, 0, "pad", "out", "mid")
    sheet.rppd("Rpad", -300, -40, "in0", "pad")
    sheet.source("Vdd", -700, 600, "vdd", "{vdd}")
    sheet.source("Vcm", -580, 600, "vcm", "{vdd/2}")


def ron():
    sheet = Sheet("channel_tb_sch.py")
    held_channel(sheet)
    for index, (net, value) in enumerate((("s0", "{vdd}"), ("sb0", "0"), ("h0", "0"), ("hb0", "{vdd}"))):
        sheet.source(f"V{net}", -460 + 120 * index, 600, net, value)
    sheet.source("Vin0", 20, 600, "in0", "0.55")
    start, stop, step = (f"{v:g}" for v in LEVELS)
    body = [".option reltol=1e-5 vntol=1e-8", "Iout out 0 10u", ".control",
            SWEEP.format(k=0, start=start, stop=stop, step=step, fine=f"{FINE:g}", alters="held by sources"),
            RON_TAIL.format(limit=LIMIT_OHM), ".endc"]
    sheet.code("\n".join(body))
    return sheet.text()


# INJECTION
# Three openings in one transient, one for each input level. The channel opens at T with 100 ps edges on S
# and SB together and the shunt closes 0.5 ns later, as in the switch study. It closes again at T + 6 ns (shunt
# first), the source moves to the next level, and an ideal switch ties OUT to the source until T + 8 ns, so that
# the next opening starts with OUT at its level without settling 1 pF through Ron.
INJ_LEVELS = (("0p1", 0.1), ("0p55", 0.55), ("1p0", 1.0))
PERIOD_NS = 9.0
FIRST_NS = 1.0
EDGE_NS = 0.1
SHUNT_NS = 0.5
CLOSE_NS = 6.0
PRESET_NS = (6.7, 8.0)
READ_NS = 5.0
MAX_STEP = "50p"


def opening(index):
    return FIRST_NS + PERIOD_NS * index


def pwl(points):
    return "pwl(" + " ".join(f"{t:g}n {v}" for t, v in points) + ")"


def waves():
    """PWL points of S, H and the source, and of the preset switch's control."""
    s, h, src, preset = [(0, "{vdd}")], [(0, "0")], [(0, f"{INJ_LEVELS[0][1]:g}")], [(0, "0")]
    for index in range(len(INJ_LEVELS)):
        t = opening(index)
        s += [(t, "{vdd}"), (t + EDGE_NS, "0")]
        h += [(t + SHUNT_NS, "0"), (t + SHUNT_NS + EDGE_NS, "{vdd}")]
        if index + 1 == len(INJ_LEVELS):
            break
        h += [(t + CLOSE_NS, "{vdd}"), (t + CLOSE_NS + EDGE_NS, "0")]
        s += [(t + CLOSE_NS + SHUNT_NS, "0"), (t + CLOSE_NS + SHUNT_NS + EDGE_NS, "{vdd}")]
        low, high = (f"{level:g}" for level in (INJ_LEVELS[index][1], INJ_LEVELS[index + 1][1]))
        src += [(t + PRESET_NS[0], low), (t + PRESET_NS[0] + EDGE_NS, high)]
        preset += [(t + PRESET_NS[0], "0"), (t + PRESET_NS[0] + 0.01, "1"), (t + PRESET_NS[1], "1"),
                   (t + PRESET_NS[1] + 0.01, "0")]
    return s, h, src, preset


def complement(points):
    return [(t, "0" if v == "{vdd}" else "{vdd}") for t, v in points]


# The read is 5 ns after the series gates are off: the later of the nmos gates below 10 % and the pmos above 90 %.
INJ_READ = """
* OPENING {index}: IN AT {level} V
meas tran t_go_{tag} find time when v(x1.go) = lo fall=1 td={start}n
meas tran t_gob_{tag} find time when v(x1.gob) = hi rise=1 td={start}n
meas tran t_gi_{tag} find time when v(x1.gi) = lo fall=1 td={start}n
meas tran t_gib_{tag} find time when v(x1.gib) = hi rise=1 td={start}n
meas tran t_gs_{tag} find time when v(x1.gs) = lo rise=1 td={start}n
meas tran t_gsb_{tag} find time when v(x1.gsb) = hi fall=1 td={start}n
meas tran v_start_{tag} find v(out) at={start}n
let t_off_{tag} = max(max(t_go_{tag}, t_gob_{tag}), max(t_gi_{tag}, t_gib_{tag}))
meas tran v_read_{tag} find v(out) at=t_off_{tag}+{read}n
let step_{tag}_mv = (v_read_{tag} - {level}) * 1000
let start_{tag}_mv = (v_start_{tag} - {level}) * 1000
let gap_{tag}_ns = (min(t_gs_{tag}, t_gsb_{tag}) - t_off_{tag}) * 1e9
"""

INJ_TAIL = """
* LARGEST MAGNITUDE
let step_signed_mv = step_0p1_mv
if abs(step_0p55_mv) gt abs(step_signed_mv)
  let step_signed_mv = step_0p55_mv
end
if abs(step_1p0_mv) gt abs(step_signed_mv)
  let step_signed_mv = step_1p0_mv
end
let step_max_mv = abs(step_signed_mv)
let start_max_mv = max(max(abs(start_0p1_mv), abs(start_0p55_mv)), abs(start_1p0_mv))
let gap_min_ns = min(min(gap_0p1_ns, gap_0p55_ns), gap_1p0_ns)
print step_0p1_mv step_0p55_mv step_1p0_mv step_max_mv step_signed_mv start_max_mv gap_min_ns
"""


def inj(idle=False):
    sheet = Sheet("channel_tb_sch.py")
    held_channel(sheet)
    sheet.cap("Cout", 300, 100, "out", "1p")
    s, h, src, preset = waves()
    for index, (net, points) in enumerate((("s0", s), ("sb0", complement(s)), ("h0", h), ("hb0", complement(h)),
                                           ("in0", src), ("preset", preset))):
        sheet.source(f"V{net}", -460 + 120 * index, 600, net, pwl(points))
    if idle:
        # Three open channels on OUT, each behind its own rppd at 0.55 V, as amux4 hangs them
        for k in range(1, 4):
            channel(sheet, f"x{k + 1}", 600 * k, 400, k, f"pad{k}", "out", f"mid{k}")
            sheet.rppd(f"Rpad{k}", 600 * k - 300, 360, f"in{k}", f"pad{k}")
            sheet.source(f"Vin{k}", 600 * k - 300, 1000, f"in{k}", "0.55")
            for index, (pin, value) in enumerate((("s", "0"), ("sb", "{vdd}"), ("h", "{vdd}"), ("hb", "0"))):
                sheet.source(f"V{pin}{k}", 600 * k - 180 + 120 * index, 1000, f"{pin}{k}", value)
    stop = opening(len(INJ_LEVELS) - 1) + 2 * EDGE_NS + READ_NS + 1.0
    # With trtol=1 a 50 ps largest step read every level within 0.01 mV of 2 ps steps at typ and 1.32 V, where
    # 20 ps at the default trtol read 0.05 mV off.
    body = [".option trtol=1", "Spreset out in0 preset 0 preset_switch", ".model preset_switch sw vt=0.5 vh=0 ron=1 roff=1e12",
            ".control", f"tran 5p {stop:g}n 0 {MAX_STEP}", "let lo = 0.1 * mean(v(vdd))", "let hi = 0.9 * mean(v(vdd))"]
    for index, (tag, level) in enumerate(INJ_LEVELS):
        body.append(INJ_READ.format(index=index, level=f"{level:g}", tag=tag, start=f"{opening(index):g}",
                                    read=f"{READ_NS:g}"))
    body += [INJ_TAIL, ".endc"]
    # KLU had not finished the deck with idle channels after 13 minutes at typ, where the default solver takes
    # under two, and it gives the deck without them the same figures.
    sheet.code("\n".join(body), klu=not idle)
    return sheet.text()


BENCHES = {"tb_channel_ron": ron, "tb_channel_inj": inj, "tb_channel_inj_idle": lambda: inj(idle=True)}


if __name__ == "__main__":
    for name in sys.argv[1:] or list(BENCHES):
        (HERE / f"{name}.sch").write_text(BENCHES[name]())
        print(f"wrote {HERE / (name + '.sch')}")
