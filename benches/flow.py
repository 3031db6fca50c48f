"""Controller flow and its routed timing."""
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIBRARY = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
    "typical": "sky130_fd_sc_hd__tt_025C_1v80.lib",
}
SUPPLY_V = 1.8
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
DONE = "flow bench session done"

SESSION = """read_db {odb}
read_liberty {lib}
read_spef {spef}
set ::clock_tree_built 1
source {sdc}
read_spef {spef}
{body}
puts "{done}"
"""

TIMING = """report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""

# The comparator decides about every other cycle, so dec toggles at 0.5 a clock period.
# The reset and the test mode are held, and the clock runs at 12.8 kHz from the SDC.
POWER = """set_power_activity -input -activity 0.0
set_power_activity -input_ports [get_ports dec] -activity 0.5
report_power -digits 6
report_cell_usage
check_antennas
"""


class FlowError(Exception):
    pass


def worst_slack(text, side):
    """The worst of every 'worst slack SIDE' line, in ns."""
    lines = [line for line in text.splitlines() if line.startswith(f"worst slack {side}")]
    if not lines:
        raise FlowError(f"no worst {side} slack in the timing report")
    slacks = []
    for line in lines:
        match = re.fullmatch(rf"worst slack {side} {NUMBER}\s*", line)
        if not match:
            raise FlowError(f"unreadable slack line {line!r}")
        slacks.append(float(match.group(1)))
    return min(slacks)


def route_violations(log):
    """The detailed router's last violation count."""
    found = re.findall(rf"Number of violations = {NUMBER}\.?\s*$", log, re.MULTILINE)
    if not found:
        raise FlowError("no violation count in the detailed-route log")
    return int(float(found[-1]))


def antenna_violations(text):
    """Net and pin antenna violations that check_antennas found."""
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", text)
    if len(nets) != 1 or len(pins) != 1:
        raise FlowError("no single antenna count in the session log")
    return int(nets[0]) + int(pins[0])


def total_power_w(text):
    """Total power from report_power, in W."""
    lines = [line for line in text.splitlines() if line.startswith("Total ")]
    if len(lines) != 1:
        raise FlowError("no single total line in the power report")
    match = re.fullmatch(rf"Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+100\.0%\s*", lines[0])
    if not match:
        raise FlowError(f"unreadable power line {lines[0]!r}")
    return float(match.group(4))


def logic_cells(text):
    """Cell count and area without fill and tap cells, from report_cell_usage."""
    rows = {}
    for name, count, area in re.findall(rf"^  (\S.*?)\s+(\d+)\s+{NUMBER}\s*$", text, re.MULTILINE):
        rows[name] = (int(count), float(area))
    if "Total" not in rows:
        raise FlowError("no total in the cell usage report")
    count, area = rows["Total"]
    for name in ("Fill cell", "Tap cell"):
        count -= rows.get(name, (0, 0.0))[0]
        area -= rows.get(name, (0, 0.0))[1]
    if count <= 0 or area <= 0:
        raise FlowError("no logic cells in the cell usage report")
    return count, area


def run_session(folder, name, files, lib, body):
    """One openroad session with one Liberty; returns its log."""
    script = folder / f"{name}.tcl"
    log_path = folder / f"{name}.log"
    script.write_text(SESSION.format(lib=lib, body=body, done=DONE, **files))
    print(f"flow.py: openroad session {name}", flush=True)
    with open(log_path, "w") as log:
        done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                              cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = log_path.read_text()
    if done.returncode != 0 or DONE not in text or re.search(r"^\[ERROR|^Error", text, re.MULTILINE):
        raise FlowError(f"openroad session {name} failed, see {log_path}")
    return text


def main():
    out = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow_bench")).resolve()
    work = out / "flow"
    out.mkdir(parents=True, exist_ok=True)

    # Run the flow
    print(f"flow.py: running flow/run.sh into {work}", flush=True)
    with open(out / "flow.log", "w") as log:
        done = subprocess.run([str(ROOT / "flow" / "run.sh"), str(work)], cwd=ROOT,
                              stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"the flow failed, see {out / 'flow.log'}")

    # Find the routed design
    base = ("sky130hd", "narzoom_ctrl", "base")
    results = work.joinpath("results", *base)
    files = {"odb": results / "6_final.odb", "spef": results / "6_final.spef",
             "sdc": ROOT / "flow" / "constraint.sdc"}
    route_log = work.joinpath("logs", *base) / "5_2_route.log"
    for path in [*files.values(), route_log, results / "6_final.gds"]:
        if not path.is_file():
            raise FlowError(f"missing flow output {path}")

    # Time each corner alone
    slacks = {}
    for corner in ("slow", "fast"):
        text = run_session(out, f"timing_{corner}", files, LIBRARY / CORNERS[corner], TIMING)
        slacks[corner] = (worst_slack(text, "max"), worst_slack(text, "min"))

    # Count violations, cells and power at the typical corner
    text = run_session(out, "typical", files, LIBRARY / CORNERS["typical"], POWER)
    violations = route_violations(route_log.read_text()) + antenna_violations(text)
    cells, area = logic_cells(text)
    power_uw = total_power_w(text) * 1e6

    # Print the figures
    figures = {
        "violations": violations,
        "setup_slack_slow_ns": slacks["slow"][0],
        "hold_slack_slow_ns": slacks["slow"][1],
        "setup_slack_fast_ns": slacks["fast"][0],
        "hold_slack_fast_ns": slacks["fast"][1],
        "cells": cells,
        "area_um2": round(area, 2),
        "power_uw": round(power_uw, 4),
        "current_ua": round(power_uw / SUPPLY_V, 4),
    }
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow.py: {error}", file=sys.stderr)
        sys.exit(1)
