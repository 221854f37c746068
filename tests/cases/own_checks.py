"""Layouts for tests/test_own_checks.py: N+ at set distances from a substrate tie, and metal beside wide metal."""

import sys
from pathlib import Path

from lonbar.draw import Canvas

TIE = 1.0                 # side of the square substrate tie at the origin
NPLUS = (2.0, 1.0)        # N+ box, width by height
BUS = 0.5                 # wide Metal2 bus, above Mn.e's 0.39
LINE = 0.2                # narrow neighbour


def tie(canvas, x=0.0, y=0.0):
    canvas.box("Activ", x, y, x + TIE, y + TIE)
    canvas.box("pSD", x - 0.1, y - 0.1, x + TIE + 0.1, y + TIE + 0.1)


def nplus(canvas, far, y=0.0):
    """N+ box level with the tie whose far edge is far um from the tie's right edge."""
    right = round(TIE + far, 6)
    canvas.box("Activ", round(right - NPLUS[0], 6), y, right, y + NPLUS[1])


def pins(canvas):
    canvas.box("Metal1", -5.0, -5.0, -4.0, -4.0)


# LU.B CASES

def lub_at(far):
    def draw(canvas):
        tie(canvas)
        nplus(canvas, far)
        pins(canvas)
    return draw


def lub_two(far_first):
    """Two N+ boxes on one tie, 12 um to the right and 15 um to the left, or the other way round."""
    def draw(canvas):
        tie(canvas)
        right, left = (15.0, 12.0) if far_first else (12.0, 15.0)
        nplus(canvas, right)
        canvas.box("Activ", round(-left, 6), 0.0, round(-left + NPLUS[0], 6), NPLUS[1])
        pins(canvas)
    return draw


def lub_diagonal(canvas):
    """N+ from (5, 5) to (9, 8): its far corner is sqrt(8^2 + 7^2) = 10.630 um from the tie's corner (1, 1)."""
    tie(canvas)
    canvas.box("Activ", 5.0, 5.0, 9.0, 8.0)
    pins(canvas)


def lub_in_nwell(canvas):
    tie(canvas)
    canvas.box("Activ", 40.0, 0.0, 42.0, 1.0)
    canvas.box("NWell", 39.0, -1.0, 43.0, 2.0)
    pins(canvas)


def lub_no_tie(canvas):
    canvas.box("Activ", 0.0, 0.0, 2.0, 1.0)
    canvas.box("pSD", 10.0, 10.0, 11.0, 11.0)
    pins(canvas)


def lub_no_psd(canvas):
    canvas.box("Activ", 0.0, 0.0, 2.0, 1.0)
    pins(canvas)


# WIDE METAL CASES

def beside(layer, width, space, run, length=None, line=LINE):
    """A bus of width on layer and a line of width line at space beside it, over run um."""
    length = run if length is None else length
    def draw(canvas):
        canvas.box(layer, 0.0, 0.0, length, width)
        top = round(width + space, 6)
        canvas.box(layer, 0.0, top, run, round(top + line, 6))
        pins(canvas)
    return draw


def wide_two(near_first):
    """One bus with lines 0.25 um above and 0.30 um below it, or the other way round."""
    def draw(canvas):
        canvas.box("Metal2", 0.0, 0.0, 5.0, BUS)
        above, below = (0.25, 0.30) if near_first else (0.30, 0.25)
        canvas.box("Metal2", 0.0, round(BUS + above, 6), 5.0, round(BUS + above + LINE, 6))
        canvas.box("Metal2", 0.0, round(-below - LINE, 6), 5.0, round(-below, 6))
        pins(canvas)
    return draw


def wide_hand(canvas):
    """A 0.5 um bus and a 0.2 um line 0.30 um above it over 3 um: margin +0.06 um centred at (1.5, 0.65)."""
    canvas.box("Metal2", 0.0, 0.0, 3.0, BUS)
    canvas.box("Metal2", 0.0, 0.8, 3.0, 1.0)
    pins(canvas)


def inductor(canvas):
    beside("TopMetal2", 5.005, 4.995, 50.005, line=2.0)(canvas)
    canvas.box("IND", -1.0, -1.0, 52.0, 12.0)


def no_metal1(canvas):
    canvas.box("Metal2", 0.0, 0.0, 2.0, 1.0)
    tie(canvas)


CASES = {
    "lub_19995": lub_at(19.995),
    "lub_20005": lub_at(20.005),
    "lub_far_right": lub_two(True),
    "lub_far_left": lub_two(False),
    "lub_diagonal": lub_diagonal,
    "lub_in_nwell": lub_in_nwell,
    "lub_no_tie": lub_no_tie,
    "lub_no_psd": lub_no_psd,
    "m1_215": beside("Metal1", 0.305, 0.215, 2.0),
    "m1_225": beside("Metal1", 0.305, 0.225, 2.0),
    "m1_narrow": beside("Metal1", 0.30, 0.215, 2.0),
    "m2_235": beside("Metal2", BUS, 0.235, 2.0),
    "m2_245": beside("Metal2", BUS, 0.245, 2.0),
    "m2_run_0995": beside("Metal2", BUS, 0.235, 0.995, length=2.0),
    "m2_run_1005": beside("Metal2", BUS, 0.235, 1.005, length=2.0),
    "m2_width_390": beside("Metal2", 0.39, 0.235, 2.0),
    "m2_width_395": beside("Metal2", 0.395, 0.235, 2.0),
    "m5_235": beside("Metal5", BUS, 0.235, 2.0),
    "m3_f_595": beside("Metal3", 10.005, 0.595, 10.005),
    "m3_f_605": beside("Metal3", 10.005, 0.605, 10.005),
    "m3_f_width_10": beside("Metal3", 10.0, 0.595, 10.005),
    "m3_f_run_10": beside("Metal3", 10.005, 0.595, 10.0, length=12.0),
    "tm2_4995": beside("TopMetal2", 5.005, 4.995, 50.005, line=2.0),
    "tm2_5005": beside("TopMetal2", 5.005, 5.005, 50.005, line=2.0),
    "tm2_run_50": beside("TopMetal2", 5.005, 4.995, 50.0, length=55.0, line=2.0),
    "tm2_width_5": beside("TopMetal2", 5.0, 4.995, 50.005, line=2.0),
    "tm2_inductor": inductor,
    "wide_near_above": wide_two(True),
    "wide_near_below": wide_two(False),
    "wide_hand": wide_hand,
    "no_metal1": no_metal1,
}


def write(folder, name):
    """Write case name as folder/name.gds with a top cell of the same name."""
    canvas = Canvas.new(name)
    CASES[name](canvas)
    path = Path(folder) / f"{name}.gds"
    canvas.layout.write(str(path))
    return path


if __name__ == "__main__":
    for case in sys.argv[2:] or CASES:
        print(write(sys.argv[1], case))
