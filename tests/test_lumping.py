# Lumped coupling of the extracted array

import hashlib
import os
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

from tamdac.lumping import LumpingError, derive, lump, net_of
from tamdac.weights import spice_number

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
CASE = CASES / "lumping_extracted.spice"
EXTRACTED = ROOT / "build" / "extracted" / "dac32.spice"
LUMPED = ROOT / "build" / "lumped" / "dac32.spice"
LAYOUT = ROOT / "build" / "gds" / "dac32.gds"


def body(text):
    """Statements of a netlist without comments, continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+"):
            joined[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            joined.append(line.strip())
    return joined


def kinds(text):
    lines = body(text)
    return ([line for line in lines if line[0] in "Xx"], [line for line in lines if line[0] in "Rr"],
            [line for line in lines if line[0] in "Cc"])


def pair_farads(capacitors):
    """Capacitance between each pair of nets, and the capacitors within one net."""
    pairs, within = Counter(), []
    for line in capacitors:
        _, first, second, value = line.split()
        farad = spice_number(value)
        nets = tuple(sorted((net_of(first), net_of(second))))
        if nets[0] == nets[1]:
            within.append(line)
        else:
            pairs[nets] += farad
    return pairs, within


# Hand-written extraction

def test_case_sums_each_pair_of_nets_by_hand():
    text = lump(CASE.read_text(), str(CASE), "cell")
    devices, resistors, capacitors = kinds(text)
    pairs, within = pair_farads(capacitors)
    print("\n".join(capacitors))
    assert pairs == pytest.approx({("bot", "top"): 3.25e-15, ("bot", "vss"): 0.625e-15,
                                   ("bot", "gate"): 0.04e-15, ("gate", "top"): 0.01e-15}, rel=1e-9, abs=0)
    assert within == ["Cw3 bot bot__a_1_1t2 3f"]
    lumped = [line for line in capacitors if line.startswith("Cl")]
    assert len(lumped) == 4
    for line in lumped:
        _, first, second, _ = line.split()
        assert (first, second) == (net_of(first), net_of(second)), f"{line} is not on the nets' own nodes"


def test_case_keeps_devices_and_resistors_in_order():
    source = kinds(CASE.read_text())
    derived = kinds(lump(CASE.read_text(), str(CASE), "cell"))
    assert derived[0] == source[0]
    assert derived[1] == source[1]


def test_netlist_without_coupling_is_unchanged():
    lines = CASE.read_text().splitlines()
    within = "Cw3 bot bot__a_1_1t2 3f"
    text = "\n".join(line for line in lines if not line.startswith("Cw") or line == within) + "\n"
    assert lump(text, "case", "cell") == text


def test_net_whose_own_node_is_only_a_device_source_is_lumped_on_it():
    added = "X3 bot__a_1_1t0 gate mid vss sg13_hv_nmos w=0.345u l=0.45u\nCw8 top__a_3_3t0 mid__a_6_6t0 0.02f"
    text = CASE.read_text().replace("Rw4 top top__a_3_3t0 5", f"Rw4 top top__a_3_3t0 5\n{added}")
    capacitors = kinds(lump(text, "case", "cell"))[2]
    assert "Cl4 mid top 2e-17" in capacitors


# Missing and garbled input

@pytest.mark.parametrize("edit, message", [
    (lambda text: "", "is empty"),
    (lambda text: text.replace("Cw2 bot__a_1_1t1 vss 0.5f", "Cw2 bot__a_1_1t1 vss"), "garbled capacitor"),
    (lambda text: text.replace("Cw2 bot__a_1_1t1 vss 0.5f", "Cw2 bot__a_1_1t1 vss 0.5q"), "garbled value"),
    (lambda text: text.replace("Cw2 bot__a_1_1t1 vss 0.5f", "Cw2 bot__a_1_1t1 vss -0.5f"), "not positive"),
    (lambda text: text.replace(".subckt cell", ".subckt other"), "no subcircuit cell"),
    (lambda text: text.replace(".ends cell", ""), "has no .ends"),
    (lambda text: "+ w=1u\n" + text, "continuation line with nothing to continue"),
    (lambda text: text + text[text.index(".subckt"):], "defined twice"),
    (lambda text: text.replace("Cw7 top__a_3_3t0 gate", "Cw7 top__a_3_3t0 spare__a_4_4t0"), "no node named spare"),
])
def test_garbled_case_fails(edit, message):
    with pytest.raises(LumpingError, match=message):
        lump(edit(CASE.read_text()), "case", "cell")


def write_pair(tmp_path, text, layout_first):
    extracted, layout = tmp_path / "extracted.spice", tmp_path / "cell.gds"
    extracted.write_text(text)
    layout.write_bytes(b"layout")
    older, newer = (layout, extracted) if layout_first else (extracted, layout)
    os.utime(older, (1_000_000, 1_000_000))
    os.utime(newer, (1_000_100, 1_000_100))
    return extracted, layout


def test_fresh_extraction_records_its_layout(tmp_path):
    extracted, layout = write_pair(tmp_path, CASE.read_text(), layout_first=True)
    text = derive(extracted, layout, "cell")
    assert text.splitlines()[1] == f"* layout {layout} sha256 {hashlib.sha256(b'layout').hexdigest()}"


def test_extraction_older_than_its_layout_is_refused(tmp_path):
    extracted, layout = write_pair(tmp_path, CASE.read_text(), layout_first=False)
    with pytest.raises(LumpingError, match="older than"):
        derive(extracted, layout, "cell")


@pytest.mark.parametrize("missing", ["extracted.spice", "cell.gds"])
def test_missing_input_fails_on_the_command_line(tmp_path, missing):
    write_pair(tmp_path, CASE.read_text(), layout_first=True)
    (tmp_path / missing).unlink()
    result = subprocess.run([sys.executable, "-m", "tamdac.lumping", str(tmp_path / "extracted.spice"),
                             "--layout", str(tmp_path / "cell.gds"), "--cell", "cell", "--out", str(tmp_path / "out")],
                            capture_output=True, text=True, cwd=ROOT)
    print(result.stderr)
    assert result.returncode == 1
    assert f"{missing}: cannot read" in result.stderr
    assert not (tmp_path / "out").exists()


# The netlist that make writes for signoff

def test_lumped_dac32_keeps_what_signoff_extracted():
    for path in (EXTRACTED, LUMPED):
        assert path.is_file(), f"{path} is missing; run make"
    source, derived = kinds(EXTRACTED.read_text()), kinds(LUMPED.read_text())
    source_pairs, source_within = pair_farads(source[2])
    derived_pairs, derived_within = pair_farads(derived[2])
    print(f"{len(derived[0])} devices, {len(derived[1])} resistors, {len(source[2])} capacitors in "
          f"{len(source_pairs)} net pairs, {sum(source_pairs.values()) * 1e15:.2f} fF")
    assert derived[0] == source[0]
    assert derived[1] == source[1]
    assert derived_within == source_within
    assert derived_pairs.keys() == source_pairs.keys()
    for pair, farad in source_pairs.items():
        assert derived_pairs[pair] == pytest.approx(farad, rel=1e-8), pair
    assert len(derived[2]) == len(source_pairs) + len(source_within)
