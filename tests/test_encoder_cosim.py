# ------------------------------------------------------------
# test_encoder_cosim.py  encoder in ngspice through d_cosim
# ------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "encoder_cosim.cir"
LIBRARY = ROOT / "build" / "encoder" / "cuarta_encoder_cosim.so"

# Samples as the deck applies them, with their codes worked by hand
#   therm[14:0], full, code
SAMPLES = [
    (0b000000000000000, 1, 0),
    (0b111111111111111, 1, 31),
    (0b000000011111111, 0, 16),
    (0b000000001111111, 1, 14),
    (0b000000011111111, 1, 17),
    (0b000000111110111, 0, 16),
    (0b000000000000000, 0, 8),
    (0b111111111111111, 0, 23),
    (0b000111111111011, 1, 23),
    (0b000001111111111, 0, 18),
    (0b100000000000001, 0, 10),
    (0b011111111111111, 1, 29),
]

# Registers cleared by reset read as therm 0 in reduced range
CODE_AFTER_RESET = 8


def reference_code(therm, full):
    count = bin(therm).count("1")
    if full:
        return 2 * count + (1 if count >= 8 else 0)
    return count + 8


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    assert LIBRARY.is_file(), f"{LIBRARY} is missing; run make encoder"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder = tmp_path_factory.mktemp("encoder_cosim")
    deck = folder / "encoder_cosim.cir"
    deck.write_text(re.sub(r"\$ROOT\b", str(ROOT), DECK.read_text()))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=300)
    log = run.stdout + run.stderr
    (folder / "run.log").write_text(log)
    assert run.returncode == 0, log[-2000:]

    # ngspice runs on when d_cosim can't load its library
    assert not re.search(r"(?i)cannot open shared library|failed to load|error", log), log[-2000:]

    values = {}
    for name, number in re.findall(r"(?m)^(\w+) = (\S+)$", log):
        assert name not in values, f"{name} printed twice"
        values[name] = float(number)
    return values


def test_hand_codes_match_reference():
    for therm, full, code in SAMPLES:
        assert reference_code(therm, full) == code


def test_stimulus_reaches_encoder(figures):
    for m, (therm, full, _) in enumerate(SAMPLES, start=1):
        assert figures[f"sample_therm_{m}"] == therm, m
        assert figures[f"sample_full_{m}"] == full, m


def test_codes_and_range(figures):
    for m, (_, full, code) in enumerate(SAMPLES, start=1):
        assert figures[f"code_{m}"] == code, m
        assert figures[f"range_full_{m}"] == full, m


def test_latency_three_cycles(figures):
    previous = [CODE_AFTER_RESET] + [code for _, _, code in SAMPLES[:-1]]
    for m, (_, _, code) in enumerate(SAMPLES, start=1):
        assert figures[f"code_before_edge_{m}"] == previous[m - 1], m
        assert figures[f"code_in_delay_{m}"] == previous[m - 1], m
        assert figures[f"code_after_edge_{m}"] == code, m


def test_asynchronous_reset(figures):
    assert figures["code_in_reset"] == 0
    assert figures["range_full_in_reset"] == 0
