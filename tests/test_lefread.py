import pytest

from conftest import ROOT
from lonbar import lefread
from lonbar.configs import read_config

CASES = ROOT / "tests" / "cases" / "lef"
CLEAN = ("lefread: layers 19\nlefread: macros 1\nlefread: macro lefcase\n"
         "[INFO ODB-0227] LEF file: case.lef, created 1 library cells\n")


@pytest.fixture(scope="module")
def tech():
    return lefread.tech_lef()


def read(name, tech, cell="lefcase"):
    return lefread.check(cell, CASES / f"{name}.lef", tech)


def test_clean_lef_read(tech):
    verdict = read("lefcase", tech)
    assert verdict.passed and verdict.macros == 1


@pytest.mark.parametrize("name, fault", [
    ("nowire", "NOWIREEXTENSIONATPIN statement is obsolete"),
    ("nomacro", "holds no MACRO"),
    ("othername", "holds no MACRO lefcase"),
    ("garbled", "Lef parser has encountered an error"),
    ("badlayer", "undefined layer (Metal9)"),
    ("absent", "absent.lef is missing"),
])
def test_faulty_lef_fails(tech, name, fault):
    verdict = read(name, tech)
    assert not verdict.passed
    assert any(fault in line for line in verdict.lines()), verdict.lines()


def test_missing_technology_lef_fails(tmp_path):
    verdict = lefread.check("lefcase", CASES / "lefcase.lef", tmp_path / "sg13g2_tech.lef")
    assert not verdict.passed and "sg13g2_tech.lef is missing" in verdict.faults[0]


def test_missing_reader_fails(tech):
    verdict = lefread.check("lefcase", CASES / "lefcase.lef", tech, openroad="openroad-nokit")
    assert verdict.faults == ["openroad-nokit is not on the PATH"]


@pytest.mark.parametrize("output, status, fault", [
    (CLEAN, 0, None),
    (CLEAN, 1, "status 1"),
    (CLEAN + "something else\n", 0, "OpenROAD says: something else"),
    (CLEAN.replace("macros 1", "macros one"), 0, "unread line: lefread: macros one"),
    (CLEAN.replace("lefread: layers 19\n", ""), 0, "no layer count"),
    (CLEAN.replace("layers 19", "layers 0"), 0, "no layers after reading"),
    (CLEAN.replace("lefread: macros 1\n", ""), 0, "no macro count"),
    (CLEAN.replace("macro lefcase", "macro other"), 0, "holds no MACRO lefcase"),
    ("", 0, "no layer count"),
])
def test_output_judged(output, status, fault):
    verdict = lefread.judge(lefread.Verdict("lefcase", CASES / "case.lef"), output, status)
    if fault is None:
        assert verdict.passed
    else:
        assert any(fault in line for line in verdict.faults), verdict.faults


def test_built_lef_has_no_obsolete_statement(built, tech):
    path = built("lef/tgate.lef")
    assert "NOWIREEXTENSIONATPIN" not in path.read_text()
    assert lefread.check("tgate", path, tech).passed


def test_bad_configuration_refused(tmp_path, capsys):
    config = tmp_path / "nolef.toml"
    config.write_text('[library]\ncells = ["tgate"]\nlayout = "build/gds/{cell}.gds"\n')
    assert lefread.main([str(config)]) == 2
    assert "tgate has no lef" in capsys.readouterr().err


def test_every_listed_cell_has_its_lef_read():
    views = read_config(ROOT / "signoff" / "amux4.toml", "lef")
    assert [cell for cell, _ in views] == [
        "tgate", "cap_ratio45", "tchannel", "nonoverlap", "apad", "select", "vcm_ref", "amux4"]
    assert all(str(path) == f"build/lef/{cell}.lef" for cell, path in views)
