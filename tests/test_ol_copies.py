"""The hand-written copies in the loop-gain benches match the real blocks.

benches/ol1.sp and ol2.sp break the integrator loop inside int1/int2 and the CMFB loop inside ota1/ota2, which no
instance of the real block allows, so each deck holds two copies written by hand:
- the integrator's top level (between the lines '* ---- copy of the top level of spice/intN.sp' and
  '* ---- end of the intN copy'), with the block's ports bound to the bench nets (PORTS) and its internal nets
  under the block's own names;
- the opamp as '.subckt otaN_cmprobe', the block's ports plus ctl and ctlg.
A copy fails when a device of the block is missing from it, differs in model, parameters or nodes, or when the copy
holds a device the block lacks; a missing, empty or garbled file fails too.
Node names differ from the block only where the probes sit (PROBED):
- xota, the opamp in the integrator copy, instances otaN_cmprobe; its outputs are oap/oan (the 0-V probes
  vinjp/vinjn sit between them and the integrator outputs), its supply is vdda (the 0-V ammeter vamm), and its two
  extra ports are ctlo/ctlg (vcp between them, icp into ctlg);
- in otaN_cmprobe the first-stage CMFB loads xm4a/xm4b take their gates from ctlg; the cmfb output stays ctl.
"""
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


class Garbled(ValueError):
    pass


def read(path):
    """The text of a file; a missing or empty file is an error."""
    path = Path(path)
    if not path.is_file():
        raise Garbled(f"{path}: missing")
    text = path.read_text()
    if not text.strip():
        raise Garbled(f"{path}: empty")
    return text


def logical_lines(text):
    """Lines with continuations joined, comments (*, inline $) dropped, lower case (SPICE ignores case)."""
    out = []
    for raw in text.splitlines():
        line = raw.split(" $")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise Garbled(f"continuation with nothing to continue: {raw[:60]}")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def value(text):
    """A parameter value: SPICE numbers compare by value (2p = 2.0p), anything else as written."""
    num = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text)
    if num:
        return float(num[1]) * SCALE.get(num[2], 1.0)
    return text.replace(" ", "")


def element(line):
    """(name, nodes, model, params) of a subcircuit instance line."""
    words = line.split()
    pos = [w for w in words if "=" not in w]
    if len(pos) < 3 or words[: len(pos)] != pos:
        raise Garbled(f"not an instance line: {line[:60]}")
    params = {}
    for word in words[len(pos):]:
        key, _, val = word.partition("=")
        if not key or not val:
            raise Garbled(f"bad parameter {word!r} in {line[:60]}")
        params[key] = value(val)
    return pos[0], pos[1:-1], pos[-1], params


def devices(lines, where):
    """Instances by name; other element lines (the probes) by name as their raw words."""
    found, others = {}, {}
    for line in lines:
        if line.startswith("."):
            continue
        name = line.split()[0]
        if name in found or name in others:
            raise Garbled(f"{where}: {name} twice")
        if name.startswith("x"):
            name, nodes, model, params = element(line)
            found[name] = (nodes, model, params)
        else:
            others[name] = line.split()
    return found, others


def subckt(text, name, where):
    """Ports and body lines of '.subckt name' (exactly one, closed by .ends)."""
    lines = logical_lines(text)
    heads = [i for i, line in enumerate(lines) if line.split()[0] == ".subckt" and line.split()[1:2] == [name]]
    if len(heads) != 1:
        raise Garbled(f"{where}: {len(heads)} '.subckt {name}'")
    start = heads[0]
    ends = [i for i in range(start + 1, len(lines)) if lines[i].split()[0] == ".ends"]
    if not ends:
        raise Garbled(f"{where}: .subckt {name} has no .ends")
    body = lines[start + 1: ends[0]]
    if any(line.split()[0] == ".subckt" for line in body):
        raise Garbled(f"{where}: .subckt {name} is not closed before the next .subckt")
    ports = [w for w in lines[start].split()[2:] if "=" not in w]
    return ports, body


def section(text, start, end, where):
    """The lines between two marker comments of a deck, each marker exactly once."""
    raw = text.splitlines()
    a = [i for i, line in enumerate(raw) if line.strip().lower().startswith(start)]
    b = [i for i, line in enumerate(raw) if line.strip().lower().startswith(end)]
    if len(a) != 1 or len(b) != 1 or b[0] <= a[0]:
        raise Garbled(f"{where}: markers '{start}' / '{end}' not found once each, in order")
    return logical_lines("\n".join(raw[a[0] + 1: b[0]]))


def compare(block, copy, bind, probed, where):
    """Every device of block is in copy with the same model, parameters and nodes (bound by bind; the exceptions
    in probed: {name: {"model": m, "nodes": {index: net}, "extra": [nets]}}); copy has no device block lacks."""
    if not block:
        raise Garbled(f"{where}: the block has no devices")
    missing = sorted(set(block) - set(copy))
    extra = sorted(set(copy) - set(block))
    assert not missing, f"{where}: missing from the copy: {missing}"
    assert not extra, f"{where}: in the copy but not in the block: {extra}"
    for name, (nodes, model, params) in block.items():
        want = [bind.get(n, n) for n in nodes]
        probe = probed.get(name, {})
        for index, net in probe.get("nodes", {}).items():
            want[index] = net
        want += probe.get("extra", [])
        cnodes, cmodel, cparams = copy[name]
        assert cmodel == probe.get("model", model), f"{where}: {name} is {cmodel}, the block has {model}"
        assert cparams == params, f"{where}: {name} parameters {cparams} != block {params}"
        assert cnodes == want, f"{where}: {name} nodes {cnodes} != {want}"


def bus(prefix, width):
    return [f"{prefix}{k}" for k in reversed(range(width))]


def ports_bound(block_ports, bench_nets):
    assert len(block_ports) == len(bench_nets)
    return dict(zip(block_ports, bench_nets))


CASES = {
    "ol1": dict(
        deck="benches/ol1.sp", intn="int1", ota="ota1",
        nets=["inp", "inn", "x1p", "x1n"] + bus("q", 7) + bus("t", 5) + ["test", "ib1", "vrefp", "vrefn", "vdd", "0"],
        outs=("x1p", "x1n")),
    "ol2": dict(
        deck="benches/ol2.sp", intn="int2", ota="ota2",
        nets=["x1p", "x1n", "x2p", "x2n"] + bus("q", 7) + bus("pqb", 7) + bus("t", 5)
        + ["ib2", "vrefp", "vrefn", "vdd", "0"],
        outs=("x2p", "x2n")),
}


def check_deck(deck_text, int_text, ota_text, case):
    intn, ota = case["intn"], case["ota"]
    outp, outn = case["outs"]
    # the integrator's top level
    ports, body = subckt(int_text, intn, f"spice/{intn}.sp")
    bind = ports_bound(ports, case["nets"])
    copy_lines = section(deck_text, f"* ---- copy of the top level of spice/{intn}.sp",
                         f"* ---- end of the {intn} copy", case["deck"])
    block, others = devices(body, f"spice/{intn}.sp")
    assert not others, f"spice/{intn}.sp: non-instance elements {sorted(others)}"
    copy, probes = devices(copy_lines, f"copy of {intn}")
    probed = {"xota": {"model": f"{ota}_cmprobe", "nodes": {2: "oap", 3: "oan", 6: "vdda"},
                       "extra": ["ctlo", "ctlg"]}}
    compare(block, copy, bind, probed, f"copy of {intn}")
    # the probes: 0-V sources and AC current sources, with no DC of their own
    want = {"vinjp": [outp, "oap"], "vinjn": [outn, "oan"], "iinjp": ["0", outp], "iinjn": ["0", outn],
            "vcp": ["ctlg", "ctlo"], "icp": ["0", "ctlg"]}
    assert set(probes) == set(want), f"copy of {intn}: probe elements {sorted(probes)} != {sorted(want)}"
    for name, nodes in want.items():
        words = probes[name]
        assert words[1:3] == nodes and words[3:5] == ["dc", "0"], f"copy of {intn}: probe {' '.join(words)}"
    # the copy's internal nets are reached only through the copy
    inner = {n for nodes, _, _ in copy.values() for n in nodes} - set(bind.values()) - {"oap", "oan", "vdda",
                                                                                       "ctlo", "ctlg"}
    in_sub = False
    for line in logical_lines(deck_text)[1:]:
        word = line.split()[0]
        if word == ".control":
            break
        in_sub = (in_sub or word == ".subckt") and word != ".ends"
        if in_sub or word.startswith(".") or line in copy_lines:
            continue
        touched = inner & set(line.split()[1:])
        assert not touched, f"{case['deck']}: {word} reaches the copy's inner nets {sorted(touched)}"
    # the opamp with its CMFB loop brought out
    oports, obody = subckt(ota_text, ota, f"spice/{ota}.sp")
    cports, cbody = subckt(deck_text, f"{ota}_cmprobe", case["deck"])
    assert cports == oports + ["ctl", "ctlg"], f"{ota}_cmprobe ports {cports}"
    oblock, oothers = devices(obody, f"spice/{ota}.sp")
    ocopy, cothers = devices(cbody, f"{ota}_cmprobe")
    assert not oothers and not cothers, f"{ota}: non-instance elements {sorted(oothers) + sorted(cothers)}"
    compare(oblock, ocopy, {}, {"xm4a": {"nodes": {1: "ctlg"}}, "xm4b": {"nodes": {1: "ctlg"}}},
            f"{ota}_cmprobe")


def texts(name):
    case = CASES[name]
    return (read(ROOT / case["deck"]), read(ROOT / "spice" / f"{case['intn']}.sp"),
            read(ROOT / "spice" / f"{case['ota']}.sp"))


@pytest.mark.parametrize("name", sorted(CASES))
def test_copies_match_the_blocks(name):
    check_deck(*texts(name), CASES[name])


def _drop(text, prefix):
    lines = text.splitlines()
    hit = [i for i, line in enumerate(lines) if line.lower().startswith(prefix)]
    assert hit, prefix
    del lines[hit[0]]
    return "\n".join(lines)


# each mutation of (deck, int block, ota block) must make the check fail
MUTATIONS = {
    "device missing from the int copy": lambda d, i, o: (_drop(d, "xrcm7 "), i, o),
    "device missing from the cmprobe copy": lambda d, i, o: (_drop(d, "xcw2 "), i, o),
    "device added to the block": lambda d, i, o: (d, i.replace(".ends", "xnew a b vss rppd w=1u l=2u b=0\n.ends"), o),
    "parameter changed in the block": lambda d, i, o: (d, i, re.sub(r"(xm1a .*?)l=0\.5u", r"\1l=0.6u", o, count=1)),
    "model changed in the copy": lambda d, i, o: (re.sub(r"(xm3a .*?)sg13_lv_pmos", r"\1sg13_lv_nmos", d, count=1), i,
                                                  o),
    "node changed in the copy": lambda d, i, o: (re.sub(r"xccm vcm ", "xccm vcm6 ", d, count=1), i, o),
    "probe moved": lambda d, i, o: (re.sub(r"xm4b o1p ctlg", "xm4b o1p ctl", d, count=1), i, o),
    "block garbled (no .ends)": lambda d, i, o: (d, i.replace(".ends", ""), o),
    "block empty": lambda d, i, o: (d, "", o),
    "deck garbled (marker gone)": lambda d, i, o: (d.replace("* ---- end of the", "* end of the"), i, o),
}


@pytest.mark.parametrize("name", sorted(CASES))
@pytest.mark.parametrize("how", sorted(MUTATIONS))
def test_check_catches(name, how):
    deck, intn, ota = MUTATIONS[how](*texts(name))
    assert (deck, intn, ota) != texts(name), "the mutation did not apply"
    with pytest.raises((AssertionError, Garbled)):
        check_deck(deck, intn, ota, CASES[name])


def test_missing_file_fails(tmp_path):
    with pytest.raises(Garbled):
        read(tmp_path / "ol1.sp")
    (tmp_path / "empty.sp").write_text("\n")
    with pytest.raises(Garbled):
        read(tmp_path / "empty.sp")
