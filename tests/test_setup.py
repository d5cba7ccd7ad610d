import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def fake_python(tmp_path, name, script):
    path = tmp_path / name
    path.write_text("#!/bin/sh\n" + script + "\n")
    path.chmod(0o755)
    return path


def make_venv(tmp_path, base):
    venv = tmp_path / "venv"
    result = subprocess.run(
        ["make", "-C", str(ROOT), "venv", f"VENV={venv}", f"PYTHON_BASE={base}"],
        capture_output=True, text=True)
    assert result.returncode != 0
    assert not venv.exists()
    return result.stderr


def test_refuses_a_python_that_is_not_3_11(tmp_path):
    error = make_venv(tmp_path, fake_python(tmp_path, "python3.13", "echo 3.13"))
    assert "refcells needs Python 3.11" in error
    assert "is 3.13" in error


def test_refuses_a_missing_python(tmp_path):
    assert "nopython3.11 is missing or broken" in make_venv(tmp_path, "nopython3.11")


def test_refuses_a_python_that_prints_nothing(tmp_path):
    error = make_venv(tmp_path, fake_python(tmp_path, "python3.11", "exit 0"))
    assert "missing or broken" in error


def test_builds_a_layout_without_pdk_root(tmp_path):
    # the kit's magicrc falls back to a folder under HOME when PDK_ROOT is unset
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    env["HOME"] = str(tmp_path / "home")
    build = tmp_path / "build"
    gds = build / "gds" / "res_null.gds"
    result = subprocess.run(["make", "-C", str(ROOT), f"BUILD={build}", str(gds)],
                            env=env, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert gds.stat().st_size > 0
    assert not (tmp_path / "home" / ".ciel").exists()
