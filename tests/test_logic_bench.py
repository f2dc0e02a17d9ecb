"""Tests of the decimator bench's bit file handling."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "logic_bench.py"
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def out(tmp_path_factory):
    return tmp_path_factory.mktemp("logic")


def run_bench(out, bits):
    print(f"logic bench on {bits}")
    result = subprocess.run([sys.executable, str(SCRIPT), "--bits", str(bits), "--out", str(out)],
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    failures = re.findall(r"^failures = (\d+)$", result.stdout, re.MULTILINE)
    return result.returncode, [int(value) for value in failures]


@pytest.mark.parametrize("name", ["missing.txt", "bits_comments_only.txt", "bits_garbled.txt"])
def test_bad_bit_file_fails(out, name):
    status, failures = run_bench(out, CASES / name)
    assert status != 0
    assert failures and failures[-1] > 0


def test_empty_and_short_bit_files_fail(out, tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    short = tmp_path / "short.txt"
    short.write_text("1\n0\n" * 100)
    for bits in (empty, short):
        status, failures = run_bench(out, bits)
        assert status != 0
        assert failures and failures[-1] > 0
