"""OpenROAD reads the kit's technology LEF and each built LEF, as a place-and-route user's flow would."""

import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from . import pdk
from .configs import ConfigError, read_config

TIME_OUT = 120            # s for one OpenROAD run; a hung reader fails the cell
INFO = re.compile(r"\[INFO ODB-0227\] LEF file: (?P<path>.+?)(, created (?P<what>.+))?$")
OWN = re.compile(r"lefread: (?P<key>layers|macros|macro) (?P<value>.*)$")

SCRIPT = """\
read_lef {{{tech}}}
read_lef {{{lef}}}
set db [ord::get_db]
puts "lefread: layers [llength [[$db getTech] getLayers]]"
set names {{}}
foreach lib [$db getLibs] {{
    foreach master [$lib getMasters] {{ lappend names [$master getName] }}
}}
puts "lefread: macros [llength $names]"
if {{[lsearch -exact $names {{{cell}}}] >= 0}} {{ puts "lefread: macro {cell}" }}
"""


@dataclass
class Verdict:
    cell: str
    lef: Path
    macros: int = 0
    faults: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.faults

    def lines(self):
        head = f"lefread {self.cell}: "
        if self.passed:
            return [head + f"{self.lef} read, {self.macros} macro, no warning"]
        return [head + fault for fault in self.faults]


def tech_lef(kit=pdk.DEFAULT_KIT):
    return pdk.kit_root(kit) / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"


def judge(verdict, output, status):
    """Faults of one OpenROAD run from its output; every line must be known."""
    layers = macros = None
    named = False
    for line in output.splitlines():
        line = line.rstrip()
        if not line:
            continue
        if INFO.match(line):
            continue
        own = OWN.match(line)
        if not own:
            verdict.faults.append(f"OpenROAD says: {line}")
            continue
        key, value = own["key"], own["value"]
        if key == "macro":
            named = value == verdict.cell
        elif not value.isdigit():
            verdict.faults.append(f"unread line: {line}")
        elif key == "layers":
            layers = int(value)
        else:
            macros = int(value)
    if status != 0:
        verdict.faults.append(f"OpenROAD ended with status {status}")
    if layers is None:
        verdict.faults.append("no layer count in OpenROAD's output")
    elif layers == 0:
        verdict.faults.append("no layers after reading the technology LEF")
    if macros is None:
        verdict.faults.append("no macro count in OpenROAD's output")
    elif macros == 0:
        verdict.faults.append(f"{verdict.lef} holds no MACRO")
    elif not named:
        verdict.faults.append(f"{verdict.lef} holds no MACRO {verdict.cell}")
    verdict.macros = macros or 0
    return verdict


def check(cell, lef, tech, openroad="openroad"):
    verdict = Verdict(cell, lef)
    for path in (tech, lef):
        if not Path(path).is_file():
            verdict.faults.append(f"{path} is missing")
    if shutil.which(openroad) is None:
        verdict.faults.append(f"{openroad} is not on the PATH")
    if verdict.faults:
        return verdict

    with tempfile.TemporaryDirectory(prefix="lefread-") as folder:
        script = Path(folder) / "read.tcl"
        script.write_text(SCRIPT.format(tech=Path(tech).resolve(), lef=Path(lef).resolve(), cell=cell))
        try:
            run = subprocess.run([openroad, "-no_init", "-no_splash", "-exit", str(script)], cwd=folder,
                                 capture_output=True, text=True, timeout=TIME_OUT)
        except subprocess.TimeoutExpired:
            verdict.faults.append(f"OpenROAD did not finish in {TIME_OUT} s")
            return verdict
    return judge(verdict, run.stdout + run.stderr, run.returncode)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lonbar.lefread",
                                     description="Read the technology LEF and every listed cell's LEF into OpenROAD.")
    parser.add_argument("--pdk", default=pdk.DEFAULT_KIT)
    parser.add_argument("--openroad", default="openroad")
    parser.add_argument("configs", nargs="+", help="sign-off configurations whose LEF views are read")
    args = parser.parse_args(argv)
    try:
        tech = tech_lef(args.pdk)
        views = [view for config in args.configs for view in read_config(config, "lef")]
    except (pdk.KitError, ConfigError) as error:
        print(f"lefread: {error}", file=sys.stderr)
        return 2

    passed = True
    for cell, lef in dict.fromkeys(views):
        verdict = check(cell, lef, tech, args.openroad)
        print("\n".join(verdict.lines()))
        passed = passed and verdict.passed
    print(f"lefread: {'PASS' if passed else 'FAIL'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
