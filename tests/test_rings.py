import random
import sys

import pytest

from cases import rings as cases
from conftest import run
from lonbar import rings
from lonbar.cell import Ringed
from lonbar.draw import Box, GridError


def verdict(tmp_path, name, *options):
    return rings.check(name, cases.write(tmp_path, name, *options))


# DECLARATION

def test_declaration_file(tmp_path):
    path = cases.write(tmp_path, "closed").with_suffix(".rings")
    assert path.read_text() == "rings closed\nDN p 1.000 1.000 3.000 2.000\n"
    assert cases.write(tmp_path, "undeclared").with_suffix(".rings").read_text() == "rings undeclared\n"


@pytest.mark.parametrize("name", ["tgate", "cap_ratio45", "tchannel", "nonoverlap", "cap_ratio3"])
def test_signed_off_cells_declare_no_ring(built, name):
    assert built(f"gds/{name}.rings").read_text() == f"rings {name}\n"


def test_declared_entries_are_checked():
    with pytest.raises(ValueError, match="not 'p' or 'n'"):
        Ringed("DN", "q", Box(0.0, 0.0, 1.0, 1.0))
    with pytest.raises(GridError):
        Ringed("DN", "p", Box(0.0, 0.0, 1.0025, 1.0))


# RINGS

@pytest.mark.parametrize("name", ["closed", "filled", "two_rings", "undeclared"])
def test_passes(tmp_path, name):
    result = verdict(tmp_path, name)
    assert result.passed
    assert result.declared == result.enclosed


@pytest.mark.parametrize("name, fault", [
    ("gap", "DN has no closed p ring around it"),
    ("poly_across", "DN has no closed p ring around it"),
    ("wrong_kind", "DN has no closed p ring around it (the ring there is n, not p)"),
    ("no_contacts", "DN has no closed p ring around it (the ring there has no contact under Metal1)"),
    ("not_found", "DN is not found: no Activ inside its declared box"),
])
def test_one_device_fails(tmp_path, name, fault):
    result = verdict(tmp_path, name)
    assert (result.declared, result.enclosed, result.faults) == (1, 0, [fault])


def test_two_devices_in_one_ring_fail_both(tmp_path):
    assert verdict(tmp_path, "shared").faults == ["DA shares its p ring with DB", "DB shares its p ring with DA"]


@pytest.mark.parametrize("open_first", [True, False])
def test_open_ring_first_or_last(tmp_path, open_first):
    result = verdict(tmp_path, "one_open", open_first)
    assert (result.declared, result.enclosed) == (2, 1)
    assert result.faults == [f"{'DA' if open_first else 'DB'} has no closed p ring around it"]


@pytest.mark.parametrize("inner_first", [True, False])
def test_nested_rings_first_or_last(tmp_path, inner_first):
    result = verdict(tmp_path, "nested", inner_first)
    assert (result.declared, result.enclosed, result.faults) == (2, 1, ["DB shares its p ring with DA"])


def test_counted_figures(tmp_path):
    # A, B and F have a ring each (F's two strips sit in the two holes of a barred ring), C and D share one ring
    # and E's ring has a 5 nm gap: 6 devices, 3 in a ring of their own.
    assert verdict(tmp_path, "mixed").lines() == [
        "rings mixed: 6 devices need a ring, 3 in a closed ring of their own",
        "rings mixed: C shares its p ring with D",
        "rings mixed: D shares its p ring with C",
        "rings mixed: E has no closed p ring around it",
    ]


# FILES THAT STOP THE CHECK

def missing_gds(path):
    path.unlink()


def garbled_gds(path):
    path.write_bytes(random.Random(1).randbytes(512))


def cut_gds(path):
    path.write_bytes(path.read_bytes()[:100])


def missing_rings(path):
    path.with_suffix(".rings").unlink()


def other_header(path):
    path.with_suffix(".rings").write_text("rings gap\nDN p 1.000 1.000 3.000 2.000\n")


@pytest.mark.parametrize("spoil", [missing_gds, garbled_gds, cut_gds, missing_rings, other_header])
def test_unreadable_input_fails(tmp_path, spoil):
    path = cases.write(tmp_path, "closed")
    spoil(path)
    result = rings.check("closed", path)
    assert result.cannot and not result.passed
    assert result.lines() == [f"rings closed: cannot check, {result.cannot}"]


@pytest.mark.parametrize("line", ["DN p 1 1 3", "DN q 1 1 3 2", "DN p 1 1 3 nan", "DN p 1.0025 1 3 2",
                                  "DN p 3 1 1 2", "DN p 1 1 3 2 4"])
def test_garbled_declaration_fails(tmp_path, line):
    path = cases.write(tmp_path, "closed")
    path.with_suffix(".rings").write_text(f"rings closed\n{line}\n")
    assert "line 2 is not" in rings.check("closed", path).cannot


def test_no_top_cell_of_the_name(tmp_path):
    path = cases.write(tmp_path, "closed")
    path.with_suffix(".rings").write_text("rings other\n")
    assert rings.check("other", path).cannot.endswith("has no top cell other")


def test_no_activ_layer(tmp_path):
    assert "has no Activ layer (1/0)" in verdict(tmp_path, "no_activ").cannot


# COMMAND LINE

def config(tmp_path, text):
    path = tmp_path / "cells.toml"
    path.write_text(text.replace("FOLDER", str(tmp_path)))
    return path


def test_command_line(tmp_path):
    for name in ("closed", "gap"):
        cases.write(tmp_path, name)
    path = config(tmp_path, '[library]\ncells = ["closed"]\nlayout = "FOLDER/{cell}.gds"\n\n[[cell]]\nname = "gap"\n')
    result = run([sys.executable, "-m", "lonbar.rings", str(path)])
    assert result.returncode == 1
    assert result.stdout.splitlines() == [
        "rings closed: 1 device needs a ring, 1 in a closed ring of its own",
        "rings gap: 1 device needs a ring, 0 in a closed ring of its own",
        "rings gap: DN has no closed p ring around it",
        "rings: FAIL",
    ]


def test_command_line_passes(tmp_path, capsys):
    cases.write(tmp_path, "closed")
    path = config(tmp_path, '[library]\ncells = ["closed"]\nlayout = "FOLDER/{cell}.gds"\n')
    assert rings.main([str(path)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "rings: PASS"


@pytest.mark.parametrize("text", [None, '[library\ncells = ["closed"]\n', '[library]\ncells = ["closed"]\n',
                                  '[library]\nlayout = "FOLDER/{cell}.gds"\n', 'library = 3\n'])
def test_unreadable_configuration(tmp_path, capsys, text):
    path = tmp_path / "missing.toml" if text is None else config(tmp_path, text)
    assert rings.main([str(path)]) == 2
    assert capsys.readouterr().out == ""
