import os
import shutil
import subprocess
import sys
from pathlib import Path

MAKEFILE = Path(__file__).resolve().parent.parent / "Makefile"

# Stands in for python3.11 without the packages. Its venv holds a python that reports how it was called.
STAND_IN = """#!/bin/sh
if [ "$1" = -m ] && [ "$2" = venv ]; then
  mkdir -p "$3/bin"
  printf '#!/bin/sh\\necho "venv python $*"\\n' > "$3/bin/python"
  chmod +x "$3/bin/python"
  exit 0
fi
exit 1
"""


def make(folder, *arguments):
    assert shutil.which("make"), "make is not installed"
    shutil.copy(MAKEFILE, folder)
    # The outer make of make test would pass its flags and variables on to this one.
    environment = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    return subprocess.run(["make", *arguments], cwd=folder, env=environment, capture_output=True, text=True, timeout=60)


def test_missing_interpreter(tmp_path):
    done = make(tmp_path, "setup", "PYTHON=/nonexistent/python3")
    assert done.returncode != 0
    assert "make setup: /nonexistent/python3 not found" in done.stderr
    assert not (tmp_path / ".venv").exists()


def test_interpreter_with_the_packages(tmp_path):
    done = make(tmp_path, "setup", f"PYTHON={sys.executable}")
    assert done.returncode == 0, done.stdout + done.stderr
    assert not (tmp_path / ".venv").exists()


def test_later_targets_use_the_new_venv(tmp_path):
    stand_in = tmp_path / "python3.11"
    stand_in.write_text(STAND_IN)
    stand_in.chmod(0o755)
    done = make(tmp_path, "setup", "size", f"PYTHON={stand_in}", "JOBS=1")
    assert done.returncode == 0, done.stdout + done.stderr
    assert f"{stand_in} -m venv .venv" in done.stdout
    assert "venv python -m basalt size specs/stup.toml --jobs 1" in done.stdout
