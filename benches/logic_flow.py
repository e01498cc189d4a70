"""Routing violations and derated slack of the trim search after the stock OpenROAD flow."""

import math
import os
import re
import shutil
import signal
import subprocess

from benches import measure

RUN_SCRIPT = "flow/run.sh"
DESIGN = "bosrin_trim"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
DERATE = 0.05
FLOW_MINUTES = 20
LIMIT_NS = 1e6

SLACK_LINE = re.compile(r"slack (\S+) (\S+) (\S+)")
ANTENNA_LINE = re.compile(r"antenna_nets (\d+)")
ROUTE_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
DERATE_LINE = re.compile(r"^set_timing_derate\s+(.*)$", re.M)


def route_violations(text):
    """Violations left after the last detailed-routing pass of a route log."""
    found = ROUTE_LINE.findall(text)
    if not found:
        raise measure.MeasureError("the route log gives no final count of violations (DRT-0199)")
    return int(found[-1])


def final_checks(text):
    """Slack in ns by (corner, check) and the count of nets that break an antenna rule."""
    slacks = {}
    antenna_nets = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        slack = SLACK_LINE.fullmatch(line)
        antennas = ANTENNA_LINE.fullmatch(line)
        if slack:
            corner, check, value = slack.groups()
            if corner not in CORNERS or check not in CHECKS:
                raise measure.MeasureError(f"line {number}: unknown corner or check in '{line}'")
            try:
                value = float(value)
            except ValueError:
                raise measure.MeasureError(f"line {number}: no slack in '{line}'") from None
            if not math.isfinite(value) or abs(value) > LIMIT_NS:
                raise measure.MeasureError(f"line {number}: {corner} {check} has no constrained path")
            if (corner, check) in slacks:
                raise measure.MeasureError(f"line {number}: {corner} {check} given twice")
            slacks[corner, check] = value
        elif antennas:
            if antenna_nets is not None:
                raise measure.MeasureError(f"line {number}: antennas given twice")
            antenna_nets = int(antennas.group(1))
        else:
            raise measure.MeasureError(f"line {number}: unparsed '{line}'")
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise measure.MeasureError(f"no slack for {', '.join(missing)}")
    if antenna_nets is None:
        raise measure.MeasureError("no antenna count")
    return slacks, antenna_nets


def worst(slacks, check):
    return min(slacks[corner, check] for corner in CORNERS)


def check_derates(text, derate=DERATE):
    """Fails unless the SDC derates every delay by the given fraction, early and late."""
    early = late = None
    for options in DERATE_LINE.findall(text):
        words = options.split()
        if len(words) != 2 or words[0] not in ("-early", "-late"):
            raise measure.MeasureError(f"unexpected derate 'set_timing_derate {options}'")
        try:
            value = float(words[1])
        except ValueError:
            raise measure.MeasureError(f"no factor in 'set_timing_derate {options}'") from None
        if words[0] == "-early":
            early = value
        else:
            late = value
    if early is None or late is None:
        raise measure.MeasureError("the SDC lacks an early or a late derate")
    if early > 1 - derate + 1e-9 or late < 1 + derate - 1e-9:
        raise measure.MeasureError(f"derates {early} and {late} are under {derate:.0%}")
    return early, late


def timer_warnings(text):
    """OpenSTA warnings and errors in a flow log, such as a constraint that matches no port."""
    return re.findall(r"^\[(?:WARNING|ERROR) STA-\d+\].*$", text, re.M)


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error.strerror}") from None


def run_flow(work):
    log = os.path.join(os.path.dirname(work), "flow.log")
    with open(log, "w") as handle:
        process = subprocess.Popen(["sh", RUN_SCRIPT, work], stdout=handle, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        try:
            code = process.wait(timeout=FLOW_MINUTES * 60)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGTERM)
            process.wait()
            raise measure.MeasureError(f"the flow had not finished after {FLOW_MINUTES} minutes; see {log}")
    if code != 0:
        with open(log) as handle:
            tail = "".join(handle.readlines()[-15:])
        raise measure.MeasureError(f"the flow failed (exit {code}); see {log}\n{tail}")


def main():
    folder = os.environ["SIGNOFF_DIR"]
    work = os.path.join(os.path.abspath(folder), "flow")
    if os.path.exists(work):
        shutil.rmtree(work)
    run_flow(work)

    stage = os.path.join(PLATFORM, DESIGN, "base")
    logs = os.path.join(work, "logs", stage)
    reports = os.path.join(work, "reports", stage)
    results = os.path.join(work, "results", stage)

    warnings = []
    for name in sorted(os.listdir(logs)):
        if name.endswith(".log"):
            warnings += timer_warnings(read(os.path.join(logs, name)))
    if warnings:
        raise measure.MeasureError("the timer warned during the flow:\n" + "\n".join(sorted(set(warnings))))
    check_derates(read(os.path.join(results, "6_1_fill.sdc")))

    drc = route_violations(read(os.path.join(logs, "5_2_route.log")))
    slacks, antenna_nets = final_checks(read(os.path.join(reports, "6_final_checks.rpt")))
    for corner in CORNERS:
        print(f"{corner}: setup {slacks[corner, 'setup']:.4f} ns, hold {slacks[corner, 'hold']:.4f} ns")
    print(f"route: {drc} DRC violations, {antenna_nets} nets breaking an antenna rule")
    print(f"violations = {drc + antenna_nets}")
    print(f"setup_slack_ns = {worst(slacks, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst(slacks, 'hold'):.4f}")


if __name__ == "__main__":
    measure.run(main, "logic_flow")
