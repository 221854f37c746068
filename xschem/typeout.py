"""Lines of an xschem schematic typed out from a generator's device list."""

MODELS = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}


def header(script, module):
    return ["v {xschem version=3.4.7 file_version=1.2", "}", "G {}", "K {}", "V {}", "S {}", "E {}",
            f"T {{Typed out by {script} from {module}; edit the generator, not this file.}} "
            "0 -260 0 0 0.4 0.4 {}"]


def device(row, x, y, label):
    """One device symbol at (x, y) and a net label on each of its pins; label(pin) names the label
    of pin g, t (top), b (bottom) or s (bulk)."""
    name, kind, d, g, s, b, width, l, nf = row
    model = MODELS[kind]
    lines = [f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\nl={l:g}u\nw={width:g}u\nng={nf}\nm=1\n"
             f"model={model}\nspiceprefix=X\n}}"]
    # The nmos symbol has its drain at the top, the pmos symbol its source.
    top, bottom = (d, s) if kind == "n" else (s, d)
    for pin, net, (px, py, flip) in (("g", g, (x - 20, y, 0)), ("t", top, (x + 20, y - 30, 1)),
                                     ("b", bottom, (x + 20, y + 30, 1)), ("s", b, (x + 20, y, 1))):
        lines.append(f"C {{devices/lab_pin.sym}} {px} {py} 0 {flip} {{name={label(pin)} sig_type=std_logic lab={net}}}")
    return lines


def ports(names, directions):
    lines = []
    for index, port in enumerate(names):
        symbol = directions.get(port, "iopin")
        flip = 0 if symbol == "ipin" else 1
        lines.append(f"C {{devices/{symbol}.sym}} -300 {index * 40} 0 {flip} {{name=p{index + 1} lab={port}}}")
    return lines
