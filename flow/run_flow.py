import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

DESIGN = "gray_to_binary"
PLATFORM = "sky130hd"
FLOW_MINUTES = 15
TIMING_MINUTES = 3
ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {
    "ss": LIBERTY / "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "ff": LIBERTY / "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}

# Maximum slew, capacitance and fanout at the final report count as
# violations beside the router's DRC and antenna counts.
VIOLATION_METRICS = [
    ("5_2_route.json", "detailedroute__route__drc_errors", "route_drc_violations"),
    ("5_2_route.json", "detailedroute__antenna__violating__nets", "antenna_violations"),
    ("6_report.json", "finish__timing__drv__max_slew", "max_slew_violations"),
    ("6_report.json", "finish__timing__drv__max_cap", "max_capacitance_violations"),
    ("6_report.json", "finish__timing__drv__max_fanout", "max_fanout_violations"),
]

TIMING_SCRIPT = """
read_db {odb}
read_liberty {liberty}
set ::clock_tree_built 1
source {sdc}
read_spef {spef}
set_timing_derate -early 0.95
set_timing_derate -late 1.05
puts "setup_slack = [worst_slack -max]"
puts "hold_slack = [worst_slack -min]"
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
report_checks -path_delay max -from [get_ports {{gray[*]}}] -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators
"""


def fail(message):
    print(f"run_flow: {message}", file=sys.stderr)
    sys.exit(1)


def read_metrics(path):
    if not path.is_file():
        fail(f"missing report {path}")
    return json.loads(path.read_text())


def metric(metrics, name, source):
    value = metrics.get(name)
    if not isinstance(value, (int, float)):
        fail(f"{source} has no number for {name}")
    return value


def run_flow(work_home):
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work_home / folder / PLATFORM / DESIGN, ignore_errors=True)
    work_home.mkdir(parents=True, exist_ok=True)
    # Two threads unless told otherwise. Eight saved 6 s of the 72 s wall time,
    # and one run at eight spent 313 CPU-seconds against about 85 on two.
    environment = dict(os.environ, TMPDIR="/tmp", WORK_HOME=str(work_home))
    environment.setdefault("NUM_CORES", "2")
    command = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work_home}"]
    log_path = work_home / "flow.log"
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(command, cwd=work_home, env=environment, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=FLOW_MINUTES * 60)
        except subprocess.TimeoutExpired:
            fail(f"flow timed out after {FLOW_MINUTES} minutes, log {log_path}")
    if result.returncode != 0:
        sys.stderr.write("".join(log_path.read_text().splitlines(True)[-40:]))
        fail(f"flow exited with status {result.returncode}, log {log_path}")


def time_corner(work_home, results, corner, liberty):
    if not liberty.is_file():
        fail(f"missing Liberty {liberty}")
    script = TIMING_SCRIPT.format(odb=results / "6_final.odb", liberty=liberty, sdc=SDC,
                                  spef=results / "6_final.spef")
    script_path = work_home / f"timing_{corner}.tcl"
    script_path.write_text(script)
    log_path = work_home / f"timing_{corner}.log"
    try:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script_path)],
                                cwd=work_home, capture_output=True, text=True,
                                timeout=TIMING_MINUTES * 60)
    except subprocess.TimeoutExpired:
        fail(f"timing at {corner} timed out after {TIMING_MINUTES} minutes")
    log_path.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        fail(f"timing at {corner} exited with status {result.returncode}, log {log_path}")
    if re.search(r"^\[(ERROR|WARNING) (STA|ORD|ODB)-\d+\]", result.stdout, re.M):
        fail(f"timing at {corner} reported an error or warning, log {log_path}")

    # An unconstrained design reports an infinite slack, which is no figure.
    slacks = {}
    for check in ("setup", "hold"):
        found = re.findall(rf"^{check}_slack = (\S+)$", result.stdout, re.M)
        if len(found) != 1:
            fail(f"timing at {corner} printed no {check} slack, log {log_path}")
        try:
            value = float(found[0])
        except ValueError:
            fail(f"timing at {corner} printed an unreadable {check} slack '{found[0]}'")
        if abs(value) > 1e6:
            fail(f"timing at {corner} found no {check} path, log {log_path}")
        slacks[check] = value
    return slacks


def main():
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work_home = Path(signoff_dir) / "flow" if signoff_dir else ROOT / "build" / "flow"
    work_home = work_home.resolve()
    if "FLOW_HOME" not in os.environ:
        fail("FLOW_HOME is not set")

    run_flow(work_home)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    flow_cpu = usage.ru_utime + usage.ru_stime

    logs = work_home / "logs" / PLATFORM / DESIGN / "base"
    results = work_home / "results" / PLATFORM / DESIGN / "base"
    for product in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results / product).is_file():
            fail(f"flow left no {product}")

    # VIOLATIONS
    violations = {}
    for report, name, label in VIOLATION_METRICS:
        violations[label] = int(metric(read_metrics(logs / report), name, report))
    final = read_metrics(logs / "6_report.json")
    cells = int(metric(final, "finish__design__instance__count__stdcell", "6_report.json"))
    taps = int(metric(final, "finish__design__instance__count__class:tap_cell", "6_report.json"))
    area = metric(final, "finish__design__instance__area__stdcell", "6_report.json")
    tap_area = metric(final, "finish__design__instance__area__class:tap_cell", "6_report.json")

    # TIMING AT EACH CORNER
    slacks = {corner: time_corner(work_home, results, corner, liberty)
              for corner, liberty in CORNERS.items()}
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    total_cpu = usage.ru_utime + usage.ru_stime

    print(f"violations = {sum(violations.values())}")
    for label, count in violations.items():
        print(f"{label} = {count}")
    print(f"setup_slack_ns = {min(s['setup'] for s in slacks.values()):.4f}")
    print(f"hold_slack_ns = {min(s['hold'] for s in slacks.values()):.4f}")
    for corner, slack in slacks.items():
        print(f"setup_slack_{corner}_ns = {slack['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {slack['hold']:.4f}")
    print(f"cells = {cells - taps}")
    print(f"cell_area_um2 = {area - tap_area:.2f}")
    print(f"flow_cpu_s = {flow_cpu:.1f}")
    print(f"bench_cpu_s = {total_cpu:.1f}")


if __name__ == "__main__":
    main()
