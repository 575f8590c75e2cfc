# ------------------------------------------------------------
# ngspice_case.py  runs a planted-waveform deck and reads its figures
# ------------------------------------------------------------

import re
import subprocess

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def run(deck):
    """Figures printed as 'name = value' by ngspice on deck, and its output.
    A missing ngspice raises, so the test fails rather than skips."""
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            cwd=deck.parent, timeout=120)
    output = result.stdout + result.stderr
    figures = {}
    for name, value in re.findall(rf"(?m)^(\w+) = ({NUMBER})\s*$", output):
        figures[name] = float(value)
    return figures, output


def pwl(points):
    """An ngspice PWL source from (ns, V) points."""
    return "pwl(" + " ".join(f"{t:.4f}n {v:.6f}" for t, v in points) + ")"
