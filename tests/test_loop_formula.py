"""The loop benches' double-injection formula and margin search on a loop with a known answer."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

CASE = Path(__file__).parent / "cases" / "tian_rcgm.sp"


def run_case(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", str(CASE)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    figures = dict(re.findall(r"^(\w+)\s*=\s*(\S+)\s*$", result.stdout, re.M))
    return result, {name: float(value) for name, value in figures.items()}


def test_known_loop(tmp_path):
    result, figures = run_case(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["check_failures"] == 0
    assert figures["pm_deg"] == pytest.approx(24.31, abs=0.1)
    assert figures["crossover_hz"] == pytest.approx(10.919e6, rel=0.002)
    # voltage injection alone is far off at this break, which is why both runs are taken
    assert figures["voltage_error_max"] > 0.1
