"""Tests of the model bench's deck handling."""

from pathlib import Path

import pytest

from model_bench import CAPACITORS, BenchError, capacitor_instances, compose, echoed

ROOT = Path(__file__).resolve().parent.parent

NETWORK = """* test network
.subckt int1net VDD VSS SUMP SUMN OUTP OUTN TOPP BOTP
xcs TOPP BOTP cap_cmim w=25.77u l=25.77u m=1
xci1 SUMN OUTP cap_cmim w=25.77u l=25.77u m=1
xci2 OUTP SUMN cap_cmim w=20u l=20u m=1
xsw TOPP P2E SUMN VSS sg13_lv_nmos w=10u l=0.13u ng=2 m=1
.ends int1net
.subckt other A B
xci1 SUMN OUTP cap_cmim w=5u l=5u m=1
.ends other
"""


def test_capacitor_instances_in_either_order_and_only_in_their_subcircuit():
    found = capacitor_instances(NETWORK, "int1net", ("SUMN", "OUTP"))
    assert found == ["w=25.77u l=25.77u m=1", "w=20u l=20u m=1"]
    assert capacitor_instances(NETWORK, "int1net", ("TOPP", "BOTP")) == ["w=25.77u l=25.77u m=1"]


def test_capacitor_instances_refuse_a_missing_capacitor_or_subcircuit():
    with pytest.raises(BenchError):
        capacitor_instances(NETWORK, "int1net", ("SUMP", "OUTN"))
    with pytest.raises(BenchError):
        capacitor_instances(NETWORK, "int2net", ("SUMN", "OUTP"))


def test_every_integrator_capacitor_is_in_the_tree():
    text = (ROOT / "spice" / "int1.spice").read_text() + (ROOT / "spice" / "int2.spice").read_text()
    counts = {name: [len(capacitor_instances(text, subckt, nodes)) for nodes in sides]
              for name, (subckt, *sides) in CAPACITORS.items()}
    assert counts == {"cs1": [1, 1], "ci1": [2, 2], "c12": [2, 2], "cff": [1, 1], "ci2": [5, 5]}


def test_compose_puts_the_run_mode_after_the_header(tmp_path):
    env = {"folder": tmp_path, "header": Path("/h.spice"), "netlist": Path("/n.spice"), "mode": 0}
    path = compose("* title\n.param mode=1\nr1 a 0 1k\n.end\n", env, "deck.sp")
    lines = path.read_text().splitlines()
    assert lines[:4] == ["* title", ".include /h.spice", ".include /n.spice", ".param mode=0"]
    assert ".param mode=1" not in lines
    assert "r1 a 0 1k" in lines


def test_echoed_reads_one_value_and_refuses_none_or_two():
    assert echoed(["step1_start = 6.4375E-07", "other = 1"], "step1_start") == pytest.approx(6.4375e-7)
    with pytest.raises(BenchError):
        echoed(["other = 1"], "step1_start")
    with pytest.raises(BenchError):
        echoed(["t0 = 1", "t0 = 2"], "t0")
    with pytest.raises(BenchError):
        echoed(["t0 = nothing"], "t0")
