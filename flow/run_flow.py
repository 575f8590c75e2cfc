# ------------------------------------------------------------
# run_flow.py  encoder through the sky130hd flow, figures
# ------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "cuarta_encoder.sdc"
DESIGN = "cuarta_encoder"
PLATFORM = "sky130hd"
CORES = 2

FLOW_LIMIT_S = 18 * 60
CHECK_LIMIT_S = 5 * 60

# The slow corner is timed on maximum and the fast on minimum wiring.
RULES = "sky130A/libs.tech/openlane/rules.openrcx.sky130A.{}.calibre"
CORNERS = {"slow": "max", "fast": "min"}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ROUTE_TOTAL = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
ANTENNA_PINS = re.compile(r"\[INFO ANT-0001\] Found (\d+) pin violations\.")
SLACK = re.compile(rf"corner (\S+) (setup|hold)_ns ({NUMBER})")
LARGEST_SLACK_NS = 1e3


class FlowError(Exception):
    pass


# ------------------------------------------------------------
# Report reading
# ------------------------------------------------------------

def routing_violations(report_text, log_text):
    """Violations left by the detailed router, from its report, checked against its log."""
    listed = 0
    for number, line in enumerate(report_text.splitlines(), start=1):
        if line.startswith("violation type:"):
            listed += 1
        elif line.strip() and not (line.startswith("\t") and listed):
            raise FlowError(f"route report line {number} not understood: {line}")
    totals = ROUTE_TOTAL.findall(log_text)
    if not totals:
        raise FlowError("route log has no final violation count")
    if int(totals[-1]) != listed:
        raise FlowError(f"route log counts {totals[-1]} violations, its report lists {listed}")
    return listed


def antenna_violations(log_text):
    """Nets that break the antenna rules, with their pins as a cross-check."""
    nets = ANTENNA_NETS.findall(log_text)
    pins = ANTENNA_PINS.findall(log_text)
    if len(nets) != 1 or len(pins) != 1:
        raise FlowError(f"antenna log has {len(nets)} net and {len(pins)} pin counts, not one each")
    nets, pins = int(nets[0]), int(pins[0])
    if (nets == 0) != (pins == 0):
        raise FlowError(f"antenna log counts {nets} nets but {pins} pins")
    return nets


def corner_slack(log_text, corner):
    """Worst setup and hold slack of one corner's timing log, in ns."""
    found = {}
    for line in log_text.splitlines():
        match = SLACK.fullmatch(line.strip())
        if not match:
            continue
        name, check, value = match.groups()
        if name != corner:
            raise FlowError(f"timing log of corner {corner} reports corner {name}")
        if check in found:
            raise FlowError(f"corner {corner}: {check} slack reported twice")
        value = float(value)
        if abs(value) >= LARGEST_SLACK_NS:
            raise FlowError(f"corner {corner}: {check} slack {value:g} ns, so no path is constrained")
        found[check] = value
    for check in ("setup", "hold"):
        if check not in found:
            raise FlowError(f"corner {corner}: no {check} slack")
    return found["setup"], found["hold"]


def figures(route_report, route_log, antenna_log, corner_logs):
    """Figures of the routed encoder from its reports and logs."""
    drc = routing_violations(route_report, route_log)
    antennas = antenna_violations(antenna_log)
    values = {
        "routing_violations": drc,
        "antenna_violations": antennas,
        "violations": drc + antennas,
    }
    for corner in CORNERS:
        if corner not in corner_logs:
            raise FlowError(f"no timing log of corner {corner}")
        setup, hold = corner_slack(corner_logs[corner], corner)
        values[f"setup_slack_{corner}_ns"] = setup
        values[f"hold_slack_{corner}_ns"] = hold
        values[f"slack_{corner}_ns"] = min(setup, hold)
    return values


def format_figures(values):
    lines = []
    for name, value in values.items():
        text = f"{value:.4f}" if isinstance(value, float) else str(value)
        lines.append(f"{name} = {text}")
    return "\n".join(lines)


# ------------------------------------------------------------
# Tool runs
# ------------------------------------------------------------

def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror}") from None


def run(command, log, limit_s, environment=None):
    try:
        with open(log, "w") as handle:
            result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT,
                                    timeout=limit_s, env=environment)
    except subprocess.TimeoutExpired:
        raise FlowError(f"{command[0]} ran past {limit_s} s, see {log}") from None
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")
    return read(log)


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise FlowError(f"{name} is not set")
    return Path(value)


def flow_make(flow_home, work, *targets):
    return ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            f"ENCODER_ROOT={ROOT}", f"NUM_CORES={CORES}", *targets]


def liberty(flow_home, work, corner):
    """A corner's Liberty, as the flow's configuration names it."""
    key = f"{corner.upper()}_LIB_FILES"
    text = run(flow_make(flow_home, work, "-s", f"print-{key}"), work / f"{key}.log", CHECK_LIMIT_S)
    files = [line.split(":", 1)[1].split() for line in text.splitlines() if line.startswith(f"{key}:")]
    if len(files) != 1 or len(files[0]) != 1:
        raise FlowError(f"the flow's configuration does not give exactly one {key}")
    return Path(files[0][0])


def run_flow(work):
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not installed")
    flow_home = setting("FLOW_HOME")
    pdk_root = setting("PDK_ROOT")

    # Stock flow
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    run(flow_make(flow_home, work, "finish"), work / "flow.log", FLOW_LIMIT_S)

    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    odb = results / "6_final.odb"
    if not odb.is_file():
        raise FlowError(f"the flow left no {odb}")

    # Checks of the routed design
    environment = dict(os.environ, ENCODER_ODB=str(odb), ENCODER_SDC=str(SDC))
    antenna_log = run(["openroad", "-exit", "-no_init", str(FLOW / "antennas.tcl")],
                      work / "antennas.log", CHECK_LIMIT_S, environment)

    corner_logs = {}
    for corner, wiring in CORNERS.items():
        rules = pdk_root / RULES.format(wiring)
        if not rules.is_file():
            raise FlowError(f"no extraction rules {rules}")
        environment.update(CORNER_NAME=corner, CORNER_LIB=str(liberty(flow_home, work, corner)),
                           CORNER_RULES=str(rules))
        corner_logs[corner] = run(["openroad", "-exit", "-no_init", str(FLOW / "corner_timing.tcl")],
                                  work / f"timing_{corner}.log", CHECK_LIMIT_S, environment)

    return figures(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.log"), antenna_log, corner_logs)


def main():
    if "SIGNOFF_DIR" in os.environ:
        work = Path(os.environ["SIGNOFF_DIR"]) / "orfs"
    else:
        work = ROOT / "build" / "flow"
    try:
        values = run_flow(work.resolve())
    except FlowError as error:
        print(f"run_flow: {error}", file=sys.stderr)
        return 1
    print(format_figures(values))
    return 0


if __name__ == "__main__":
    sys.exit(main())
