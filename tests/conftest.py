"""Shared test helpers"""

import shutil
import subprocess


def run_ngspice(folder, name, deck):
    """Write a deck into folder and run it; ngspice must be on PATH."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (folder / name).write_text(deck)
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True,
                          text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder
