"""Type out the amux4 control testbenches (tb_decode_*.sch) from instance lists and their ngspice control text."""

import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
PIN = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)")
# Pin offsets of the kit's two-terminal symbols as placed in the other benches
TWO_PIN = {"devices/vsource.sym": ("p", "m"), "devices/capa.sym": ("p", "m"), "sg13g2_pr/rppd.sym": ("p", "m")}


def pins(symbol):
    found = {}
    for line in (HERE / symbol).read_text().splitlines():
        match = PIN.match(line)
        if match:
            x1, y1, x2, y2 = (float(v) for v in match.groups()[:4])
            found[match.group(5)] = (round((x1 + x2) / 2), round((y1 + y2) / 2))
    return found


class Sheet:
    def __init__(self, script):
        self.lines = ["v {xschem version=3.4.7 file_version=1.2", "}", "G {}", "K {}", "V {}", "S {}", "E {}",
                      f"T {{Typed out by {script}; edit the script, not this file.}} 0 -260 0 0 0.4 0.4 {{}}"]
        self.count = 0

    def label(self, x, y, net, flip=0):
        self.count += 1
        if net == "0":
            self.lines.append(f"C {{devices/gnd.sym}} {x} {y} 0 0 {{name=l{self.count} lab=0}}")
        else:
            self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.count} sig_type=std_logic "
                              f"lab={net}}}")

    def block(self, symbol, name, x, y, nets):
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{name={name}}}")
        for pin, (px, py) in pins(symbol).items():
            self.label(x + px, y + py, nets[pin], 1 if px > 0 else 0)

    def two_pin(self, symbol, name, x, y, plus, minus, attributes):
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{name={name}\n{attributes}\n}}")
        self.label(x, y - 30, plus)
        self.label(x, y + 30, minus)

    def source(self, name, x, y, net, value):
        self.two_pin("devices/vsource.sym", name, x, y, net, "0", f'value="{escape(value)}" savecurrent=false')

    def cap(self, name, x, y, net, value):
        self.two_pin("devices/capa.sym", name, x, y, net, "0", f"value={value} m=1")

    def rppd(self, name, x, y, plus, minus, w="2e-6", l="1.1e-6"):
        self.two_pin("sg13g2_pr/rppd.sym", name, x, y, plus, minus,
                     f"w={w}\nl={l}\nmodel=rppd\nbody=0\nspiceprefix=X\nb=0\nm=1")

    def code(self, text, klu=True):
        # KLU gave the same step and edges as the default solver on decode_inj at typ in half the time.
        if klu:
            text = ".option klu\n" + text
        self.lines.append(f'C {{devices/code_shown.sym}} 0 -1400 0 0 {{name=NGSPICE only_toplevel=true\n'
                          f'value="{escape(text)}"}}')

    def text(self):
        return "\n".join(self.lines) + "\n"


def escape(text):
    return text.replace("{", "\\{").replace("}", "\\}")


def channel_nets(k, prefix=""):
    return {"S": f"s{k}", "SB": f"sb{k}", "H": f"h{k}", "HB": f"hb{k}"}


def control(sheet, x, y, en="en", clk="clk", sel1="sel1", sel0="sel0"):
    """nonoverlap and select with 0.25 pF on every phase output."""
    sheet.block("nonoverlap.sym", "xclock", x, y, {"CLK": clk, "EN": en, "PH1": "ph1", "PH1B": "ph1b", "PH2": "ph2",
                                                    "PH2B": "ph2b", "VDD": "vdd", "VSS": "0"})
    for index, phase in enumerate(("ph1", "ph1b", "ph2", "ph2b")):
        sheet.cap(f"C{phase}", x + 300 + 120 * index, y + 200, phase, "250f")
    nets = {"SEL1": sel1, "SEL0": sel0, "EN": en, "PH1": "ph1", "PH2": "ph2", "PH2B": "ph2b", "VDD": "vdd",
            "VSS": "0"}
    for k in range(4):
        for pin in ("S", "SB", "H", "HB"):
            nets[f"{pin}{k}"] = f"{pin.lower()}{k}"
    sheet.block("select.sym", "xselect", x + 900, y, nets)


def channel(sheet, name, x, y, k, pad, out, mid):
    nets = {"IN": pad, "OUT": out, "MID": mid, "VCM": "vcm", "VDD": "vdd", "VSS": "0"}
    nets.update({pin: f"{pin.lower()}{k}" for pin in ("S", "SB", "H", "HB")})
    sheet.block("tchannel.sym", name, x, y, nets)


# DECODE INJECTION
# CLK rises at 1 ns and 11 ns, so phase 1 lasts about 8 ns from the first closing gate. OUT starts at the
# level, and only the middle node's jump at closing settles through about 1.7 kOhm and 1 pF. A 20 ps
# step read 0.02 mV off 5 ps at typ and 0.1 V, and 50 ps 0.29 mV off.
# The step 5 ns after the series gates are off, the later of the nmos gates below 10 % and the pmos above 90 %
READ = """meas tran t_go find time when v(xchannel.go) = lo fall=last
meas tran t_gob find time when v(xchannel.gob) = hi rise=last
meas tran t_gi find time when v(xchannel.gi) = lo fall=last
meas tran t_gib find time when v(xchannel.gib) = hi rise=last
let t_off = max(max(t_go, t_gob), max(t_gi, t_gib))
meas tran v_read find v(out) at=t_off+5n
let step = (v_read - {level}) * 1000
set step_{tag}_mv = $&step
"""
INJ_LEVEL = """
* CHANNEL 0 CLOSED IN THE FIRST PHASE 1, OPENED AT THE SECOND CLK EDGE, READ 5 NS AFTER ITS GATES ARE OFF
alterparam level = {level}
reset
tran 20p 18n
let half = 0.5 * mean(v(vdd))
let lo = 0.1 * mean(v(vdd))
let hi = 0.9 * mean(v(vdd))
meas tran t_s find time when v(s0) = half fall=last
meas tran t_sb find time when v(sb0) = half rise=last
meas tran t_sr find time when v(s0) = half rise=last
meas tran t_sbf find time when v(sb0) = half fall=last
{read}let skew = (t_sb - t_s) * 1e12
set skew_open_{tag}_ps = $&skew
let skew = (t_sbf - t_sr) * 1e12
set skew_close_{tag}_ps = $&skew
let skew = (t_gob - t_go) * 1e12
set skew_gate_{tag}_ps = $&skew
"""

INJ_TAIL = """
* LARGEST MAGNITUDE
let step_0p1_mv = $step_0p1_mv
let step_0p55_mv = $step_0p55_mv
let step_1p0_mv = $step_1p0_mv
let step_max_mv = step_0p1_mv
if abs(step_0p55_mv) gt abs(step_max_mv)
  let step_max_mv = step_0p55_mv
end
if abs(step_1p0_mv) gt abs(step_max_mv)
  let step_max_mv = step_1p0_mv
end
let skew_open_0p1_ps = $skew_open_0p1_ps
let skew_open_0p55_ps = $skew_open_0p55_ps
let skew_open_1p0_ps = $skew_open_1p0_ps
let skew_close_0p55_ps = $skew_close_0p55_ps
let skew_gate_0p55_ps = $skew_gate_0p55_ps
print step_0p1_mv step_0p55_mv step_1p0_mv step_max_mv skew_open_0p1_ps skew_open_0p55_ps skew_open_1p0_ps
print skew_close_0p55_ps skew_gate_0p55_ps
"""


def decode_inj():
    sheet = Sheet("control_tb_sch.py")
    channel(sheet, "xchannel", 0, 0, 0, "pad", "out", "mid")
    sheet.rppd("Rpad", -300, -40, "src", "pad")
    sheet.cap("Cout", 300, 100, "out", "1p")
    control(sheet, 0, 600)
    sheet.source("Vdd", -700, 1200, "vdd", "{vdd}")
    sheet.source("Vcm", -580, 1200, "vcm", "{vdd/2}")
    sheet.source("Vsel1", -460, 1200, "sel1", "0")
    sheet.source("Vsel0", -340, 1200, "sel0", "0")
    sheet.source("Ven", -220, 1200, "en", "pwl(0 0 0.3n 0 0.35n {vdd})")
    sheet.source("Vclk", -100, 1200, "clk", "pwl(0 0 1n 0 1.05n {vdd} 6n {vdd} 6.05n 0 11n 0 11.05n {vdd})")
    levels = (("0p1", 0.1), ("0p55", 0.55), ("1p0", 1.0))
    # OUT starts at the level, so each run settles only the middle node's jump at closing.
    body = [".param level=0.1", "Vsrc src 0 {level}", ".ic v(out)={level}", ".control"]
    for tag, level in levels:
        body.append(INJ_LEVEL.replace("{read}", READ).format(level=level, tag=tag))
    body += [INJ_TAIL, ".endc"]
    sheet.code("\n".join(body))
    return sheet.text()


# SKEW SWEEP
# The channel is closed at the operating point and opens at 1 ns with 100 ps edges; SB rises skew
# after S falls (a positive skew is a late SB) and the shunt closes 0.5 ns later. Steps of 20 ps, as in
# decode_inj.
SKEWS_PS = (-30, -20, -10, 0, 10, 20, 30)
SWEEP_RUN = """
alterparam level = {level}
alterparam skew = {skew}
reset
tran 20p 7n
let lo = 0.1 * mean(v(vdd))
let hi = 0.9 * mean(v(vdd))
{read}"""


def skew_tag(level_tag, skew):
    return f"{level_tag}_{'m' if skew < 0 else 'p'}{abs(skew)}"


def skew_sweep():
    sheet = Sheet("control_tb_sch.py")
    channel(sheet, "xchannel", 0, 0, 0, "pad", "out", "mid")
    sheet.rppd("Rpad", -300, -40, "src", "pad")
    sheet.cap("Cout", 300, 100, "out", "1p")
    sheet.source("Vdd", -700, 600, "vdd", "{vdd}")
    sheet.source("Vcm", -580, 600, "vcm", "{vdd/2}")
    sheet.source("Vs", -460, 600, "s0", "pwl(0 {vdd} 1n {vdd} 1.1n 0)")
    sheet.source("Vsb", -340, 600, "sb0", "pwl(0 0 {1e-9 + skew * 1e-12} 0 {1.1e-9 + skew * 1e-12} {vdd})")
    sheet.source("Vh", -220, 600, "h0", "pwl(0 0 1.5n 0 1.6n {vdd})")
    sheet.source("Vhb", -100, 600, "hb0", "pwl(0 {vdd} 1.5n {vdd} 1.6n 0)")
    body = [".param level=0.1 skew=0", "Vsrc src 0 {level}", ".ic v(out)={level}", ".control"]
    names = []
    for level_tag, level in (("0p1", 0.1), ("0p55", 0.55), ("1p0", 1.0)):
        for skew in SKEWS_PS:
            tag = skew_tag(level_tag, skew)
            body.append(SWEEP_RUN.replace("{read}", READ).format(level=level, skew=skew, tag=tag))
            names.append(f"step_{tag}_mv")
    body += [f"let {name} = ${name}" for name in names]
    for start in range(0, len(names), 7):
        body.append("print " + " ".join(names[start:start + 7]))
    body.append(".endc")
    sheet.code("\n".join(body))
    return sheet.text()


# POWER-UP AND EN
# One run ramps VDD with CLK stopped and EN low, raises EN with CLK still stopped, runs CLK at 100 MHz
# (10 ns phases) while SEL steps through the channels in the middle of phases, stops CLK in phase 1 and
# takes EN low. Short runs then take EN low delta after PH1 passes 10 % of VDD with CLK running. A
# moment is the start of an interval in which S_k and H_k, or two channels' S, are above half of VDD,
# counted while VDD is above 0.3 V, about one threshold.
CLK_EDGES = 9             # rising edges of the main run; the last one starts phase 1 and CLK stops high
EN_DELAYS_PS = (0, 200, 400, 600, 800, 1000)
OVERLAPS = [(f"s{k}", f"h{k}") for k in range(4)] + [(f"s{j}", f"s{k}") for j in range(4) for k in range(j + 1, 4)]
COUNT = """
let half = 0.5 * v(vdd)
let live = v(vdd) gt 0.3
let moments = 0
{terms}
set moments_{tag} = $&moments
"""
COUNT_TERM = """let ov = (v({a}) gt half) and (v({b}) gt half) and live
let n = length(ov)
let moments = moments + ov[0] + mean((ov[1,n-1] - ov[0,n-2]) gt 0.5) * (n - 1)"""


def clk_wave():
    points = ["0 0", "{tc} 0"]
    for edge in range(CLK_EDGES):
        points.append(f"{{tc + {edge * 10}e-9 + 50e-12}} {{vdd}}")
        if edge < CLK_EDGES - 1:
            points += [f"{{tc + {edge * 10 + 5}e-9}} {{vdd}}", f"{{tc + {edge * 10 + 5}e-9 + 50e-12}} 0",
                       f"{{tc + {edge * 10 + 10}e-9}} 0"]
    return "pwl(" + " ".join(points) + ")"


def count(tag):
    terms = "\n".join(COUNT_TERM.format(a=a, b=b) for a, b in OVERLAPS)
    return COUNT.format(terms=terms, tag=tag)


def decode_en():
    sheet = Sheet("control_tb_sch.py")
    control(sheet, 0, 0)
    # Stand-in for a channel's pins: its first inverters (8/16 um on S and SB, 2/4 um on H and HB) and wiring
    for k in range(4):
        for index, (pin, value) in enumerate((("s", "40f"), ("sb", "40f"), ("h", "15f"), ("hb", "15f"))):
            sheet.cap(f"C{pin}{k}", 1400 + 120 * index, 200 * k, f"{pin}{k}", value)
    sheet.source("Vdd", -700, 900, "vdd", "pwl(0 0 {tramp} {vdd})")
    sheet.source("Ven", -580, 900, "en", "pwl(0 0 {ton} 0 {ton + 50e-12} {vdd} {toff} {vdd} {toff + 50e-12} 0)")
    sheet.source("Vclk", -460, 900, "clk", clk_wave())
    sheet.source("Vsel0", -340, 900, "sel0", "pwl(0 0 {tc + 25e-9} 0 {tc + 25.05e-9} {vdd} {tc + 45e-9} {vdd} "
                 "{tc + 45.05e-9} 0 {tc + 65e-9} 0 {tc + 65.05e-9} {vdd})")
    sheet.source("Vsel1", -220, 900, "sel1", "pwl(0 0 {tc + 45e-9} 0 {tc + 45.05e-9} {vdd})")
    main_stop = 70 + (CLK_EDGES - 1) * 10 + 20
    body = [".param tramp=40n ton=60n tc=70n", f".param toff={70 + (CLK_EDGES - 1) * 10 + 5}n", ".control",
            f"tran 10p {main_stop}n 0 200p",
            count("sequence"),
            "* PHASE 1 SHORT WHEN SEL3 IS LATCHED, SO CHANNEL 3 MUST HAVE CLOSED AND OPENED",
            "meas tran s3_high max v(s3)",
            "let s3_frac = s3_high / v(vdd)[length(v(vdd)) - 1]",
            "set s3_frac = $&s3_frac",
            "* EN FALL AFTER PH1 STARTS",
            "* The supply steps up at the start of these runs, which can lift PH1 for a moment, so the edge is read after tc.",
            "alterparam tramp = 0.1n", "alterparam ton = 1n", "alterparam tc = 3n", "alterparam toff = 20n",
            "reset", "tran 10p 12n 0 200p",
            "let lo = 0.1 * v(vdd)[length(v(vdd)) - 1]",
            "meas tran t_ph1 when v(ph1) = lo rise=1 td=3n",
            "set t_ph1 = $&t_ph1"]
    names = ["moments_sequence"]
    for delay in EN_DELAYS_PS:
        body += [f"let toff = $t_ph1 + {delay}e-12", "alterparam toff = $&toff", "reset", "tran 10p 12n 0 200p",
                 count(f"en{delay}")]
        names.append(f"moments_en{delay}")
    body += [f"let {name} = ${name}" for name in names + ["s3_frac"]]
    body += ["let moments_total = " + " + ".join(names),
             "print " + " ".join(names + ["moments_total", "s3_frac"]), ".endc"]
    sheet.code("\n".join(body))
    return sheet.text()


# DECODE SKEW
# The run takes 20 ps steps: on decode_inj at typ and 1.08 V they moved the pin skew by 2.1 ps against 5 ps
# steps, where four channels at 5 ps did not finish in 30 minutes.
# Every measure has a name of its own, because a failed meas leaves an earlier vector of its name in place.
# CLK edges every 5 ns from 1 ns; SEL steps in the middle of each phase 1, so channel k closes in the
# phase 1 that starts at edge 2k and each pair switches once each way in the run.
SKEW_CHANNEL = """
meas tran t_sr_{k} find time when v(s{k}) = half rise=1
meas tran t_sf_{k} find time when v(s{k}) = half fall=1
meas tran t_sbr_{k} find time when v(sb{k}) = half rise=1
meas tran t_sbf_{k} find time when v(sb{k}) = half fall=1
meas tran t_hr_{k} find time when v(h{k}) = half rise=1
meas tran t_hf_{k} find time when v(h{k}) = half fall=1
meas tran t_hbr_{k} find time when v(hb{k}) = half rise=1
meas tran t_hbf_{k} find time when v(hb{k}) = half fall=1
let skew_s_close_{k}_ps = (t_sbf_{k} - t_sr_{k}) * 1e12
let skew_s_open_{k}_ps = (t_sbr_{k} - t_sf_{k}) * 1e12
let skew_h_open_{k}_ps = (t_hbr_{k} - t_hf_{k}) * 1e12
let skew_h_close_{k}_ps = (t_hbf_{k} - t_hr_{k}) * 1e12
meas tran go_off_{k} find time when v(xchannel{k}.go) = lo fall=1
meas tran gob_off_{k} find time when v(xchannel{k}.gob) = hi rise=1
meas tran gi_off_{k} find time when v(xchannel{k}.gi) = lo fall=1
meas tran gib_off_{k} find time when v(xchannel{k}.gib) = hi rise=1
meas tran go_on_{k} find time when v(xchannel{k}.go) = lo rise=1
meas tran gob_on_{k} find time when v(xchannel{k}.gob) = hi fall=1
meas tran gi_on_{k} find time when v(xchannel{k}.gi) = lo rise=1
meas tran gib_on_{k} find time when v(xchannel{k}.gib) = hi fall=1
meas tran gs_on_{k} find time when v(xchannel{k}.gs) = lo rise=1
meas tran gsb_on_{k} find time when v(xchannel{k}.gsb) = hi fall=1
meas tran gs_off_{k} find time when v(xchannel{k}.gs) = lo fall=1
meas tran gsb_off_{k} find time when v(xchannel{k}.gsb) = hi rise=1
let gap_open_{k}_ns = (min(gs_on_{k}, gsb_on_{k}) - max(max(go_off_{k}, gob_off_{k}), max(gi_off_{k}, gib_off_{k}))) * 1e9
let gap_close_{k}_ns = (min(min(go_on_{k}, gob_on_{k}), min(gi_on_{k}, gib_on_{k})) - max(gs_off_{k}, gsb_off_{k})) * 1e9
"""


def decode_skew():
    sheet = Sheet("control_tb_sch.py")
    for k in range(4):
        channel(sheet, f"xchannel{k}", 600 * k, 0, k, f"pad{k}", "out", f"mid{k}")
        sheet.rppd(f"Rpad{k}", 600 * k - 300, -40, "src", f"pad{k}")
    sheet.cap("Cout", 2400, 100, "out", "1p")
    control(sheet, 0, 600)
    sheet.source("Vdd", -700, 1200, "vdd", "{vdd}")
    sheet.source("Vcm", -580, 1200, "vcm", "{vdd/2}")
    sheet.source("Vsrc", -460, 1200, "src", "0.55")
    sheet.source("Ven", -340, 1200, "en", "pwl(0 0 0.3n 0 0.35n {vdd})")
    edges = []
    for edge in range(8):
        t = 1 + 5 * edge
        edges += [f"{t}n 0", f"{t + 0.05:g}n {{vdd}}", f"{t + 2.5:g}n {{vdd}}", f"{t + 2.55:g}n 0"]
    sheet.source("Vclk", -220, 1200, "clk", "pwl(0 0 " + " ".join(edges) + ")")
    sheet.source("Vsel0", -100, 1200, "sel0", "pwl(0 0 3.5n 0 3.55n {vdd} 13.5n {vdd} 13.55n 0 23.5n 0 23.55n {vdd})")
    sheet.source("Vsel1", 20, 1200, "sel1", "pwl(0 0 13.5n 0 13.55n {vdd})")
    body = [".control", "tran 20p 44n", "let half = 0.5 * mean(v(vdd))", "let lo = 0.1 * mean(v(vdd))",
            "let hi = 0.9 * mean(v(vdd))"]
    skews, gaps = [], []
    for k in range(4):
        body.append(SKEW_CHANNEL.format(k=k))
        skews += [f"skew_{pair}_{edge}_{k}_ps" for pair in ("s", "h") for edge in ("close", "open")]
        gaps += [f"gap_open_{k}_ns", f"gap_close_{k}_ns"]
    body.append("let skew_max_ps = 0")
    for name in skews:
        body += [f"if abs({name}) gt abs(skew_max_ps)", f"  let skew_max_ps = {name}", "end"]
    body.append(f"let gap_min_ns = {gaps[0]}")
    for name in gaps[1:]:
        body.append(f"let gap_min_ns = min(gap_min_ns, {name})")
    # One print line, so that a figure that could not be measured leaves out the summary too
    body += ["print skew_max_ps gap_min_ns " + " ".join(skews + gaps), ".endc"]
    sheet.code("\n".join(body))
    return sheet.text()


# VCM REFERENCE
# Four channels, inputs alternately at 0.1 and 1.0 V, close in turn for 0.5 us of every 1 us with ideal
# edges, shunt 1 ns after the series switches. A second vcm_ref, unloaded, powers up over 1 us, and a third
# takes 1 uA into VCM for its source resistance.
def vcm_ref_bench():
    sheet = Sheet("control_tb_sch.py")
    sheet.block("vcm_ref.sym", "xref", -400, 0, {"VCM": "vcm", "VDD": "vdd", "VSS": "0"})
    sheet.block("vcm_ref.sym", "xup", -400, 400, {"VCM": "vcmup", "VDD": "vup", "VSS": "0"})
    sheet.block("vcm_ref.sym", "xrs", -400, 800, {"VCM": "vcmrs", "VDD": "vdd", "VSS": "0"})
    for k in range(4):
        channel(sheet, f"xchannel{k}", 600 * k, 0, k, f"pad{k}", "out", f"mid{k}")
        sheet.rppd(f"Rpad{k}", 600 * k - 300, -40, f"src{k}", f"pad{k}")
        sheet.source(f"Vsrc{k}", 600 * k - 300, -300, f"src{k}", "0.1" if k % 2 == 0 else "1.0")
        start = k * 1000
        sheet.source(f"Vs{k}", 600 * k, 600, f"s{k}", f"pulse(0 {{vdd}} {start + 2}n 100p 100p 500n 100u)")
        sheet.source(f"Vsb{k}", 600 * k + 120, 600, f"sb{k}", f"pulse({{vdd}} 0 {start + 2}n 100p 100p 500n 100u)")
        sheet.source(f"Vh{k}", 600 * k + 240, 600, f"h{k}", f"pulse({{vdd}} 0 {start + 1}n 100p 100p 502n 100u)")
        sheet.source(f"Vhb{k}", 600 * k + 360, 600, f"hb{k}", f"pulse(0 {{vdd}} {start + 1}n 100p 100p 502n 100u)")
    sheet.cap("Cout", 2400, 100, "out", "1p")
    sheet.source("Vdd", -700, 900, "vdd", "{vdd}")
    sheet.source("Vup", -580, 900, "vup", "pwl(0 0 1u {vdd})")
    body = ["* 1 uA INTO A THIRD COPY GIVES THE SOURCE RESISTANCE", "Irs 0 vcmrs 1u",
            ".control", "tran 2n 24u 0 20n",
            "let vcm0 = v(vcm)[0]",
            "let source_kohm = (v(vcmrs)[0] - vcm0) * 1e3",
            "let vcm_error_mv = (vcm0 - v(vdd)[0] / 2) * 1000",
            "let vcm_ratio = vcm0 / v(vdd)[0]",
            "meas tran vcm_low min v(vcm) from=0 to=4.5u",
            "meas tran vcm_high max v(vcm) from=0 to=4.5u",
            "let droop_mv = max(vcm0 - vcm_low, vcm_high - vcm0) * 1000",
            "let residual_mv = 0"]
    for k in range(4):
        body += [f"meas tran vcm_end_{k} find v(vcm) at={k + 1}u",
                 f"let residual_mv = max(residual_mv, abs(vcm_end_{k} - vcm0) * 1000)"]
    body += ["let up_error = abs(v(vcmup) - v(vup) / 2)",
             "meas tran t_settle when up_error = 1m fall=last",
             "let settle_us = (t_settle - 1u) * 1e6",
             "print vcm_error_mv vcm_ratio source_kohm droop_mv residual_mv settle_us", ".endc"]
    # With KLU the operating point of this deck failed gmin and source stepping at tt_cold.
    sheet.code("\n".join(body), klu=False)
    return sheet.text()


BENCHES = {"tb_decode_inj": decode_inj, "tb_skew_sweep": skew_sweep, "tb_decode_en": decode_en,
           "tb_decode_skew": decode_skew, "tb_vcm_ref": vcm_ref_bench}

if __name__ == "__main__":
    names = sys.argv[1:] or list(BENCHES)
    for name in names:
        (HERE / f"{name}.sch").write_text(BENCHES[name]())
        print(f"wrote {HERE / (name + '.sch')}")
