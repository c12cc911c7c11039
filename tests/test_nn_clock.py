import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def test_nn_clock_testbench(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not installed")
    image = tmp_path / "nn_clock_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl/nn_clock.sv"), str(ROOT / "tests/rtl/nn_clock_tb.sv")],
                   check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    print(run.stdout)
    assert run.returncode == 0
    assert "0 failures" in run.stdout
    assert "FATAL" not in run.stdout + run.stderr
