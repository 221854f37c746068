"""Type out the amux4 gap and injection testbenches (tb_amux4_gap.sch, tb_amux4_inj.sch) on the whole block."""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

from amux4_tb_sch import COST, KEEPER, OPEN, amux, block, keepers  # noqa: E402
from control_tb_sch import Sheet  # noqa: E402

GAP_NS = 0.3              # gap, the specification's limit that gap_pass reads
STEP_MV = 2               # injection, the specification's limit that inj_pass reads
PHASE_LOAD = "250f"


def supplies(sheet, en, clk, sel1, sel0):
    block(sheet)
    sheet.source("Vdd", -700, 900, "vdd", "{vdd}")
    sheet.source("Ven", -580, 900, "en", en)
    sheet.source("Vclk", -460, 900, "clk", clk)
    sheet.source("Vsel1", -340, 900, "sel1", sel1)
    sheet.source("Vsel0", -220, 900, "sel0", sel0)
    for index, phase in enumerate(("ph1", "ph1b", "ph2", "ph2b")):
        sheet.cap(f"C{phase}", 300 + 120 * index, 600, phase, PHASE_LOAD)
    sheet.cap("Cout", 300, 400, "out", "1p")


def pwl(points):
    return "pwl(" + " ".join(f"{t} {v}" for t, v in points) + ")"


# GAP
# EN rises in phase 2 at 0.2 ns, and every CLK rising edge from FIRST_NS on starts the other phase: edges 0, 2, 4
# and 6 start phase 1 and 1, 3, 5 and 7 phase 2. SEL steps in the middle of each phase 1 and is taken in the
# phase 2 after it, so channel k closes in the phase 1 of edge 2k and opens at edge 2k + 1, and each of its
# gates switches once each way. A phase lasts PHASE_NS, which outlasts the chain and the decode at ss_hot
# (gap notes in the amux4 notes, section Gap).
PHASE_NS = 2.5
FIRST_NS = 0.6
EDGE_PS = 50
TAIL_NS = 3.0             # after the last edge, for channel 3's shunt to close at ss_hot
MAX_STEP = "30p"
# A second run takes EN down once inside the chain delay of the first phase 1, RUNT_NS before PH1 would pass 10 %
# of VDD, a 100 ps edge centred there. The nonoverlap runt study found the smallest gap after a runt with EN
# 0.141 ns before that crossing (ff_cold, 1.32 V); its other points lie 0.135 ns to 0.357 ns before it, so at
# 0.13 ns phase 1 starts at every point of that study, and at ff_hot and 1.32 V just past its boundary.
RUNT_NS = 0.13
RUNT_RUN_NS = 2.6         # after PH1's crossing
EN_NS = 0.2               # EN rises, in phase 2
# The runt run changes the EN source in place with alter. alterparam needs a reset, which parses the whole
# netlist again, about 3 s of a 50 s run.

GATE_CHANNEL = """
* CHANNEL {k}: series gates off (nmos below 10 %, pmos above 90 %, the later) to shunt gates on (the earlier), and back
meas tran go_on_{k} find time when v(x1.xch{k}_go) = lo rise=1
meas tran gob_on_{k} find time when v(x1.xch{k}_gob) = hi fall=1
meas tran gi_on_{k} find time when v(x1.xch{k}_gi) = lo rise=1
meas tran gib_on_{k} find time when v(x1.xch{k}_gib) = hi fall=1
meas tran go_off_{k} find time when v(x1.xch{k}_go) = lo fall=1
meas tran gob_off_{k} find time when v(x1.xch{k}_gob) = hi rise=1
meas tran gi_off_{k} find time when v(x1.xch{k}_gi) = lo fall=1
meas tran gib_off_{k} find time when v(x1.xch{k}_gib) = hi rise=1
meas tran gs_off_{k} find time when v(x1.xch{k}_gs) = lo fall=1
meas tran gsb_off_{k} find time when v(x1.xch{k}_gsb) = hi rise=1
meas tran gs_on_{k} find time when v(x1.xch{k}_gs) = lo rise=1
meas tran gsb_on_{k} find time when v(x1.xch{k}_gsb) = hi fall=1
let gap_close_{k}_ns = (min(min(go_on_{k}, gob_on_{k}), min(gi_on_{k}, gib_on_{k})) - max(gs_off_{k}, gsb_off_{k})) * 1e9
let gap_open_{k}_ns = (min(gs_on_{k}, gsb_on_{k}) - max(max(go_off_{k}, gob_off_{k}), max(gi_off_{k}, gib_off_{k}))) * 1e9
"""

PHASE_EDGES = """
* PHASE OUTPUTS, TRANSITION {n}: phase 2 off (PH2 below 10 %, PH2B above 90 %) to phase 1 on, and phase 1 off to phase 2 on
meas tran p2_off_{n} find time when v(ph2) = lo fall={n}
meas tran p2b_off_{n} find time when v(ph2b) = hi rise={n}
meas tran p1_on_{n} find time when v(ph1) = lo rise={n}
meas tran p1b_on_{n} find time when v(ph1b) = hi fall={n}
meas tran p1_off_{n} find time when v(ph1) = lo fall={n}
meas tran p1b_off_{n} find time when v(ph1b) = hi rise={n}
meas tran p2_on_{n} find time when v(ph2) = lo rise={n}
meas tran p2b_on_{n} find time when v(ph2b) = hi fall={n}
let gap_21_{n}_ns = (min(p1_on_{n}, p1b_on_{n}) - max(p2_off_{n}, p2b_off_{n})) * 1e9
let gap_12_{n}_ns = (min(p2_on_{n}, p2b_on_{n}) - max(p1_off_{n}, p1b_off_{n})) * 1e9
"""

# In the runt run phase 1 may start or not, and channel 0's series gates may move or not, so a crossing may not
# exist and meas cannot look for it. The last moment at which each net is on after the first phase 1 would have
# begun is read from the vectors instead: the last time point on the on side, interpolated linearly to the
# threshold between it and the next point. The window runs to the last point but one, so a net still on at the
# end of the run reads the end, and an overlap reads at its size. A net never on reads 0, and a pair that never
# turned on reads a gap of 1000 ns.
LAST_ON = """
let w_{name} = ({vec} {sense} {thr}) and win_{group}
let m_{name} = vecmax(w_{name})
let t_{name} = 0
if m_{name}
  let i_{name} = vecmax(w_{name} * idx)
  let j_{name} = i_{name} + 1
  let f_{name} = ({vec}[i_{name}] - {thr}) / ({vec}[i_{name}] - {vec}[j_{name}])
  if (f_{name} gt 1) or (f_{name} lt 0)
    let f_{name} = 1
  end
  let t_{name} = time[i_{name}] + f_{name} * (time[j_{name}] - time[i_{name}])
end
"""

RUNT_HEAD = """
* EN FALL INSIDE THE CHAIN DELAY OF THE FIRST PHASE 1
let t_en = t_ph1_first - {runt}n - 50p
let t_en_low = t_en + 100p
let vdd_level = mean(v(vdd))
alter @ven[pwl] = [ 0 0 {en}e-9 0 {en_top}e-9 $&vdd_level $&t_en $&vdd_level $&t_en_low 0 ]
let t_stop = t_ph1_first + {run}n
set t_stop = $&t_stop
tran 10p $t_stop 0 {step}
let lo = 0.1 * mean(v(vdd))
let hi = 0.9 * mean(v(vdd))
meas tran r_p2_on find time when v(ph2) = lo rise=1
meas tran r_p2b_on find time when v(ph2b) = hi fall=1
meas tran r_gs_on find time when v(x1.xch0_gs) = lo rise=1
meas tran r_gsb_on find time when v(x1.xch0_gsb) = hi fall=1
let t_p2_on = min(r_p2_on, r_p2b_on)
let t_gs_on = min(r_gs_on, r_gsb_on)
let idx = vector(length(time))
let win_ph = (time gt {first}n) and (idx lt length(time) - 1)
let win_gate = win_ph
"""

RUNT_TAIL = """
let runt_ph1_peak = vecmax(v(ph1) * (time gt {first}n)) / mean(v(vdd))
let runt_started = m_ph1 or m_ph1b
let runt_gate_moved = (m_go or m_gob) or (m_gi or m_gib)
let gap_runt_ns = 1000
if runt_started
  let gap_runt_ns = (t_p2_on - max(t_ph1, t_ph1b)) * 1e9
end
let runt_p2_on_ns = t_p2_on * 1e9
let runt_gs_on_ns = t_gs_on * 1e9
let gap_runt_gate_ns = 1000
if runt_gate_moved
  let gap_runt_gate_ns = (t_gs_on - max(max(t_go, t_gob), max(t_gi, t_gib))) * 1e9
end
"""

RUNT_NETS = (("ph1", "v(ph1)", "gt", "lo", "ph"), ("ph1b", "v(ph1b)", "lt", "hi", "ph"),
             ("go", "v(x1.xch0_go)", "gt", "lo", "gate"), ("gob", "v(x1.xch0_gob)", "lt", "hi", "gate"),
             ("gi", "v(x1.xch0_gi)", "gt", "lo", "gate"), ("gib", "v(x1.xch0_gib)", "lt", "hi", "gate"))


def runt():
    text = RUNT_HEAD.format(runt=RUNT_NS, run=RUNT_RUN_NS, step=MAX_STEP, first=f"{FIRST_NS:g}", en=f"{EN_NS:g}",
                            en_top=f"{EN_NS + EDGE_PS / 1000:g}")
    for name, vec, sense, thr, group in RUNT_NETS:
        text += LAST_ON.format(name=name, vec=vec, sense=sense, thr=thr, group=group)
    return text + RUNT_TAIL.format(first=f"{FIRST_NS:g}")


def gap_waves():
    edges = [FIRST_NS + PHASE_NS * e for e in range(8)]
    clk = [("0", "0")]
    for t in edges:
        clk += [(f"{t:g}n", "0"), (f"{t + EDGE_PS / 1000:g}n", "{vdd}"), (f"{t + PHASE_NS / 2:g}n", "{vdd}"),
                (f"{t + PHASE_NS / 2 + EDGE_PS / 1000:g}n", "0")]
    sel = {"sel0": [("0", "0")], "sel1": [("0", "0")]}
    for k in range(1, amux.CHANNELS):
        t = edges[2 * (k - 1)] + PHASE_NS / 2
        for bit, net in ((1, "sel0"), (2, "sel1")):
            if bool(k & bit) != bool((k - 1) & bit):
                new, old = ("{vdd}", "0") if k & bit else ("0", "{vdd}")
                sel[net] += [(f"{t:g}n", old), (f"{t + EDGE_PS / 1000:g}n", new)]
    en = [("0", "0"), (f"{EN_NS:g}n", "0"), (f"{EN_NS + EDGE_PS / 1000:g}n", "{vdd}")]
    return edges, pwl(clk), pwl(sel["sel1"]), pwl(sel["sel0"]), pwl(en)


def gap():
    sheet = Sheet("amux4_timing_tb_sch.py")
    edges, clk, sel1, sel0, en = gap_waves()
    supplies(sheet, en, clk, sel1, sel0)
    for k in range(amux.CHANNELS):
        sheet.source(f"Vin{k}", 120 * k - 100, 1100, f"in{k}", "0.55")
    stop = edges[-1] + TAIL_NS
    body = [".control",
            "* MAIN RUN: every channel closes and opens once",
            f"tran 10p {stop:g}n 0 {MAX_STEP}",
            "let lo = 0.1 * mean(v(vdd))", "let hi = 0.9 * mean(v(vdd))",
            "meas tran t_ph1_first find time when v(ph1) = lo rise=1"]
    names = []
    for k in range(amux.CHANNELS):
        body.append(GATE_CHANNEL.format(k=k))
        names += [f"gap_close_{k}_ns", f"gap_open_{k}_ns"]
    for n in range(1, 5):
        body.append(PHASE_EDGES.format(n=n))
        names += [f"gap_21_{n}_ns", f"gap_12_{n}_ns"]
    body += [f"let gate_min_ns = min(gap_close_0_ns, gap_open_0_ns)"]
    for name in names[2:2 * amux.CHANNELS]:
        body.append(f"let gate_min_ns = min(gate_min_ns, {name})")
    body.append(f"let phase_min_ns = min(gap_21_1_ns, gap_12_1_ns)")
    for name in names[2 * amux.CHANNELS + 2:]:
        body.append(f"let phase_min_ns = min(phase_min_ns, {name})")
    # Vectors do not outlive their run, so the main run's figures go into variables.
    kept = names + ["gate_min_ns", "phase_min_ns", "t_ph1_first"]
    body += [f"set {name} = $&{name}" for name in kept]
    body.append(runt())
    body += [f"let {name} = ${name}" for name in kept]
    body += ["let gap_min_ns = min(min(gate_min_ns, phase_min_ns), min(gap_runt_ns, gap_runt_gate_ns))",
             "let gap_pass = 0", f"if gap_min_ns ge {GAP_NS}", "  let gap_pass = 1", "end",
             "let t_ph1_first_ns = t_ph1_first * 1e9",
             # Every figure in one print line. A failed let keeps the old running minimum, and a vector that
             # could not be measured makes ngspice drop the whole line, so the pass figure goes with it.
             "print gap_min_ns gap_pass gate_min_ns phase_min_ns gap_runt_ns gap_runt_gate_ns runt_started "
             "runt_gate_moved runt_ph1_peak t_ph1_first_ns runt_p2_on_ns runt_gs_on_ns " + " ".join(names), COST, ".endc"]
    sheet.code("\n".join(body))
    return sheet.text()


# INJECTION
# Each opening is its own short run from an operating point in phase 1 with the channel closed, CLK stopped
# low and EN high. The bistable nets are held there by 1 kOhm keepers through switches that open at KEEP_PS,
# so OUT starts at the level (the closed channel carries no current in DC), and the CLK edge at CLK_NS ends
# phase 1. alter moves the level and the keepers between runs; reset would undo it. The step is read as the
# channel rows read it: OUT 5 ns after the series gates are off (the later of the nmos gates below 10 % and
# the pmos gates above 90 % of VDD) less the level. The other inputs sit at 0.55 V.
INJ_LEVELS = (("0p1", 0.1), ("0p55", 0.55), ("1p0", 1.0))
KEEP_PS = 20
CLK_NS = 0.1
READ_NS = 5.0
# The read falls at most 6.6 ns into a run (ss_hot, 1.08 V, where the series gates are off 1.6 ns in), so 8 ns
# leaves room for a slower point. A 200 ps largest step at trtol=2 reads step_max within 0.03 mV of 10 ps steps
# and costs about 10 % less than at trtol=1, which keeps the runs under their ceiling under CI's load (amux4
# notes, Injection).
INJ_TRTOL = 2
INJ_STOP_NS = 8.0
INJ_STEP = "200p"

INJ_RUN = """
* CHANNEL {k} AT {level} V
alter Vin{k} dc = {level}
tran 10p {stop}n 0 {step}
let lo = 0.1 * mean(v(vdd))
let hi = 0.9 * mean(v(vdd))
let half = 0.5 * mean(v(vdd))
meas tran t_go find time when v(x1.xch{k}_go) = lo fall=1
meas tran t_gob find time when v(x1.xch{k}_gob) = hi rise=1
meas tran t_gi find time when v(x1.xch{k}_gi) = lo fall=1
meas tran t_gib find time when v(x1.xch{k}_gib) = hi rise=1
let t_off = max(max(t_go, t_gob), max(t_gi, t_gib))
meas tran t_s find time when v(x1.s{k}) = half fall=1
meas tran t_sb find time when v(x1.sb{k}) = half rise=1
let skew = (t_sb - t_s) * 1e12
set skew_{k}_{tag}_ps = $&skew
meas tran v_read find v(out) at=t_off+{read}n
let step = (v_read - {level}) * 1000
let start = abs(v(out)[0] - {level}) * 1000
set step_{k}_{tag}_mv = $&step
let start_max_mv = max($start_max_mv, start)
set start_max_mv = $&start_max_mv
"""


def keeper_switches(held, changing):
    """The keepers of amux4_tb_sch.keepers(), each through a switch that the node keep opens."""
    lines = []
    for line in keepers(held, changing):
        name, net, rail, value = line.split()
        lines += [f"{name} {net} k{name} {value}", f"S{name} k{name} {rail} keep 0 keeper"]
    return lines + [f"Vkeep keep 0 pwl(0 1 {KEEP_PS}p 1 {KEEP_PS + 10}p 0)",
                    ".model keeper sw vt=0.5 vh=0.1 ron=1m roff=1e15"]


def inj():
    sheet = Sheet("amux4_timing_tb_sch.py")
    supplies(sheet, "{vdd}", f"pwl(0 0 {CLK_NS:g}n 0 {CLK_NS + EDGE_PS / 1000:g}n {{vdd}})", "0", "0")
    for k in range(amux.CHANNELS):
        sheet.source(f"Vin{k}", 120 * k - 100, 1100, f"in{k}", "0.55")
    states = [amux.held_state(k) for k in range(amux.CHANNELS)]
    changing = [net for net in states[0] if len({state[net] for state in states}) > 1]
    body = [f".option trtol={INJ_TRTOL}"] + keeper_switches(states[0], changing) + [".control", "set start_max_mv = 0"]
    names, skews = [], []
    for k in range(amux.CHANNELS):
        if k:
            for net in changing:
                high = states[k][net]
                body += [f"alter Rkh_{net} = {KEEPER if high else OPEN}", f"alter Rkl_{net} = {OPEN if high else KEEPER}"]
        for tag, level in INJ_LEVELS:
            body.append(INJ_RUN.format(k=k, level=f"{level:g}", tag=tag, stop=f"{INJ_STOP_NS:g}", step=INJ_STEP,
                                       read=f"{READ_NS:g}"))
            names.append(f"step_{k}_{tag}_mv")
            skews.append(f"skew_{k}_{tag}_ps")
        body.append(f"alter Vin{k} dc = 0.55")
    body += [f"let {name} = ${name}" for name in names + skews + ["start_max_mv"]]
    body += [f"let step_max_mv = {names[0]}", "let channel_at_max = 0", f"let vin_at_max_v = {INJ_LEVELS[0][1]:g}"]
    for name in names[1:]:
        _, k, tag, _ = name.split("_")
        level = dict(INJ_LEVELS)[tag]
        body += [f"if abs({name}) gt abs(step_max_mv)", f"  let step_max_mv = {name}", f"  let channel_at_max = {k}",
                 f"  let vin_at_max_v = {level:g}", "end"]
    body += ["let step_signed_mv = step_max_mv", "let step_max_mv = abs(step_max_mv)", "let inj_pass = 0",
             f"if step_max_mv le {STEP_MV}", "  let inj_pass = 1", "end",
             # One print line, as in the gap bench
             "print step_max_mv inj_pass step_signed_mv channel_at_max vin_at_max_v start_max_mv "
             + " ".join(names + skews), COST, ".endc"]
    sheet.code("\n".join(body))
    return sheet.text()


BENCHES = {"tb_amux4_gap": gap, "tb_amux4_inj": inj}


if __name__ == "__main__":
    for name in sys.argv[1:] or list(BENCHES):
        (HERE / f"{name}.sch").write_text(BENCHES[name]())
        print(f"wrote {HERE / (name + '.sch')}")
