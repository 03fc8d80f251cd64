"""Icarus testbenches of sar_logic and of the tester's trim rule."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from rtl_sources import SIMULATION as RTL  # noqa: E402

SOURCES = [ROOT / "benches" / "tester.sv", *RTL, ROOT / "tests" / "rtl" / "tb_sar_logic.sv"]
RESULT = re.compile(r"^tb_sar_logic: (\d+) passed, (\d+) failed$", re.MULTILINE)


def test_sar_logic(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp must be installed")

    image = tmp_path / "tb_sar_logic.vvp"
    build = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)],
        capture_output=True, text=True, timeout=120,
    )
    assert build.returncode == 0, build.stdout + build.stderr

    run = subprocess.run(
        ["vvp", "-n", str(image)],
        capture_output=True, text=True, timeout=300, cwd=tmp_path,
    )
    results = RESULT.findall(run.stdout)
    assert len(results) == 1, "result line missing or garbled:\n" + run.stdout + run.stderr
    passed, failed = map(int, results[0])
    failures = [line for line in run.stdout.splitlines() if line.startswith("FAIL")]
    assert failed == 0 and passed > 0, "\n".join(failures) or run.stdout


def test_tester_package_matches_the_python_rule(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp must be installed")
    import measure

    image = tmp_path / "tb_tester.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "benches" / "tester.sv"),
                            str(ROOT / "tests" / "rtl" / "tb_tester.sv")],
                           capture_output=True, text=True, timeout=120)
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    assert "tb_tester: done" in run.stdout
    rows = re.findall(r"^trim (\d+) (\d+) (-?\d+) (\d+)$", run.stdout, re.MULTILINE)
    assert len(rows) == sum(5 * (140 * words + 1) for words in range(1, 5))
    for words, msb, total, trim in rows:
        assert int(trim) == measure.trim_code(int(total), int(msb), int(words)), (words, msb, total)
