#!/usr/bin/env python3
"""SAR block through the stock OpenROAD flow."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STAGES = "logs/sky130hd/sar/base"
STEP = re.compile(r"^Running \S+, stage (\w+)|/logs/sky130hd/sar/base/(\w+)\.log$")


def metric(path, key):
    """One number from a metrics file of the flow."""
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{path} has no number under {key} (found {value!r})")
    return value


def drc_markers(path):
    """Count of violations that detailed routing wrote to its DRC report."""
    text = Path(path).read_text()
    return len(re.findall(r"^\s*violation type:", text, re.MULTILINE))


def figures(work):
    """Violations and the worst slacks over both corners, from the routed design's reports."""
    logs = Path(work) / STAGES
    route = logs / "5_2_route.json"
    drc_errors = metric(route, "detailedroute__route__drc_errors")
    markers = drc_markers(Path(work) / "reports/sky130hd/sar/base/5_route_drc.rpt")
    if markers != drc_errors:
        raise ValueError(f"the DRC report lists {markers} violations and the metrics {drc_errors}")
    antenna = metric(route, "detailedroute__antenna__violating__nets")
    final = logs / "6_report.json"
    return {"violations": int(drc_errors + antenna),
            "setup_slack_ns": metric(final, "finish__timing__setup__ws"),
            "hold_slack_ns": metric(final, "finish__timing__hold__ws")}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/sar_flow")).resolve()
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        sys.exit("FLOW_HOME must name the flow's folder")

    # Run every stage from synthesis to the final report in a fresh folder
    work = folder / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}",
               f"WORK_HOME={work}", f"FLOW_HOME={flow_home}"]
    print("running " + " ".join(command), flush=True)
    with open(folder / "flow.log", "w") as log:
        process = subprocess.Popen(command, cwd=work, text=True, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        for line in process.stdout:
            log.write(line)
            step = STEP.search(line.rstrip())
            if step:
                print(f"step {step.group(1) or step.group(2)}", flush=True)
        status = process.wait()
    if status != 0:
        sys.stdout.write("".join((folder / "flow.log").read_text().splitlines(keepends=True)[-40:]))
        sys.exit(f"the flow exited with {status} (log in flow.log)")

    try:
        result = figures(work)
        final = work / STAGES / "6_report.json"
        die_area = metric(final, "finish__design__die__area")
        cell_area = metric(final, "finish__design__instance__area__stdcell")
    except (OSError, ValueError) as error:
        sys.exit(f"cannot read the flow's figures: {error}")
    print(f"violations = {result['violations']}")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    print(f"die_area_um2 = {die_area:.1f}")
    print(f"cell_area_um2 = {cell_area:.1f}")


if __name__ == "__main__":
    main()
