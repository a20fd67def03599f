"""The loop benches' double-injection formula and their margin reading, on a loop with a known answer."""
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

CASE = Path(__file__).parent / "cases" / "tian_rcgm.sp"
ROOT = Path(__file__).resolve().parents[1]


def figures_of(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)\s*$", text, re.M)}


def test_known_loop(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset numdgt=10\n")
    spice = subprocess.run(["ngspice", "-b", str(CASE)], cwd=tmp_path,
                           capture_output=True, text=True, timeout=120)
    assert spice.returncode == 0, spice.stderr
    deck = figures_of(spice.stdout)
    assert deck["check_failures"] == 0
    # voltage injection alone is far off at this break, which is why both runs are taken
    assert deck["voltage_error_max"] > 0.1

    post = subprocess.run([sys.executable, "-m", "honpixelreceiver.loop", "--dir", str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert post.returncode == 0, post.stderr
    figures = figures_of(post.stdout)
    assert figures["pm_deg"] == pytest.approx(24.31, abs=0.1)
    assert figures["crossover_hz"] == pytest.approx(10.919e6, rel=0.002)
    assert figures["gain_lf_db"] == pytest.approx(20 * math.log10(100 / 3), abs=0.05)
