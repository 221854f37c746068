"""Stand-ins for amux4 in the block's testbenches, typed out from a resistance per channel and direction."""

import importlib

amux = importlib.import_module("lonbar.blocks.amux")

HELD = sorted(amux.held_state(0))


def stand_in(drawn, driven=None, bump=None, closes=(True, True, True, True)):
    """amux4 whose channel k conducts IN k to OUT when the held select latch names k.

    drawn and driven give each channel's resistance in Ohm for current from IN to OUT and back (driven
    defaults to drawn). bump = (extra Ohm, centre V, width V) adds a Gaussian peak over the input level.
    A channel with closes False never conducts."""
    driven = drawn if driven is None else driven
    lines = [f".subckt amux4 {' '.join(amux.PORTS)}", ".model held_switch sw vt=0.5 vh=0.1 ron=1m roff=1e12"]
    lines += [f"Rleak_{net} {net} VSS 1Meg" for net in HELD]
    lines += [f"Rport_{port} {port} VSS 1Meg" for port in amux.CONTROL_PORTS + ("VCM",)]
    for k in range(amux.CHANNELS):
        bit1 = f"v({'xsel_l1' if k & 2 else 'xsel_l1b'})"
        bit0 = f"v({'xsel_l0' if k & 1 else 'xsel_l0b'})"
        on = 1 if closes[k] else 0
        lines.append(f"Bpick{k} pick{k} VSS V = {on} * ({bit1} / vdd) * ({bit0} / vdd) * (v(xsel_le) / vdd)")
        extra = "0" if bump is None else f"{bump[0]} * exp(-((v(IN{k}, VSS) - {bump[1]}) / {bump[2]}) ** 2)"
        ohm = f"(v(IN{k}, mid{k}) > 0 ? {drawn[k]} : {driven[k]}) + {extra}"
        lines.append(f"Bch{k} IN{k} mid{k} I = v(IN{k}, mid{k}) / ({ohm})")
        lines.append(f"Sch{k} mid{k} OUT pick{k} VSS held_switch")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def coupled(farads):
    """amux4 whose only path from IN k to OUT is a capacitor of farads[k]; every channel is open."""
    lines = [f".subckt amux4 {' '.join(amux.PORTS)}"]
    lines += [f"Rport_{port} {port} VSS 1Meg" for port in amux.CONTROL_PORTS + ("VCM",)]
    lines += [f"Cc{k} IN{k} OUT {value}" for k, value in enumerate(farads)]
    lines += ["Rout OUT VSS 1e12", ".ends"]
    return "\n".join(lines) + "\n"


def leaky(ohms):
    """amux4 whose channel k leaks through ohms[k] from IN k to OUT; every channel is open."""
    lines = [f".subckt amux4 {' '.join(amux.PORTS)}"]
    lines += [f"Rport_{port} {port} VSS 1Meg" for port in amux.CONTROL_PORTS + ("VCM",)]
    lines += [f"Rleak{k} IN{k} OUT {value}" for k, value in enumerate(ohms)]
    lines.append(".ends")
    return "\n".join(lines) + "\n"
