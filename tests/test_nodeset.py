"""Operating-point seed of the settled benches: its nets exist and its fit is sound."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import gen_nodeset  # noqa: E402
import spice  # noqa: E402

SUBCIRCUITS = {"xref.xbuffer.": ("circuit/bulref_buffer.spice", "bulref_buffer"),
               "xref.xcore.": ("circuit/bulref_core.spice", "bulref_core"),
               "xref.": ("circuit/bulref.spice", "bulref")}


def subcircuit_words(path, name):
    """Every word of a subcircuit's body, which holds all of its nets."""
    text = (ROOT / path).read_text()
    start = text.index(f".subckt {name} ")
    body = text[start:text.index(f".ends {name}", start)]
    lines = [line.split("$")[0] for line in body.splitlines() if not line.lstrip().startswith("*")]
    return {word.lower() for line in lines for word in line.replace("+", " ").split()}


def seeded_nets():
    text = (ROOT / "benches" / "nodeset.inc").read_text()
    return re.findall(r"^\.nodeset v\(([^)]+)\)=", text, flags=re.M)


def test_every_seeded_net_exists():
    nets = seeded_nets()
    assert nets, "benches/nodeset.inc seeds no net"
    missing = []
    for net in nets:
        if net == "vref":
            continue
        prefix = next(p for p in SUBCIRCUITS if net.startswith(p))
        path, name = SUBCIRCUITS[prefix]
        if net[len(prefix):] not in subcircuit_words(path, name):
            missing.append(net)
    assert not missing, f"rerun make nodeset, these nets are gone: {', '.join(missing)}"


def test_vref_is_the_settled_decks_output():
    deck = spice.settled_deck("title", "op")
    assert re.search(r"^Xref vdda 0 vref ", deck, flags=re.M)


def test_seed_is_in_every_settled_deck():
    deck = spice.settled_deck("title", "op")
    assert ".param op_temp=" in deck and ".nodeset v(" in deck
    for bench in ["untrimmed", "psrr", "load", "short", "stability"]:
        text = (ROOT / "benches" / f"{bench}.sp").read_text()
        assert ".include benches/nodeset.inc" in text, bench


def test_buffer_nets_are_seeded_but_not_device_internals():
    assert gen_nodeset.seeded("xref.xbuffer.stage1")
    assert gen_nodeset.seeded("xref.xcore.pa")
    assert not gen_nodeset.seeded("xref.xbuffer.xrz.rb")
    assert not gen_nodeset.seeded("xref.xbuffer.m#body")
    assert not gen_nodeset.seeded("xref.tap32")
    assert not gen_nodeset.seeded("xref.sel5")


def test_fit_recovers_a_known_surface():
    coefficients = [1.2, 0.9, -0.15, 0.02, 0.01]
    points = [(supply, celsius) for supply in gen_nodeset.SUPPLIES for celsius in gen_nodeset.TEMPERATURES]
    rows = [gen_nodeset.terms(*point) for point in points]
    targets = [sum(c * t for c, t in zip(coefficients, row)) for row in rows]
    assert gen_nodeset.least_squares(rows, targets) == pytest.approx(coefficients, abs=1e-9)


def test_expression_matches_its_terms():
    coefficients = [1.2, 0.9, -0.15, 0.02, 0.01]
    text = gen_nodeset.expression(coefficients)
    value = eval(text.replace("vdd", "3.0").replace("op_temp", "85"))
    expected = sum(c * t for c, t in zip(coefficients, gen_nodeset.terms(3.0, 85)))
    assert value == pytest.approx(expected, abs=1e-4)
