"""Cancellation logic through the stock OpenROAD flow, then routing and slack figures."""
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
SDC = os.path.join(ROOT, "flow", "cancel.sdc")
DESIGN = "cancel"
CORNERS = ("slow", "fast")
CORES = 2
FLOW_TIMEOUT_S = 900
STA_TIMEOUT_S = 300

# LVS is left out. The flow's make lvs, as installed, has no KLayout LVS deck
# for this platform and only writes "LVS not supported on this platform".
TARGETS = ["finish", "drc"]

STA_SCRIPT = """\
{liberty}
read_verilog {netlist}
link_design {design}
read_spef {spef}
read_sdc {sdc}
set_propagated_clock [all_clocks]
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""


class FlowError(Exception):
    pass


def read_route_metrics(path):
    """Detailed-route violations and antenna-violating nets from the route stage's metrics."""
    try:
        with open(path) as f:
            metrics = json.load(f)
    except (OSError, json.JSONDecodeError) as error:
        raise FlowError(f"cannot read {path}: {error}")
    counts = {}
    for name, key in (("drt_violations", "detailedroute__route__drc_errors"),
                      ("antenna_violations", "detailedroute__antenna__violating__nets")):
        value = metrics.get(key)
        if not isinstance(value, int) or value < 0:
            raise FlowError(f"{path} has no count {key}")
        counts[name] = value
    return counts


def read_drc(path):
    """KLayout DRC items of the layout, split into local rules and density rules.

    The density rules (global density and coverage windows) judge a whole chip,
    whose fill is placed at its top level, so they are counted apart.
    """
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise FlowError(f"cannot read {path}: {error}")
    database = tree.getroot()
    categories = database.find("categories")
    if database.tag != "report-database" or categories is None:
        raise FlowError(f"{path} is not a KLayout report database")

    density_rules = set()
    for category in categories.iter("category"):
        name = category.findtext("name", "").strip("'")
        description = category.findtext("description", "").lower()
        if "density" in description or "coverage ratio" in description:
            density_rules.add(name)

    items = database.find("items")
    if items is None:
        raise FlowError(f"{path} has no items section")
    local, density = {}, {}
    for item in items.iter("item"):
        rule = item.findtext("category", "").strip("'")
        if not rule:
            raise FlowError(f"{path} has an item without a rule")
        group = density if rule in density_rules else local
        group[rule] = group.get(rule, 0) + 1
    return local, density


def read_sta(text):
    """Worst setup and hold slack in ns from an OpenSTA log, which must hold a clean check_setup."""
    setup = re.search(r"check_setup begin\n(.*?)check_setup end", text, re.DOTALL)
    if setup is None:
        raise FlowError("the STA log has no check_setup section")
    if setup.group(1).strip():
        raise FlowError("check_setup reports:\n" + setup.group(1).strip())
    slacks = {}
    for kind, label in (("max", "setup"), ("min", "hold")):
        found = re.findall(rf"^worst slack {kind} (-?\d+(?:\.\d+)?)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"the STA log has {len(found)} worst {kind} slacks, one expected")
        slacks[label] = float(found[0])
    return slacks


def make_command(work, targets):
    return ["make", "-f", os.path.join(os.environ["FLOW_HOME"], "Makefile"),
            f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={CORES}"] + targets


def flow_variable(work, name):
    run = subprocess.run(make_command(work, [f"print-{name}"]) + ["-s"], cwd=work,
                         capture_output=True, text=True, timeout=60)
    found = re.findall(rf"^{name}: (.+)$", run.stdout, re.MULTILINE)
    if run.returncode != 0 or len(found) != 1:
        raise FlowError(f"cannot read {name} from the flow:\n{run.stdout}{run.stderr}")
    return found[0].split()


def run_flow(work):
    log_path = os.path.join(work, "flow.log")
    with open(log_path, "w") as log:
        try:
            run = subprocess.run(make_command(work, TARGETS), cwd=work, stdout=log,
                                 stderr=subprocess.STDOUT, timeout=FLOW_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise FlowError(f"the flow ran past {FLOW_TIMEOUT_S} s, see {log_path}")
    if run.returncode != 0:
        with open(log_path) as log:
            tail = log.readlines()[-30:]
        raise FlowError(f"make {' '.join(TARGETS)} exited with {run.returncode}:\n" + "".join(tail))


def run_sta(work, corner, liberty, results):
    script = os.path.join(work, f"sta_{corner}.tcl")
    with open(script, "w") as f:
        f.write(STA_SCRIPT.format(liberty="\n".join(f"read_liberty {path}" for path in liberty),
                                  netlist=os.path.join(results, "6_final.v"),
                                  spef=os.path.join(results, "6_final.spef"),
                                  sdc=SDC, design=DESIGN))
    try:
        run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", script], cwd=work,
                             capture_output=True, text=True, timeout=STA_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise FlowError(f"OpenSTA at {corner} ran past {STA_TIMEOUT_S} s")
    with open(os.path.join(work, f"sta_{corner}.log"), "w") as log:
        log.write(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"^Error", run.stdout + run.stderr, re.MULTILINE):
        raise FlowError(f"OpenSTA at {corner} failed:\n{run.stdout[-2000:]}{run.stderr}")
    return read_sta(run.stdout)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", help="run folder (default $SIGNOFF_DIR, else build/logic_flow)")
    args = parser.parse_args()
    work = os.path.abspath(args.work or os.environ.get("SIGNOFF_DIR")
                           or os.path.join(ROOT, "build", "logic_flow"))

    try:
        if not os.environ.get("FLOW_HOME"):
            raise FlowError("FLOW_HOME is not set")
        for tool in ("make", "yosys", "openroad", "klayout", "sta"):
            if shutil.which(tool) is None:
                raise FlowError(f"{tool} not found")

        # every run starts from an empty flow folder
        flow_work = os.path.join(work, "orfs")
        shutil.rmtree(flow_work, ignore_errors=True)
        os.makedirs(flow_work)
        start = time.monotonic()
        run_flow(flow_work)
        results = flow_variable(flow_work, "RESULTS_DIR")[0]
        logs = flow_variable(flow_work, "LOG_DIR")[0]
        reports = flow_variable(flow_work, "REPORTS_DIR")[0]

        counts = read_route_metrics(os.path.join(logs, "5_2_route.json"))
        local, density = read_drc(os.path.join(reports, "6_drc.lyrdb"))

        slacks = {}
        for corner in CORNERS:
            liberty = flow_variable(flow_work, f"{corner.upper()}_LIB_FILES")
            slacks[corner] = run_sta(work, corner, liberty, results)
        elapsed = time.monotonic() - start
    except (FlowError, OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"logic_flow: {error}")

    for rule, count in sorted(local.items()):
        print(f"logic_flow: DRC {rule} {count}")
    for rule, count in sorted(density.items()):
        print(f"logic_flow: DRC {rule} {count}, a density rule, left out of the count")
    print(f"logic_flow: flow and timing took {elapsed:.0f} s")
    print(f"drt_violations = {counts['drt_violations']}")
    print(f"antenna_violations = {counts['antenna_violations']}")
    print(f"drc_violations = {sum(local.values())}")
    print(f"density_violations = {sum(density.values())}")
    print(f"route_violations = {counts['drt_violations'] + counts['antenna_violations'] + sum(local.values())}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slacks[corner]['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks[corner]['hold']:.4f}")


if __name__ == "__main__":
    main()
