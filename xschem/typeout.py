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


def symbol(ports, inputs, inouts=()):
    """A box with the inputs on the left, the other ports on the right, VDD on top and VSS below; a right-hand
    port named in inouts is an inout."""
    outputs = [port for port in ports if port not in inputs + ("VDD", "VSS")]
    half = 20 * max(len(outputs), len(inputs)) + 20
    lines = ["v {xschem version=3.4.7 file_version=1.2", "}", "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}",
             f"L 4 -100 {-half} 100 {-half} {{}}", f"L 4 100 {-half} 100 {half} {{}}",
             f"L 4 100 {half} -100 {half} {{}}", f"L 4 -100 {half} -100 {-half} {{}}"]
    places = {}
    for index, port in enumerate(inputs):
        places[port] = (-120, -half + 40 + 40 * index, "left", "in")
    for index, port in enumerate(outputs):
        places[port] = (120, -half + 40 + 40 * index, "right", "inout" if port in inouts else "out")
    places["VDD"] = (0, -half - 20, "top", "inout")
    places["VSS"] = (0, half + 20, "bottom", "inout")
    for port in ports:
        x, y, side, direction = places[port]
        if side == "left":
            lines.append(f"L 4 -120 {y} -100 {y} {{}}")
        elif side == "right":
            lines.append(f"L 4 100 {y} 120 {y} {{}}")
        else:
            lines.append(f"L 4 0 {y} 0 {y + (20 if y < 0 else -20)} {{}}")
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={port} dir={direction}}}")
    for port in ports:
        x, y, side, direction = places[port]
        if side == "left":
            lines.append(f"T {{{port}}} -95 {y - 4} 0 0 0.2 0.2 {{}}")
        elif side == "right":
            lines.append(f"T {{{port}}} 95 {y - 4} 0 1 0.2 0.2 {{}}")
        else:
            lines.append(f"T {{{port}}} 0 {y + (4 if y < 0 else -16)} 0 0 0.2 0.2 {{hcenter=true}}")
    lines += ["T {@symname} 0 -20 0 0 0.2 0.2 {hcenter=true}", "T {@name} 0 -6 0 0 0.2 0.2 {hcenter=true}"]
    return "\n".join(lines) + "\n"
