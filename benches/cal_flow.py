"""Command bench: daecol_cal through the kit's stock OpenROAD flow, with its route violations and worst slacks."""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

DESIGN = "daecol_cal"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
CORES = 2
FLOW_FILES = ("config.mk", "daecol_cal.sdc", "tracks.tcl", "fastroute.tcl", "post_cts.tcl", "final_spef.tcl",
              "corner_slack.tcl")
RTL = Path("rtl") / "daecol_cal.sv"

# The corner report rounds to 0.1 ps and the flow's own metrics do not, so the two agree within 0.1 ps
AGREE_NS = 0.0001

EARLY_DERATE = 0.95
LATE_DERATE = 1.05


class FlowError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def read_metrics(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path}: not a table of metrics")
    return metrics


def metric(metrics, key, path, kind=float):
    if key not in metrics:
        raise FlowError(f"{path}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or (kind is int and not isinstance(value, int)):
        raise FlowError(f"{path}: {key} is {value!r}, not a number")
    return value


def route_violations(path):
    """Detailed-route violations after the router's last iteration, from the route step's metrics."""
    count = metric(read_metrics(path), "detailedroute__route__drc_errors", path, int)
    if count < 0:
        raise FlowError(f"{path}: negative violation count {count}")
    return count


# Report lines of report_checks -format end
GROUP = re.compile(r"(max_delay/setup|min_delay/hold) group (\S.*)")
ROW = re.compile(r"(?P<endpoint>\S+ \([^)]*\))\s+(?P<required>-?\d+\.\d+)\s+(?P<actual>-?\d+\.\d+)"
                 r"\s+(?P<slack>-?\d+\.\d+) \((?P<state>MET|VIOLATED)\)")
HEADER = re.compile(r"Required\s+Actual|Endpoint\s+Delay\s+Delay\s+Slack|-+")
CHECKS = {"max_delay/setup": "setup", "min_delay/hold": "hold"}


def corner_slacks(path):
    """{corner: {"setup": [(slack, endpoint)], "hold": [...]}} from the final report's worst path of each group."""
    found, corner, check = {}, None, None
    for number, line in enumerate(read_text(path).splitlines(), 1):
        text = line.strip()
        where = f"{path}:{number}"
        if not text or HEADER.fullmatch(text):
            continue
        if text.startswith("corner "):
            corner, check = text.split(maxsplit=1)[1], None
            if corner in found:
                raise FlowError(f"{where}: corner {corner} a second time")
            found[corner] = {"setup": [], "hold": []}
            continue
        group = GROUP.fullmatch(text)
        if group:
            if corner is None:
                raise FlowError(f"{where}: a path group before any corner")
            check = CHECKS[group.group(1)]
            continue
        row = ROW.fullmatch(text)
        if not row or check is None:
            raise FlowError(f"{where}: unexpected line {text!r}")
        required, actual, slack = (float(row.group(name)) for name in ("required", "actual", "slack"))
        margin = required - actual if check == "setup" else actual - required
        if abs(margin - slack) > 0.00015:
            raise FlowError(f"{where}: slack {slack} does not follow from required {required} and actual {actual}")
        if (slack < 0) != (row.group("state") == "VIOLATED"):
            raise FlowError(f"{where}: slack {slack} marked {row.group('state')}")
        found[corner][check].append((slack, row.group("endpoint")))
    return found


def worst(found, check, path, corners=CORNERS):
    """(slack, corner, endpoint) of the worst path of one check over the given corners."""
    if sorted(found) != sorted(corners):
        raise FlowError(f"{path}: corners {', '.join(found) or 'none'}, expected {', '.join(corners)}")
    paths = []
    for corner in corners:
        if not found[corner][check]:
            raise FlowError(f"{path}: no {check} path at corner {corner}")
        paths += [(slack, corner, endpoint) for slack, endpoint in found[corner][check]]
    return min(paths)


def derates(path):
    """{(side, kind): factor} of the design-wide set_timing_derate lines of a written SDC."""
    factors = {}
    for line in read_text(path).splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        sides = [side for side in ("early", "late") if f"-{side}" in words]
        kinds = [kind for kind in ("cell", "net") if f"-{kind}_delay" in words] or ["cell", "net"]
        if len(sides) != 1 or "-clock" in words or "-data" in words:
            continue
        try:
            factor = float(words[-1])
        except ValueError:
            continue
        for kind in kinds:
            factors[(sides[0], kind)] = factor
    return factors


def check_derates(path):
    factors = derates(path)
    for kind in ("cell", "net"):
        early, late = factors.get(("early", kind)), factors.get(("late", kind))
        if early is None or late is None:
            raise FlowError(f"{path}: no design-wide early and late derate on {kind} delays")
        if early > EARLY_DERATE + 1e-9 or late < LATE_DERATE - 1e-9:
            raise FlowError(f"{path}: {kind} derates early {early} and late {late}, at least 5% needed")


def figures(work):
    """The three figures and their notes, from a finished flow under the folder work."""
    work = Path(work)
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    results = work / "results" / PLATFORM / DESIGN / "base"
    lines = []

    route_json = logs / "5_2_route.json"
    lines.append(f"route_violations = {route_violations(route_json)}")
    lines.append(f"note: route_violations is detailedroute__route__drc_errors of {route_json.relative_to(work)}")

    final_sdc = results / "6_final.sdc"
    check_derates(final_sdc)
    slack_report = reports / "6_corner_slack.rpt"
    found = corner_slacks(slack_report)
    final_json = logs / "6_report.json"
    final_metrics = read_metrics(final_json)
    for check in ("setup", "hold"):
        slack, corner, endpoint = worst(found, check, slack_report)
        key = f"finish__timing__{check}__ws"
        flow_slack = metric(final_metrics, key, final_json)
        if abs(flow_slack - slack) > AGREE_NS:
            raise FlowError(f"{slack_report}: worst {check} slack {slack} ns, but {final_json} has {key} {flow_slack}")
        lines.append(f"{check}_slack_ns = {slack:.4f}")
        lines.append(f"note: {check}_slack_ns is the worst of corners {' and '.join(CORNERS)} in "
                     f"{slack_report.relative_to(work)}, at {corner} to {endpoint}, the same as {key} of "
                     f"{final_json.relative_to(work)}")
    lines.append(f"note: derates early {EARLY_DERATE} and late {LATE_DERATE} on cells and nets in "
                 f"{final_sdc.relative_to(work)}")
    return lines


def prepare(root, work):
    design = work / "design"
    for folder in ("design", "logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    design.mkdir(parents=True)
    for name in FLOW_FILES:
        source = root / "flow" / name
        if not source.is_file():
            raise FlowError(f"missing {source}")
        shutil.copy(source, design / name)
    if not (root / RTL).is_file():
        raise FlowError(f"missing {root / RTL}")
    shutil.copy(root / RTL, design / RTL.name)
    return design


def run_flow(design, work):
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME ({flow_home or 'unset'}) holds no OpenROAD-flow-scripts Makefile")
    log = work / "flow.log"
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={design / 'config.mk'}", f"WORK_HOME={work}",
               f"NUM_CORES={CORES}", "finish"]
    with log.open("w") as output:
        done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if done.returncode:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-20:])
        raise FlowError(f"the flow stopped with exit code {done.returncode}; the end of {log}:\n{tail}")


def main():
    root = Path.cwd()
    work = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else root / "build" / "cal_flow"
    work = work.resolve()
    try:
        design = prepare(root, work)
        run_flow(design, work)
        lines = figures(work)
    except FlowError as error:
        print(f"cal_flow: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
