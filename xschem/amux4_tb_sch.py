"""Type out the amux4 testbenches (tb_amux4_*.sch) from the block's held states and their ngspice control text."""

import importlib
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))

from control_tb_sch import Sheet  # noqa: E402

amux = importlib.import_module("lonbar.blocks.amux")

LIMIT_OHM = 2000          # ron, the specification's limit that ron_pass reads
KEEPER = "1k"             # a wrong state of a latch node is pulled over, a right one carries no current
OPEN = "1e12"
LEVELS = (0.1, 1.0, 0.05)
FINE = 0.01               # step around the coarse peak, 0.05 V to either side
ISO_LEVELS = (0.1, 0.55, 1.0)
# Each run writes its time into its log for the bench cost table. This ngspice reports wall time under this name,
# which is the CPU time of a run while the machine has a core for each run.
COST = "rusage totalcputime"


def block(sheet):
    nets = {port: port.lower() for port in amux.PORTS}
    nets.update({"VDD": "vdd", "VSS": "0"})
    sheet.block("amux4.sym", "x1", 0, 0, nets)


def keepers(held, changing):
    """A resistor from every bistable net of the block to the rail of its held level. A net that changes
    from channel to channel has one to each rail, and the control text opens the wrong one."""
    lines = []
    for net, high in held.items():
        if net in changing:
            lines += [f"Rkh_{net} x1.{net} vdd {KEEPER if high else OPEN}",
                      f"Rkl_{net} x1.{net} 0 {OPEN if high else KEEPER}"]
        else:
            lines.append(f"Rk_{net} x1.{net} {'vdd' if high else '0'} {KEEPER}")
    return lines


def hold(net, high):
    return [f"alter Rkh_{net} = {KEEPER if high else OPEN}", f"alter Rkl_{net} = {OPEN if high else KEEPER}"]


SWEEP = """
* CHANNEL {k}: {alters}
alter Iout dc = 10u
dc Vin{k} {start} {stop} {step}
set drawn = $curplot
alter Iout dc = -10u
dc Vin{k} {start} {stop} {step}
let ron_a = ({{$drawn}}.v(in{k}) - {{$drawn}}.v(out)) / 10u
let ron_b = (v(out) - v(in{k})) / 10u
let peak = 0
let i = 0
while i < length(ron_a)
  if ron_a[i] gt ron_a[peak] and ron_a[i] gt ron_b[peak]
    let peak = i
  end
  if ron_b[i] gt ron_a[peak] and ron_b[i] gt ron_b[peak]
    let peak = i
  end
  let i = i + 1
end
let worst = vecmax(ron_a)
if vecmax(ron_b) gt worst
  let worst = vecmax(ron_b)
end
let at = {start} + {step} * peak
let low = at - {step}
let high = at + {step}
if low lt {start}
  let low = {start}
end
if high gt {stop}
  let high = {stop}
end
set worst = $&worst
set at = $&at
set low = $&low
set high = $&high
alter Iout dc = 10u
dc Vin{k} $low $high {fine}
set drawn = $curplot
alter Iout dc = -10u
dc Vin{k} $low $high {fine}
let near_a = ({{$drawn}}.v(in{k}) - {{$drawn}}.v(out)) / 10u
let near_b = (v(out) - v(in{k})) / 10u
let worst = $worst
let at = $at
let i = 0
while i < length(near_a)
  if near_a[i] gt worst
    let worst = near_a[i]
    let at = $low + {fine} * i
  end
  if near_b[i] gt worst
    let worst = near_b[i]
    let at = $low + {fine} * i
  end
  let i = i + 1
end
set ron_ch{k} = $&worst
set at_ch{k} = $&at
alter Vin{k} dc = 0.55
"""

TAIL = """
* LARGEST OVER CHANNELS
{lets}let ron_max_ohm = ron_ch0_ohm
let channel_at_max = 0
let vin_at_max_v = at_ch0_v
{picks}let ron_pass = 0
if ron_max_ohm le {limit}
  let ron_pass = 1
end
print ron_max_ohm ron_pass channel_at_max vin_at_max_v
print {each}
"""

PICK = """if ron_ch{k}_ohm gt ron_max_ohm
  let ron_max_ohm = ron_ch{k}_ohm
  let channel_at_max = {k}
  let vin_at_max_v = at_ch{k}_v
end
"""


def ron():
    sheet = Sheet("amux4_tb_sch.py")
    block(sheet)
    sheet.source("Vdd", -700, 900, "vdd", "{vdd}")
    sheet.source("Ven", -580, 900, "en", "{vdd}")
    sheet.source("Vclk", -460, 900, "clk", "0")
    # Phase 2 is over, so the latch no longer takes SEL; the held state picks the channel.
    sheet.source("Vsel1", -340, 900, "sel1", "0")
    sheet.source("Vsel0", -220, 900, "sel0", "0")
    for k in range(amux.CHANNELS):
        sheet.source(f"Vin{k}", 120 * k - 100, 900, f"in{k}", "0.55")

    states = [amux.held_state(k) for k in range(amux.CHANNELS)]
    changing = [net for net in states[0] if len({state[net] for state in states}) > 1]
    # With ngspice's default tolerances the drop of 10 uA read 4 % off on the extracted block at typ. A
    # relative tolerance of 1e-5 reads within 0.01 % of 1e-6, which does not converge at ss_cold.
    body = [".option reltol=1e-5 vntol=1e-8", "Iout out 0 10u"]
    body += keepers(states[0], changing) + [".control"]
    start, stop, step = (f"{v:g}" for v in LEVELS)
    for k in range(amux.CHANNELS):
        if k:
            alters = []
            for net in changing:
                alters += hold(net, states[k][net])
            body.append("\n".join(alters))
        body.append(SWEEP.format(k=k, start=start, stop=stop, step=step, fine=f"{FINE:g}",
                                 alters=", ".join(f"{net} {int(states[k][net])}" for net in changing)))
    picks = "".join(PICK.format(k=k) for k in range(1, amux.CHANNELS))
    each = " ".join(f"ron_ch{k}_ohm" for k in range(amux.CHANNELS))
    lets = "".join(f"let ron_ch{k}_ohm = $ron_ch{k}\nlet at_ch{k}_v = $at_ch{k}\n" for k in range(amux.CHANNELS))
    body += [TAIL.format(lets=lets, picks=picks, limit=LIMIT_OHM, each=each), COST, ".endc"]
    sheet.code("\n".join(body))
    return sheet.text()


# ISOLATION AND LEAKAGE
# EN low with CLK stopped sets the divider to phase 2 and the select latch, transparent there, takes EN
# low, so every channel is open and the operating point is unique without held nets.
def open_block(sheet):
    block(sheet)
    sheet.source("Vdd", -700, 900, "vdd", "{vdd}")
    sheet.source("Ven", -580, 900, "en", "0")
    sheet.source("Vclk", -460, 900, "clk", "0")
    sheet.source("Vsel1", -340, 900, "sel1", "0")
    sheet.source("Vsel0", -220, 900, "sel0", "0")


def worst_so_far(test, figure, value, where):
    """Control text that keeps the worst figure so far, and where it came from, in variables, which outlive
    the plot of each run."""
    names = [figure] + [name for name, _ in where]
    lines = [f"let {name} = ${name}" for name in names] + [f"if {test}", f"  let {figure} = {value}"]
    lines += [f"  let {name} = {at}" for name, at in where] + ["end"]
    lines += [f"set {name} = $&{name}" for name in names]
    return "\n".join(lines) + "\n"


def iso_run(k, level):
    return (f"alter Vin{k} dc = {level}\nalter Vin{k} ac = 1\nac lin 1 1meg 1meg\n"
            f"let iso = -20 * log10(abs(v(out)) / abs(v(in{k})))\n"
            + worst_so_far("iso lt isolation_db", "isolation_db", "iso",
                           [("channel_at_min", k), ("vin_at_min_v", level)])
            + f"alter Vin{k} dc = 0.55\nalter Vin{k} ac = 0\n")


def iso():
    sheet = Sheet("amux4_tb_sch.py")
    open_block(sheet)
    sheet.cap("Cout", 300, 400, "out", "1p")
    for k in range(amux.CHANNELS):
        sheet.source(f"Vin{k}", 120 * k - 100, 1100, f"in{k}", "dc 0.55 ac 0")
    body = [".control", "let isolation_db = 1000", "let channel_at_min = -1", "let vin_at_min_v = 0",
            "set isolation_db = 1000", "set channel_at_min = -1", "set vin_at_min_v = 0"]
    for k in range(amux.CHANNELS):
        for level in ISO_LEVELS:
            body.append(iso_run(k, f"{level:g}"))
    body += ["let isolation_db = $isolation_db", "let channel_at_min = $channel_at_min",
             "let vin_at_min_v = $vin_at_min_v", "print isolation_db channel_at_min vin_at_min_v", COST, ".endc"]
    sheet.code("\n".join(body))
    return sheet.text()


def leak_run(k, vin, vout):
    return (f"alter Vin{k} dc = {vin}\nalter Vout dc = {vout}\nop\nlet leak = -i(Vout) * 1e9\n"
            + worst_so_far("abs(leak) gt abs(leak_max_na)", "leak_max_na", "leak",
                           [("channel_at_max", k), ("vout_at_max_v", vout)])
            + f"alter Vin{k} dc = 0.55\n")


def leak():
    sheet = Sheet("amux4_tb_sch.py")
    open_block(sheet)
    sheet.source("Vout", 300, 400, "out", "0.1")
    for k in range(amux.CHANNELS):
        sheet.source(f"Vin{k}", 120 * k - 100, 1100, f"in{k}", "0.55")
    body = [".control", "set leak_max_na = 0", "set channel_at_max = -1", "set vout_at_max_v = 0"]
    for k in range(amux.CHANNELS):
        for vin, vout in ((1.0, 0.1), (0.1, 1.0)):
            body.append(leak_run(k, f"{vin:g}", f"{vout:g}"))
    body += ["let leak_max_na = abs($leak_max_na)", "let channel_at_max = $channel_at_max",
             "let vout_at_max_v = $vout_at_max_v", "print leak_max_na channel_at_max vout_at_max_v", COST, ".endc"]
    sheet.code("\n".join(body))
    return sheet.text()


BENCHES = {"tb_amux4_ron": ron, "tb_amux4_iso": iso, "tb_amux4_leak": leak}


if __name__ == "__main__":
    for name in sys.argv[1:] or list(BENCHES):
        (HERE / f"{name}.sch").write_text(BENCHES[name]())
        print(f"wrote {HERE / (name + '.sch')}")
