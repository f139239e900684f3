#!/usr/bin/env python3
"""Run vt_ctrl through the kit's OpenROAD flow and print its routing violations and its worst
setup and hold slack, each corner's Liberty loaded alone."""
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow" / "vt_ctrl"
CONFIG = FLOW_DIR / "config.mk"
PLATFORM = "sky130hd"
DESIGN = "vt_ctrl"

# endpoints with no check by design: the sleep outputs, GCLK (the macro's clock) and the SLEEP
# synchroniser's input
UNTIMED = re.compile(r"^(CLAMP|GCLK|HDR_OFF|ISO|PRST|enable\S*/D)$")


def fail(message):
    print(f"ctrl_flow: {message}", file=sys.stderr)
    sys.exit(1)


def tail(path, lines=30):
    text = Path(path).read_text(errors="replace").splitlines()
    return "\n".join(text[-lines:])


def make_command(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        fail("FLOW_HOME is not set")
    # the flow runs from the work folder, so that files a step writes in its current folder stay there
    return ["make", "--no-print-directory", "-f", str(Path(flow_home) / "Makefile"),
            f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "NUM_CORES=2"]


def make_variable(work, name):
    result = subprocess.run(make_command(work) + [f"print-{name}"], cwd=work,
                            capture_output=True, text=True)
    match = re.search(rf"^{name}: (.*)$", result.stdout, re.M)
    if result.returncode or not match or not match.group(1).strip():
        fail(f"cannot read {name} from the flow's configuration")
    return match.group(1).split()


def run_flow(work):
    log = work / "flow.log"
    with open(log, "w") as stream:
        status = subprocess.run(make_command(work) + ["finish"], cwd=work,
                                stdout=stream, stderr=subprocess.STDOUT).returncode
    if status:
        print(tail(log), file=sys.stderr)
        fail(f"the flow failed (exit {status}), see {log}")


def route_violations(logs, reports):
    # the detailed router's own count, checked against its final report
    metrics = logs / "5_2_route.json"
    if not metrics.is_file():
        fail(f"{metrics} is missing")
    data = json.loads(metrics.read_text())
    key = "detailedroute__route__drc_errors"
    if key not in data:
        fail(f"{metrics} has no {key}")
    count = int(data[key])
    report = reports / "5_route_drc.rpt"
    if report.is_file():
        listed = len(re.findall(r"^\s*violation type:", report.read_text(), re.M))
        if listed != count:
            fail(f"{report} lists {listed} violations against {count} in {metrics}")
    elif count:
        fail(f"{count} violations but no {report}")
    return count


def corner_slack(work, results, corner, libraries, openroad):
    if len(libraries) != 1:
        fail(f"corner {corner} has {len(libraries)} Liberty files, expected one")
    env = dict(os.environ,
               CTRL_ODB=str(results / "6_final.odb"),
               CTRL_SPEF=str(results / "6_final.spef"),
               CTRL_SDC=str(FLOW_DIR / "constraint.sdc"),
               CTRL_LIB=libraries[0])
    for name in ("CTRL_ODB", "CTRL_SPEF", "CTRL_LIB"):
        if not Path(env[name]).is_file():
            fail(f"{env[name]} is missing")
    log = work / f"sta_{corner}.log"
    with open(log, "w") as stream:
        status = subprocess.run([openroad, "-no_init", "-no_splash", "-threads", "1", "-exit",
                                 str(FLOW_DIR / "signoff_sta.tcl")],
                                cwd=work, env=env, stdout=stream, stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if status:
        print(tail(log), file=sys.stderr)
        fail(f"STA at the {corner} corner failed (exit {status}), see {log}")
    return parse_sta(text, corner)


def parse_sta(text, corner):
    errors = re.findall(r"^(\[ERROR.*|kept cell .*|open supply: .*)$", text, re.M)
    if errors:
        fail(f"STA at the {corner} corner: {errors[0]}")
    if not re.search(r"^open supply pins 0$", text, re.M):
        fail(f"no supply pin check at the {corner} corner")
    listed = re.search(r"^Warning: There (?:is|are) \d+ unconstrained endpoints?\.\n((?:  \S+\n)+)",
                       text, re.M)
    for endpoint in (listed.group(1).split() if listed else []):
        if not UNTIMED.match(endpoint):
            fail(f"{endpoint} is unconstrained at the {corner} corner")
    slack = {}
    for kind in ("max", "min"):
        match = re.search(rf"^worst slack {kind} (-?[0-9.]+)\s*$", text, re.M)
        if not match:
            fail(f"no {kind} slack at the {corner} corner")
        slack[kind] = float(match.group(1))
    return slack


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", nargs="?", help="work folder (default $SIGNOFF_DIR, else build/flow)")
    args = parser.parse_args()
    work = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)

    start = time.monotonic()
    run_flow(work)
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    results = work / "results" / PLATFORM / DESIGN / "base"
    violations = route_violations(logs, reports)

    # the flow's own OpenROAD, one thread
    openroad = make_variable(work, "OPENROAD_EXE")[0]
    slacks = {}
    for corner in make_variable(work, "CORNERS"):
        libraries = make_variable(work, f"{corner.upper()}_LIB_FILES")
        slacks[corner] = corner_slack(work, results, corner, libraries, openroad)
        print(f"{corner}: setup {slacks[corner]['max']:.4f} ns, hold {slacks[corner]['min']:.4f} ns")
    if set(slacks) != {"slow", "fast"}:
        fail(f"corners {sorted(slacks)}, expected slow and fast")

    print(f"run time {time.monotonic() - start:.0f} s")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {min(s['max'] for s in slacks.values()):.4f}")
    print(f"hold_slack_ns = {min(s['min'] for s in slacks.values()):.4f}")


if __name__ == "__main__":
    main()
