import argparse
import sys

from .. import pdk
from ..configs import ConfigError, read_config
from ..rings import CannotCheck, read_layout
from . import latchup, widemetal


def check(cell, path, kit=pdk.DEFAULT_KIT):
    """Report lines of one cell and whether every figure passed."""
    lines, passed = [], True
    try:
        layout, top = read_layout(path, cell)
    except CannotCheck as error:
        return [f"rules {cell}: cannot check, {error}"], False
    for rules in (latchup, widemetal):
        try:
            figures = rules.measure(cell, layout, top, path, kit)
        except (CannotCheck, pdk.KitError) as error:
            lines.append(f"rules {cell}: {rules.__name__.rsplit('.', 1)[-1]} cannot check, {error}")
            passed = False
            continue
        for figure in figures if isinstance(figures, list) else [figures]:
            lines.append(figure.line())
            passed = passed and figure.passed
    return lines, passed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lonbar.rules",
                                     description="Measure LU.b and the wide-metal spacings on every listed cell.")
    parser.add_argument("--pdk", default=pdk.DEFAULT_KIT)
    parser.add_argument("configs", nargs="+", help="sign-off configurations whose layouts are measured")
    args = parser.parse_args(argv)
    try:
        pdk.rule("LU_b", args.pdk)
        cells = [cell for config in args.configs for cell in read_config(config)]
    except (pdk.KitError, ConfigError) as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    passed = True
    for cell, path in dict.fromkeys(cells):
        lines, cell_passed = check(cell, path, args.pdk)
        print("\n".join(lines))
        passed = passed and cell_passed
    print(f"rules: {'PASS' if passed else 'FAIL'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
