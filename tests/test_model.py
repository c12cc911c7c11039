import math

import numpy as np
import pytest

from narrow_null import model
from narrow_null.model import EDGES, PERIOD, ModelError


# filter fit

def biquad(frequency, f0, q, t_ft, f_ft):
    s = 2j * math.pi * frequency
    w0 = 2 * math.pi * f0
    return 1 / (1 + s / (q * w0) + (s / w0) ** 2) + s * t_ft / (1 + s / (2 * math.pi * f_ft))


def test_filter_fit_known_answer():
    frequency = np.linspace(50e3, 2e6, 40)
    fit = model.fit_filter(frequency, biquad(frequency, 80e3, 0.75, 0.26e-9, 10e6))
    assert fit["f0"] == pytest.approx(80e3, rel=1e-3)
    assert fit["q"] == pytest.approx(0.75, rel=1e-3)
    assert fit["t_ft"] == pytest.approx(0.26e-9, rel=1e-2)


def test_filter_fit_tells_a_halved_corner():
    frequency = np.linspace(50e3, 2e6, 40)
    fit = model.fit_filter(frequency, biquad(frequency, 40e3, 0.75, 0.26e-9, 10e6))
    assert fit["f0"] == pytest.approx(40e3, rel=1e-3)


def test_filter_fit_refuses_a_third_pole():
    frequency = np.linspace(50e3, 2e6, 40)
    with pytest.raises(ModelError):
        model.fit_filter(frequency, biquad(frequency, 80e3, 0.75, 0.0, 10e6) / (1 + 1j * frequency / 200e3))


def test_filter_fit_refuses_a_zero_in_the_response():
    frequency = np.linspace(50e3, 2e6, 40)
    response = biquad(frequency, 80e3, 0.75, 0.26e-9, 10e6)
    response[7] = 0
    with pytest.raises(ModelError):
        model.fit_filter(frequency, response)


# impedance fit

def test_impedance_fit_known_answer():
    time = np.arange(0, 400e-9, 0.5e-9)
    a0, a1, b0, b1 = 3.5e15, 8e7, -2.3e17, 1.7e11
    fit = model.fit_impedance(time, model.impulse(a0, a1, b0, b1, time))
    assert fit["z_b1"] == pytest.approx(b1, rel=1e-3)
    assert fit["z_a0"] == pytest.approx(a0, rel=1e-3)
    assert fit["z_a1"] == pytest.approx(a1, rel=1e-3)


def test_impedance_fit_refuses_no_answer():
    time = np.arange(0, 400e-9, 0.5e-9)
    with pytest.raises(ModelError):
        model.fit_impedance(time, np.zeros_like(time))


# core testbench

def core_waves(gm=100e-6, raw=400e-6, residual=-3e-6, q_ab=-9e-15, q_ba=5e-15, q_a_off=-85e-18, delay=3e-9, tau=6e-9):
    """OTA current with VI held: chopped raw offset, a residual, a decaying pulse after each PHC
    change, and divider pulses after each input-chopper edge; the input steps 1 mV at 20 us."""
    time = np.arange(0, 30e-6, 0.5e-9)
    phase = np.mod(time, PERIOD)
    high = (phase >= EDGES["c_on"]) & (phase < EDGES["c_off"])
    drive = np.where(time >= 20e-6, 1e-3, 0.0)
    current = gm * (np.where(high, raw, -raw) + residual + drive)
    for edge, charge in ((EDGES["c_on"], q_ba), (EDGES["c_off"], q_ab)):
        since = np.mod(phase - edge, PERIOD)
        current += charge / 50e-9 * np.exp(-since / 50e-9)
    divider = np.full_like(time, 10e-6)
    for name, charge in (("a_on", 65e-18), ("a_off", q_a_off), ("b_on", 67e-18), ("b_off", -73e-18)):
        since = np.mod(phase - EDGES[name] - delay, PERIOD)
        # a rise of 1 ns and a decay of tau, two lags in a row
        divider += np.where(since < PERIOD / 4, charge * (np.exp(-since / tau) - np.exp(-since / 1e-9)) / (tau - 1e-9), 0.0)
    return {"time": time, "iota": current, "iout": divider, "vin": np.full_like(time, 0.05) + drive,
            "vfb": np.full_like(time, 0.05)}


def test_core_parameters_known_answer():
    found = model.core_parameters(core_waves())
    assert found["gm"] == pytest.approx(100e-6, rel=1e-3)
    assert found["vos_raw"] == pytest.approx(400e-6, rel=1e-2)
    assert found["vos_res"] == pytest.approx(-3e-6, abs=0.3e-6)
    assert found["q_vi_ab"] == pytest.approx(-9e-15, rel=0.05)
    assert found["q_vi_ba"] == pytest.approx(5e-15, rel=0.05)
    assert found["q_out_a_off"] == pytest.approx(-85e-18, rel=0.02)
    for edge in ("on", "off"):
        assert found[f"delay_q_{edge}"] == pytest.approx(3e-9, abs=0.3e-9)
        assert found[f"rise_q_{edge}"] == pytest.approx(1e-9, rel=0.1)
        assert found[f"tau_q_{edge}"] == pytest.approx(6e-9, rel=0.05)


def test_core_parameters_raw_offset_sign():
    assert model.core_parameters(core_waves(raw=-250e-6))["vos_raw"] == pytest.approx(-250e-6, rel=1e-2)


def test_core_parameters_refuse_a_dead_ota():
    waves = core_waves(gm=0.0)
    with pytest.raises(ModelError):
        model.core_parameters(waves)


def test_prepare_refuses_a_missing_netlist(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    with pytest.raises(ModelError):
        model.prepare(tmp_path / "run", header, tmp_path / "cells.spice")


def test_main_needs_its_run_folder(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model.main([]) == 2
