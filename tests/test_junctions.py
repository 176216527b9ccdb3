"""Every transistor of the IP and of the benches carries its source and drain junctions."""

import re
from collections import defaultdict
from pathlib import Path

import pytest

from pennant import blocks

ROOT = Path(__file__).resolve().parent.parent
DEVICE = re.compile(r"^(N\w*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+([np]mos_\w+)\s+(.*)$", re.I)
JUNCTION = re.compile(r"\b(asej|adej|psej|pdej)=\{(\d+)\*(aj|pj)(/2)?\}")


def netlists():
    return sorted(ROOT.glob("ip/*.sp")) + sorted(ROOT.glob("ip/top/*.sp")) + sorted(ROOT.glob("benches/**/*.sp"))


def devices(text):
    """(subcircuit ports, [(name, drain, source, model, params)]) of every subcircuit and of the top level."""
    joined = re.sub(r"\n\+", " ", text)
    scopes, ports, found = [], set(), []
    for line in joined.split("\n"):
        head = re.match(r"(?i)^\.subckt\s+\S+\s+(.*)$", line)
        if head:
            scopes.append((ports, found))
            ports, found = {p.lower() for p in head[1].split()}, []
        elif re.match(r"(?i)^\.ends", line):
            scopes.append((ports, found))
            ports, found = set(), []
        else:
            match = DEVICE.match(line.split("$")[0].strip())
            if match:
                found.append((match[1], match[2].lower(), match[4].lower(), match[6], match[7]))
    scopes.append((ports, found))
    return [scope for scope in scopes if scope[1]]


def junctions(params):
    """{'asej': (fins, halved)} of a device's junction parameters, checked for pj/aj."""
    found = {}
    for name, fins, unit, half in JUNCTION.findall(params):
        assert unit == ("aj" if name.startswith("a") else "pj"), f"{name} is written in {unit}"
        found[name] = (int(fins), bool(half))
    return found


def series_midpoints(ports, found):
    """Nodes that join exactly one device's drain and another's source, both of one type and
    fin count, and nothing else among the transistors' channels (a shared diffusion)."""
    ends = defaultdict(list)
    for name, drain, source, model, params in found:
        fins = re.search(r"\bnfin=(\d+)", params)[1]
        if drain != source:
            ends[drain].append((name, "d", model[0].lower(), fins))
            ends[source].append((name, "s", model[0].lower(), fins))
    shared = set()
    for node, terms in ends.items():
        if node in ports or node in ("0", "vdd", "vss") or len(terms) != 2:
            continue
        (first, kind1, type1, fins1), (second, kind2, type2, fins2) = terms
        if first != second and kind1 != kind2 and type1 == type2 and fins1 == fins2:
            shared |= {(first, kind1), (second, kind2)}
    return shared


def check(text, label):
    """Fails unless every device of text carries its four junctions at its own fin count, halved
    exactly on the terminals of a shared series diffusion."""
    for ports, found in devices(text):
        shared = series_midpoints(ports, found)
        for name, drain, source, model, params in found:
            fins = int(re.search(r"\bnfin=(\d+)", params)[1])
            given = junctions(params)
            assert set(given) == {"asej", "adej", "psej", "pdej"}, f"{label}: {name} lacks a junction: {params}"
            for terminal, area, perimeter in (("s", "asej", "psej"), ("d", "adej", "pdej")):
                halved = (name, terminal) in shared
                assert given[area] == (fins, halved) and given[perimeter] == (fins, halved), \
                    f"{label}: {name}'s {area}/{perimeter} should be {fins} fins{' halved' if halved else ''}"


@pytest.mark.parametrize("path", netlists(), ids=lambda path: str(path.relative_to(ROOT)))
def test_every_device_carries_its_junctions(path):
    check(path.read_text(), path.name)


def test_every_cell_with_devices_includes_the_junction_parameters():
    for path in sorted(ROOT.glob("ip/*.sp")):
        text = path.read_text()
        if devices(text):
            assert ".include ip/junction.sp" in text, f"{path.name} does not include ip/junction.sp"
    params = (ROOT / "ip/junction.sp").read_text()
    assert re.search(r"(?m)^\.param aj=9\.18e-16 pj=68n$", params)


def test_bench_devices_written_in_python_carry_junctions():
    assert blocks.junctions(8) == "asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj}"
    for path in sorted(ROOT.glob("pennant/*.py")):
        for number, line in enumerate(path.read_text().split("\n"), 1):
            if re.search(r"[np]mos_(lvt|rvt|slvt)\b|\{model\} l=", line):
                assert "asej=" in line or "junctions(" in line, f"{path.name}:{number} has a device without junctions"


STACK = """.subckt stack A Y VDD VSS
Na Y A m VSS nmos_lvt l=20n nfin=2 asej={2*aj/2} adej={2*aj} psej={2*pj/2} pdej={2*pj}
Nb m A VSS VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj/2} psej={2*pj} pdej={2*pj/2}
Nc Y A VDD VDD pmos_lvt l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
.ends stack"""


def test_a_shared_stack_passes():
    check(STACK, "stack")


@pytest.mark.parametrize("slip", [("asej={3*aj}", "asej={3*aj/2}"), ("adej={2*aj/2}", "adej={2*aj}"),
                                  ("psej={3*pj}", "psej={2*pj}"), (" pdej={3*pj}", ""), ("adej={3*aj}", "adej={3*pj}")],
                         ids=["half_not_shared", "whole_where_shared", "wrong_fins", "missing", "wrong_unit"])
def test_a_slip_in_the_junctions_is_caught(slip):
    with pytest.raises(AssertionError):
        check(STACK.replace(*slip), "stack")
