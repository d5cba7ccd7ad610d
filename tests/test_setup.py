import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def make_venv(tmp_path, base):
    venv = tmp_path / "venv"
    result = subprocess.run(
        ["make", "-C", str(ROOT), "venv", f"VENV={venv}", f"PYTHON_BASE={base}"],
        capture_output=True, text=True)
    return result, venv


def test_refuses_a_python_that_is_not_3_11(tmp_path):
    fake = tmp_path / "python3.13"
    fake.write_text("#!/bin/sh\necho 3.13\n")
    fake.chmod(0o755)
    result, venv = make_venv(tmp_path, fake)
    assert result.returncode != 0
    assert "refcells needs Python 3.11" in result.stderr
    assert "is 3.13" in result.stderr
    assert not venv.exists()


def test_refuses_a_missing_python(tmp_path):
    result, venv = make_venv(tmp_path, "nopython3.11")
    assert result.returncode != 0
    assert "nopython3.11 is missing or broken" in result.stderr
    assert not venv.exists()


def test_refuses_a_python_that_prints_nothing(tmp_path):
    fake = tmp_path / "python3.11"
    fake.write_text("#!/bin/sh\nexit 0\n")
    fake.chmod(0o755)
    result, venv = make_venv(tmp_path, fake)
    assert result.returncode != 0
    assert "missing or broken" in result.stderr
    assert not venv.exists()
