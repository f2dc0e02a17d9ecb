"""Parallel reduction of an extraction"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
from reduce_ext import ExtractionError, reduce  # noqa: E402

EXTRACTION = """* cell, extracted by Magic
.subckt cell VDD VSS A Y
X0 Y A VSS VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.13u pre_layout=0
X1 VSS A Y VSS sg13_lv_nmos ad=3p pd=8u as=1p ps=4u w=5u l=0.13u pre_layout=0
X2 Y A VDD VDD sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=10u l=0.13u pre_layout=0
X3 VSS VSS VSS VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.13u pre_layout=0
X4 VSS VSS cap_cmim l=5u w=5u
X5 Y VSS cap_cmim l=5u w=5u
C0 A Y 1.5f
C1 Y A 0.5f
C2 VSS VSS 1f
.ends cell
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("XM")]


def test_fingers_merge_with_their_areas():
    text, counts = reduce(EXTRACTION)
    nmos = [words for words in devices(text) if words[5] == "sg13_lv_nmos"]
    assert len(nmos) == 1
    assert "m=2" in nmos[0]
    # Drain is VSS after sorting, so the first finger's source areas are its drain's
    assert nmos[0][1:5] == ["VSS", "A", "Y", "VSS"]
    assert "ad=2.5e-12" in nmos[0] and "as=1e-12" in nmos[0]
    assert "pd=7e-06" in nmos[0] and "ps=4e-06" in nmos[0]
    assert counts["mos_in"] == 4 and counts["mos_out"] == 2


def test_shorted_parts_are_dropped():
    text, counts = reduce(EXTRACTION)
    assert counts["dropped"] == 3
    assert "X4 " not in text and "X5 Y VSS cap_cmim" in text


def test_parallel_capacitors_add():
    text, counts = reduce(EXTRACTION)
    lines = [line for line in text.splitlines() if line.startswith("CW")]
    assert lines == ["CW0 A Y 2e-15"]


def test_subcircuit_frame_is_kept():
    text, _ = reduce(EXTRACTION)
    lines = text.splitlines()
    assert lines[1].startswith(".subckt cell ")
    assert lines[-1] == ".ends cell"


def test_existing_multiplier_is_refused():
    with pytest.raises(ExtractionError):
        reduce(EXTRACTION.replace("pre_layout=0\nX1", "m=2\nX1"))


def test_garbled_value_is_refused():
    with pytest.raises(ExtractionError):
        reduce(EXTRACTION.replace("1.5f", "1.5 farad"))
