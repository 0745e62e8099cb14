import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).parent.parent


def make_venv(tmp_path, python):
    venv = tmp_path / "venv"
    result = subprocess.run(["make", "-C", str(ROOT), f"VENV={venv}", f"SYSTEM_PYTHON={python}", f"{venv}/stamp"],
                            capture_output=True, text=True)
    return result, venv


def test_python_older_than_311_is_refused(tmp_path):
    # a Python that reports 3.10.0 and runs the Makefile's check as it is
    old = tmp_path / "python3.10"
    old.write_text(f'#!/bin/sh\n[ "$1" = -c ] || exit 2\n'
                   f'exec {sys.executable} -c "import sys; sys.version_info = (3, 10, 0); exec(sys.argv[1])" "$2"\n')
    old.chmod(0o755)
    result, venv = make_venv(tmp_path, old)
    assert result.returncode != 0
    assert "not a Python 3.11 or newer" in result.stderr
    assert not venv.exists()


def test_missing_python_fails(tmp_path):
    result, venv = make_venv(tmp_path, tmp_path / "no_such_python")
    assert result.returncode != 0
    assert "not a Python 3.11 or newer" in result.stderr
    assert not (venv / "stamp").exists()
