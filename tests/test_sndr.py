# ------------------------------------------------------------
# test_sndr.py  SNDR of coherent code records
# ------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import sndr  # noqa: E402

SAMPLES = 1024
CYCLES = 509


def quantised(amplitude, lsb, levels, phase=0.0):
    """Codes of an ideal mid-rise quantiser on a coherent sine."""
    t = np.arange(SAMPLES)
    v = amplitude * np.sin(2 * math.pi * CYCLES * t / SAMPLES + phase)
    half = levels // 2
    return np.clip(np.floor(v / lsb) + 16, 16 - half, 15 + half)


def write_record(path, codes, full=0):
    lines = ["sample code full"] + [f"{k} {int(c)} {full}" for k, c in enumerate(codes)]
    path.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------
# Known answers
# ------------------------------------------------------------

def test_ideal_four_bit_quantiser_at_0p7_vpp_in_0p8_vpp():
    # 6.02 x 4 + 1.76 - 20 log10(0.8 / 0.7) = 24.7 dB for uniform quantisation noise
    value = sndr.sndr_db(sndr.code_volts(quantised(0.35, 0.05, 16)), CYCLES)
    assert value == pytest.approx(24.7, abs=0.4)


def test_independent_of_phase():
    values = [sndr.sndr_db(sndr.code_volts(quantised(0.35, 0.05, 16, phase)), CYCLES)
              for phase in (0.0, 0.4, 1.3, 2.9)]
    assert max(values) - min(values) < 0.1


def test_half_the_amplitude_loses_6_db():
    rng = np.random.default_rng(2)
    t = np.arange(SAMPLES)
    noise = rng.normal(0.0, 0.01, SAMPLES)
    sine = np.sin(2 * math.pi * CYCLES * t / SAMPLES)
    full = sndr.sndr_db(sine + noise, CYCLES)
    half = sndr.sndr_db(0.5 * sine + noise, CYCLES)
    assert full - half == pytest.approx(6.02, abs=0.05)


def test_pure_sine_with_known_noise():
    rng = np.random.default_rng(1)
    t = np.arange(SAMPLES)
    v = np.sin(2 * math.pi * CYCLES * t / SAMPLES) + rng.normal(0.0, 0.01, SAMPLES)
    # signal power 0.5, noise power 1e-4
    assert sndr.sndr_db(v, CYCLES) == pytest.approx(10 * math.log10(0.5 / 1e-4), abs=0.5)


def test_sign_of_the_input_does_not_matter():
    codes = quantised(0.35, 0.05, 16)
    assert sndr.sndr_db(sndr.code_volts(31 - codes), CYCLES) == pytest.approx(
        sndr.sndr_db(sndr.code_volts(codes), CYCLES), abs=0.01)


def test_code_volts_centres_codes_on_mid_scale():
    assert sndr.code_volts([0, 15, 16, 31]) == pytest.approx([-0.775, -0.025, 0.025, 0.775])


# ------------------------------------------------------------
# Records
# ------------------------------------------------------------

def test_record_round_trip(tmp_path):
    path = tmp_path / "codes.txt"
    write_record(path, [3, 17, 30])
    assert sndr.read_codes(path) == [3, 17, 30]


def test_missing_record_fails(tmp_path):
    with pytest.raises(sndr.RecordError):
        sndr.read_codes(tmp_path / "none.txt")


@pytest.mark.parametrize("text", [
    "",
    "code\n1\n",
    "sample code full\n0 3\n",
    "sample code full\n0 x 0\n",
    "sample code full\n0 32 0\n",
    "sample code full\n",
])
def test_garbled_record_fails(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(sndr.RecordError):
        sndr.read_codes(path)


def test_wrong_cycles_fail():
    codes = quantised(0.35, 0.05, 16)
    with pytest.raises(sndr.RecordError):
        sndr.sndr_db(sndr.code_volts(codes), 512)
    with pytest.raises(sndr.RecordError):
        sndr.sndr_db(sndr.code_volts(codes[:32]), 9)


def test_command_fails_on_short_record(tmp_path):
    path = tmp_path / "codes.txt"
    write_record(path, quantised(0.35, 0.05, 16)[:1000])
    assert sndr.main([str(path), "--cycles", str(CYCLES), "--samples", str(SAMPLES)]) == 1
