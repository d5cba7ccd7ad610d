"""The archive address that .ci/run takes from the machine's apt sources (.ci/archive_source)."""
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "apt"


def archive_source(case, codename="trixie"):
    return subprocess.run([str(ROOT / ".ci" / "archive_source"), str(CASES / case), codename],
                          capture_output=True, text=True)


def test_takes_the_binary_paragraph_after_a_source_one():
    result = archive_source("deb822")
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["http://mirror.example/debian", "/keys/archive.pgp"]


def test_reads_a_one_line_entry_with_options():
    result = archive_source("oneline")
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["https://mirror.example/debian", "-"]


@pytest.mark.parametrize("case", ["security_first", "security_last"])
def test_skips_the_security_suite_in_either_order(case):
    result = archive_source(case)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["http://mirror.example/debian", "/keys/archive.pgp"]


@pytest.mark.parametrize("case, codename", [("empty", "trixie"), ("garbled", "trixie"),
                                            ("deb822", "nosuchrelease"), ("deb822", ""),
                                            ("missing", "trixie")])
def test_fails_without_an_entry(case, codename):
    result = archive_source(case, codename)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "archive_source:" in result.stderr
