import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_nn_clock_benches(tmp_path):
    # the logic bench around the loop model and the reset test, as signoff runs them
    run = subprocess.run([sys.executable, "-m", "narrow_null.logic"], cwd=ROOT, capture_output=True, text=True,
                         env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    print(run.stderr)
    for bench in ("nn_logic_tb", "nn_reset_tb"):
        log = tmp_path / f"{bench}.log"
        if log.is_file():
            print(log.read_text()[-3000:])
    assert run.returncode == 0
    lines = run.stdout.splitlines()
    assert lines[:2] == ["failures = 0", "unknown_outputs = 0"]
    name, value = lines[2].split(" = ")
    assert name == "gain_settle_us" and 0 < float(value) <= 300
    assert len(lines) == 3
