import pytest

from narrow_null import logic
from narrow_null.logic import LogicError

LOGIC = """chopping: SENSE_N  -50 mV, input  10.0 mV, error +6.572 uV at the input
FAIL at 1234.5 ns: B rose less than a tick after A fell (A=0 B=1 C=0 TEST=10)
nn_logic_tb: vos_raw = 1.000000000e-03
nn_logic_tb: frozen_a = 5.100498308e-01
nn_logic_tb: frozen_b = 4.900501675e-01
gain 20: OUT within 0.5 mV after 37.6 us
nn_logic_tb: settle_gain_20_us = 37.600, settle_gain_10_us = 30.100
wake at gain 20: PD fell on tick 1, HOLD_N rose on tick 98, the tap joined on tick 99
nn_logic_tb: checks = 254329, failures = 3
/work/benches/logic/nn_logic_tb.sv:194: $finish called at 7416938500 (1ps)
"""
RESET = "nn_reset_tb: checks = 23842, failures = 1, unknown_outputs = 6\n"


def test_summary_with_a_known_answer(capsys):
    values = logic.parse("nn_logic_tb", LOGIC)
    assert values == {"vos_raw": 1e-3, "frozen_a": 0.5100498308, "frozen_b": 0.4900501675,
                      "settle_gain_20_us": 37.6, "settle_gain_10_us": 30.1, "checks": 254329, "failures": 3}
    reset = logic.parse("nn_reset_tb", RESET)
    assert logic.figures(values, reset) == {"failures": 4, "unknown_outputs": 6, "gain_settle_us": 37.6}
    assert "999.983 uV" in capsys.readouterr().err


def test_raw_offset_mismatch_counts_as_a_failure():
    values = logic.parse("nn_logic_tb", LOGIC)
    reset = logic.parse("nn_reset_tb", RESET)
    # A and B swapped, then a raw offset twice too large
    swapped = dict(values, frozen_a=values["frozen_b"], frozen_b=values["frozen_a"])
    assert logic.figures(swapped, reset)["failures"] == 5
    doubled = dict(values, frozen_a=0.52, frozen_b=0.48)
    assert logic.figures(doubled, reset)["failures"] == 5
    with pytest.raises(LogicError, match="no raw offset"):
        logic.figures(dict(values, vos_raw=0.0), reset)


def test_missing_summary_line():
    cut = LOGIC.replace("nn_logic_tb: checks = 254329, failures = 3\n", "")
    with pytest.raises(LogicError, match="without its summary line"):
        logic.parse("nn_logic_tb", cut)
    with pytest.raises(LogicError, match="without its summary line"):
        logic.parse("nn_reset_tb", "FATAL: nn_reset_tb.sv:98: nn_reset_tb: stopped at the limit of 2.0 ms simulated\n")
    with pytest.raises(LogicError, match="frozen_b not printed"):
        logic.parse("nn_logic_tb", LOGIC.replace("nn_logic_tb: frozen_b = 4.900501675e-01\n", ""))
    with pytest.raises(LogicError, match="settle_gain_10_us, settle_gain_20_us not printed"):
        logic.parse("nn_logic_tb", LOGIC.replace("nn_logic_tb: settle_gain_20_us = 37.600, settle_gain_10_us = 30.100\n", ""))
    with pytest.raises(LogicError, match="no checks"):
        logic.parse("nn_reset_tb", "nn_reset_tb: checks = 0, failures = 0, unknown_outputs = 0\n")


def test_garbled_line():
    for line in ("nn_reset_tb: checks = 23842, failures = one, unknown_outputs = 0",
                 "nn_reset_tb: checks = 23842, failures = 0 unknown_outputs = 0",
                 "nn_reset_tb: checks = 23842, failures = 0, unknown_outputs = 0, extra = 1",
                 "nn_reset_tb: checks = 23842, failures = 0, unknown_outputs = 0.5",
                 "nn_reset_tb: checks = 23842, failures = -1, unknown_outputs = 0",
                 "nn_reset_tb: checks = 23842, failures = 0, unknown_outputs = nan",
                 "nn_reset_tb: stopped"):
        with pytest.raises(LogicError, match="can't read|not a valid value"):
            logic.parse("nn_reset_tb", line + "\n")
    with pytest.raises(LogicError, match="printed twice"):
        logic.parse("nn_reset_tb", RESET + RESET)


def test_garbled_settling_time():
    settled = "nn_logic_tb: settle_gain_20_us = 37.600, settle_gain_10_us = 30.100"
    for line in ("nn_logic_tb: settle_gain_20_us = -37.600, settle_gain_10_us = 30.100",
                 "nn_logic_tb: settle_gain_20_us = 37.600, settle_gain_10_us = inf",
                 "nn_logic_tb: settle_gain_20_us = 37.6 us, settle_gain_10_us = 30.100",
                 "nn_logic_tb: settle_gain_20_us = 37.600; settle_gain_10_us = 30.100",
                 "nn_logic_tb: settle_gain_30_us = 37.600, settle_gain_10_us = 30.100"):
        with pytest.raises(LogicError, match="can't read|not a valid value"):
            logic.parse("nn_logic_tb", LOGIC.replace(settled, line))


def test_gain_settling_is_the_slower_direction():
    values = logic.parse("nn_logic_tb", LOGIC.replace("settle_gain_10_us = 30.100", "settle_gain_10_us = 41.250"))
    reset = logic.parse("nn_reset_tb", RESET)
    assert logic.figures(values, reset)["gain_settle_us"] == 41.25


def test_no_figure_when_a_bench_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setitem(logic.BENCHES, "nn_reset_tb", ["rtl/nn_clock.sv", "benches/logic/missing_tb.sv"])
    monkeypatch.delitem(logic.BENCHES, "nn_logic_tb")
    assert logic.main() == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert "iverilog failed" in printed.err
