"""Type out the stand-ins of the control benches: a select cell of PWL sources with set pair skews, and one for the EN sequence."""

from pathlib import Path

HERE = Path(__file__).resolve().parent
PORTS = ("SEL1 SEL0 EN PH1 PH2 PH2B " + " ".join(f"S{k} SB{k} H{k} HB{k}" for k in range(4)) + " VDD VSS")
EDGE = "20e-12"


def pwl(*points):
    return "pwl(" + " ".join(f"{{{t}}} {v}" for t, v in points) + ")"


def select_skews():
    """Channel k: H falls at 1.2 ns + 10k ns, S rises 0.3 ns later and falls 4 ns after that, and H rises
    0.3 ns after S falls. Each complement edge is moved by its parameter in ps (os: SB rising, cs: SB
    falling, ho: HB rising, hc: HB falling); a positive value is a late complement."""
    lines = ["* select stand-in: PWL pairs with set skews, 20 ps edges, inputs ignored",
             ".param " + " ".join(f"os{k}=0 cs{k}=0 ho{k}=0 hc{k}=0" for k in range(4)),
             f".subckt select {PORTS}"]
    for k in range(4):
        tf, tr, ts, th = (f"{base + 10 * k:g}e-9" for base in (1.2, 1.5, 5.5, 5.8))
        lines += [
            f"VS{k} S{k} VSS " + pwl(("0", 0), (tr, 0), (f"{tr} + {EDGE}", "{vdd}"), (ts, "{vdd}"),
                                     (f"{ts} + {EDGE}", 0)),
            f"VSB{k} SB{k} VSS " + pwl(("0", "{vdd}"), (f"{tr} + cs{k} * 1e-12", "{vdd}"),
                                       (f"{tr} + cs{k} * 1e-12 + {EDGE}", 0), (f"{ts} + os{k} * 1e-12", 0),
                                       (f"{ts} + os{k} * 1e-12 + {EDGE}", "{vdd}")),
            f"VH{k} H{k} VSS " + pwl(("0", "{vdd}"), (tf, "{vdd}"), (f"{tf} + {EDGE}", 0), (th, 0),
                                     (f"{th} + {EDGE}", "{vdd}")),
            f"VHB{k} HB{k} VSS " + pwl(("0", 0), (f"{tf} + ho{k} * 1e-12", 0),
                                       (f"{tf} + ho{k} * 1e-12 + {EDGE}", "{vdd}"), (f"{th} + hc{k} * 1e-12", "{vdd}"),
                                       (f"{th} + hc{k} * 1e-12 + {EDGE}", 0))]
    lines.append(".ends")
    return "\n".join(lines).replace("{{", "{").replace("}}", "}") + "\n"


def select_sequence():
    """Idle pairs, except S0 high from 80 ns to 85 ns with H0 low from 79.5 ns to h0back, S1 high for 5 ns
    from s1on with H1 low 0.5 ns around it, and S2 and H2 high together until s2end, while VDD ramps."""
    lines = ["* select stand-in for the EN sequence: PWL channel pins, inputs ignored",
             ".param h0back=85.5e-9 s1on=100e-9 s2end=1e-12",
             f".subckt select {PORTS}"]
    for k in range(4):
        lines += [f"VSB{k} SB{k} VSS 0", f"VHB{k} HB{k} VSS 0"]
    lines += [
        "VS0 S0 VSS " + pwl(("0", 0), ("80e-9", 0), ("80.02e-9", "{vdd}"), ("85e-9", "{vdd}"), ("85.02e-9", 0)),
        "VH0 H0 VSS " + pwl(("0", "{vdd}"), ("79.5e-9", "{vdd}"), ("79.52e-9", 0), ("h0back", 0),
                            ("h0back + 20e-12", "{vdd}")),
        "VS1 S1 VSS " + pwl(("0", 0), ("s1on", 0), ("s1on + 20e-12", "{vdd}"), ("s1on + 5e-9", "{vdd}"),
                            ("s1on + 5.02e-9", 0)),
        "VH1 H1 VSS " + pwl(("0", "{vdd}"), ("s1on - 0.5e-9", "{vdd}"), ("s1on - 0.48e-9", 0),
                            ("s1on + 5.5e-9", 0), ("s1on + 5.52e-9", "{vdd}")),
        "VS2 S2 VSS " + pwl(("0", "{vdd}"), ("s2end", "{vdd}"), ("s2end + 20e-12", 0)),
        "VH2 H2 VSS {vdd}", "VS3 S3 VSS 0", "VH3 H3 VSS {vdd}", ".ends"]
    return "\n".join(lines).replace("{{", "{").replace("}}", "}") + "\n"


if __name__ == "__main__":
    for name, text in (("control_select.sp", select_skews()), ("control_select_en.sp", select_sequence())):
        (HERE / name).write_text(text)
        print(f"wrote {HERE / name}")
