# Shared ngspice runner and deck header

import re
from pathlib import Path

import pytest

from tamdac.bench import BenchError, deck_header, run_ngspice
from tamdac.kit import MODELS, SPICEINIT, kit_root, read_corners

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "signoff" / "dac32.limits.toml"
SECTIONS = {"tt": ("mos_tt", "cap_typ"), "ss_hot": ("mos_ss", "cap_wcs"), "ff_cold": ("mos_ff", "cap_bcs")}

# 2 V across 1 kOhm over 3 kOhm
DIVIDER = """resistive divider
V1 in 0 2
R1 in out 1k
R2 out 0 3k
.control
set num_threads=1
op
print v(out)
quit
.endc
.end
"""


def corners():
    return {corner.name: corner for corner in read_corners(SPEC)}


def refusal(call):
    with pytest.raises(BenchError) as caught:
        call()
    print(f"refused: {caught.value}")
    return str(caught.value)


# Runner

def test_divider_prints_its_figure(tmp_path):
    folder = tmp_path / "divider"
    output = run_ngspice(folder, DIVIDER)
    found = re.findall(r"^v\(out\) = (\S+)$", output, re.MULTILINE)
    print(f"v(out) {found} against 1.5 V by hand")
    assert len(found) == 1 and float(found[0]) == pytest.approx(1.5, rel=1e-9)

    # check the folder
    assert (folder / "run.sp").read_text() == DIVIDER
    assert (folder / ".spiceinit").read_bytes() == (kit_root() / SPICEINIT).read_bytes()
    assert output in (folder / "run.log").read_text()


def test_written_deck_runs_in_place(tmp_path):
    (tmp_path / "run.sp").write_text(DIVIDER.replace("3k", "1k"))
    output = run_ngspice(tmp_path, timeout=60)
    found = re.findall(r"^v\(out\) = (\S+)$", output, re.MULTILINE)
    print(f"v(out) {found} against 1 V by hand")
    assert float(found[0]) == pytest.approx(1.0, rel=1e-9)


def test_folder_without_a_deck_fails(tmp_path):
    message = refusal(lambda: run_ngspice(tmp_path / "empty"))
    assert str(tmp_path / "empty") in message and "no run.sp" in message


def test_kit_deck_at_a_corner_runs(tmp_path):
    # The PSP devices load only through the copied .spiceinit, with PDK set.
    head = deck_header("tt", "typ", after=[".temp 27"])
    deck = f"""hv nmos on-resistance
{head}Vg g 0 3.3
Vd d 0 0.1
XN d g 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
.control
set num_threads=1
op
let ron = 0.1 / abs(i(Vd))
print ron
quit
.endc
.end
"""
    output = run_ngspice(tmp_path, deck, timeout=120)
    found = re.findall(r"^ron = (\S+)$", output, re.MULTILINE)
    print(f"sg13_hv_nmos 1u / 0.45u at tt: ron {found} Ohm")
    assert len(found) == 1 and 100 < float(found[0]) < 1e5


@pytest.mark.parametrize("case, deck, words", [
    ("exit", DIVIDER.replace("R2 out 0 3k", "X2 out 0 nosuch"), "with exit"),
    ("error line", DIVIDER.replace("print v(out)", "let half = v(out) +\nprint half"), "with errors"),
], ids=["exit", "error_line"])
def test_ngspice_error_names_the_folder(tmp_path, case, deck, words):
    folder = tmp_path / "broken"
    message = refusal(lambda: run_ngspice(folder, deck))
    assert f"ngspice failed in {folder} {words}" in message
    assert "error" in message.lower()
    assert "Error" in (folder / "run.log").read_text()


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    folder = tmp_path / "run"
    message = refusal(lambda: run_ngspice(folder, DIVIDER))
    assert "ngspice is not on PATH" in message and str(folder) in message
    assert not (folder / "run.sp").exists()


def test_time_out_names_the_folder(tmp_path):
    # one second of a transient that asks for a billion steps
    deck = DIVIDER.replace("op\nprint v(out)", "tran 1n 1 0 1n").replace("V1 in 0 2", "V1 in 0 SIN(0 1 1meg)")
    folder = tmp_path / "slow"
    message = refusal(lambda: run_ngspice(folder, deck, timeout=1))
    assert f"ngspice failed in {folder}: still running after 1 s" in message
    assert (folder / "run.log").is_file()


# Header

@pytest.mark.parametrize("name", list(SECTIONS))
def test_header_holds_the_corner_sections(name):
    corner = corners()[name]
    models = kit_root() / MODELS
    mos, cap = SECTIONS[name]
    head = deck_header(corner.process, corner.cap)
    print(f"{name}:\n{head}", end="")
    assert head == f".lib {models}/cornerMOShv.lib {mos}\n.lib {models}/cornerCAP.lib {cap}\n"

    # check the caller's lines and the MOS section alone
    head = deck_header(corner.process, corner.cap, before=[".param vdd=3.3"], after=[f".temp {corner.temp:g}"])
    assert head.splitlines() == [".param vdd=3.3", f".lib {models}/cornerMOShv.lib {mos}",
                                 f".lib {models}/cornerCAP.lib {cap}", f".temp {corner.temp:g}"]
    assert deck_header(corner.process, "none", capacitors=False) == f".lib {models}/cornerMOShv.lib {mos}\n"


@pytest.mark.parametrize("process, cap, words", [
    ("typical", "typ", "unknown process 'typical'"),
    ("tt extra", "typ", "unknown process 'tt extra'"),
    ("tt", "nominal", "unknown cap 'nominal'"),
    ("ss", "", "unknown cap ''"),
], ids=["process", "process_words", "cap", "cap_empty"])
def test_header_refuses_an_unknown_section(process, cap, words):
    message = refusal(lambda: deck_header(process, cap))
    assert words in message
