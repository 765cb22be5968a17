"""Structural checks of the block netlists (spice/*.sp): what the specification asks of every schematic.

- No ideal element inside or between the IP's analog blocks: every element line is a subcircuit instance (x...),
  except in spice/larmod_logic.sp, where the XSPICE bridges and d_cosim stand for the synthesised logic.
- Only the kit's devices sg13_lv_nmos, sg13_lv_pmos, rppd, cap_cmim (and cparasitic as an estimated wire load), or
  the project's own blocks, are instanced.
- No copies made with m= (they share one mismatch draw).
- Every rppd longer than 100 um is drawn as one of >= 8 series pieces: no single instance is longer than 100 um.
- One .subckt a file, named as the file.
"""
import re
from pathlib import Path

import pytest

SPICE = Path(__file__).resolve().parent.parent / "spice"
KIT = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim", "cparasitic"}
FILES = sorted(SPICE.glob("*.sp"))


def logical_lines(path):
    """Element lines with their continuations joined, comments and inline $ comments removed."""
    out = []
    for raw in path.read_text().splitlines():
        line = raw.split(" $ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.strip())
    return out


def blocks():
    return {f.stem for f in FILES}


def test_there_are_blocks():
    assert len(FILES) >= 10


@pytest.mark.parametrize("path", FILES, ids=[f.stem for f in FILES])
def test_one_subckt_named_as_file(path):
    heads = [line.split()[1].lower() for line in logical_lines(path) if line.lower().startswith(".subckt")]
    assert heads == [path.stem]


@pytest.mark.parametrize("path", FILES, ids=[f.stem for f in FILES])
def test_no_ideal_elements(path):
    allowed = {"x"} | ({"a"} if path.stem == "larmod_logic" else set())
    for line in logical_lines(path):
        if line.startswith("."):
            continue
        assert line[0].lower() in allowed, f"{path.name}: ideal or unknown element: {line[:60]}"


@pytest.mark.parametrize("path", FILES, ids=[f.stem for f in FILES])
def test_instances_are_kit_devices_or_blocks(path):
    known = KIT | blocks()
    for line in logical_lines(path):
        if not line.lower().startswith("x"):
            continue
        words = [w for w in line.split() if "=" not in w]
        model = words[-1].lower()
        assert model in known, f"{path.name}: {words[0]} instances unknown {model}"
        assert not re.search(r"\bm\s*=", line), f"{path.name}: {words[0]} is a copy made with m="


@pytest.mark.parametrize("path", FILES, ids=[f.stem for f in FILES])
def test_rppd_pieces_at_most_100um(path):
    for line in logical_lines(path):
        if " rppd " not in f" {line.lower()} ":
            continue
        length = re.search(r"\bl=([0-9.]+)u\b", line)
        if length:
            assert float(length[1]) <= 100, f"{path.name}: {line.split()[0]} is {length[1]} um in one piece"
