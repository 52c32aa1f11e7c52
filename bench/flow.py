import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "ascilo_control.sdc"
DESIGN = "ascilo_control"
PLATFORM = "ihp-sg13g2"
CORES = 2

LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typical": "sg13g2_stdcell_typ_1p20V_25C.lib",
}
TIMED_CORNERS = ("slow", "fast")
DERATE_EARLY = 0.95
DERATE_LATE = 1.05

# switching activity for the power figure, in transitions a reference cycle: the sign in
# every other cycle, each Johnson bit twice a reference cycle (N ring cycles), the register
# port and reset held, and the remaining inputs in one cycle of ten
ACTIVITY_DEFAULT = 0.1
ACTIVITY_PORTS = {
    "early": 0.5,
    "js[*]": 2.0,
    "write": 0.0,
    "address[*]": 0.0,
    "write_data[*]": 0.0,
    "rst_n": 0.0,
}
# the divided clock runs at the reference rate once locked
POWER_DIVIDED_PERIOD_NS = 10.0

FLOW_STAGES = ("logs", "objects", "reports", "results")

# the kit's decoupling cells, which the flow places among its fill cells
DECAP_CELLS = ("sg13g2_decap_4", "sg13g2_decap_8")

# The flow's own netlist leaves out every physical-only master, the antenna diodes that the
# router may insert among them, while its parasitics keep the diodes' pins. The timed netlist
# is written again from the routed database without only the masters that have no signal pin
# (fill, decap and tap cells), so that every pin of the parasitics is in it.
TIMED_NETLIST = "6_final_timed.v"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from error


def number(text, what):
    if not re.fullmatch(NUMBER, text):
        raise FlowError(f"{what}: '{text}' is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise FlowError(f"{what}: '{text}' is not finite")
    return value


def stage_folder(work, stage):
    return Path(work) / stage / PLATFORM / DESIGN / "base"


# detailed route violations
def route_violations(log_path, report_path):
    """Violations left by the detailed router's last iteration.

    The log counts the violations of every iteration, and the router's report lists those
    of the last one, so the last count and the list must agree.
    """
    counted = []
    for line in read_text(log_path).splitlines():
        if "Number of violations" not in line:
            continue
        found = re.fullmatch(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?", line.strip())
        if not found:
            raise FlowError(f"{log_path}: unreadable line '{line.strip()}'")
        value = number(found.group(1), f"{log_path} violation count")
        if value != int(value) or value < 0:
            raise FlowError(f"{log_path}: violation count {found.group(1)} is not a count")
        counted.append(int(value))
    if not counted:
        raise FlowError(f"{log_path}: no violation count, the detailed router did not finish")

    listed = 0
    for line in read_text(report_path).splitlines():
        if line.startswith("violation type:"):
            listed += 1
        elif line.strip() and not re.match(r"\s*(srcs:|bbox = |comment:)", line):
            raise FlowError(f"{report_path}: unreadable line '{line.strip()}'")
    if listed != counted[-1]:
        raise FlowError(f"{report_path} lists {listed} violations, the router's log counts "
                        f"{counted[-1]}")
    return counted[-1]


def session_text(log_path):
    """An OpenSTA session's log, refused when the timer warned of anything.

    A warning there (an unconstrained endpoint, a net missing from the parasitics) means
    that the figures leave something out.
    """
    text = read_text(log_path)
    for line in text.splitlines():
        if line.startswith(("Warning", "Error")):
            raise FlowError(f"{log_path}: {line.strip()}")
    return text


# slack of one corner's session
def worst_slacks(log_path):
    text = session_text(log_path)
    slacks = {}
    for kind in ("max", "min"):
        lines = [line for line in text.splitlines() if line.startswith(f"worst slack {kind}")]
        if len(lines) != 1:
            raise FlowError(f"{log_path}: {len(lines)} lines of worst {kind} slack, expected one")
        found = re.fullmatch(rf"worst slack {kind} (\S+)", lines[0].strip())
        if not found:
            raise FlowError(f"{log_path}: unreadable line '{lines[0].strip()}'")
        slacks[kind] = number(found.group(1), f"{log_path} worst {kind} slack")
    return slacks["max"], slacks["min"]


def worst(by_corner):
    """The least value and its corner, of a mapping from corner to figure."""
    if not by_corner:
        raise FlowError("no corner was timed")
    corner = min(by_corner, key=lambda name: by_corner[name])
    return corner, by_corner[corner]


# power of the typical session
def total_power_mw(log_path):
    lines = [line for line in session_text(log_path).splitlines() if line.startswith("Total ")]
    if len(lines) != 1:
        raise FlowError(f"{log_path}: {len(lines)} lines of total power, expected one")
    fields = lines[0].split()
    if len(fields) != 6 or not fields[5].endswith("%"):
        raise FlowError(f"{log_path}: unreadable line '{lines[0].strip()}'")
    internal, switching, leakage, total = (number(field, f"{log_path} power")
                                          for field in fields[1:5])
    if total <= 0 or abs(internal + switching + leakage - total) > 0.01 * total:
        raise FlowError(f"{log_path}: total power {fields[4]} W is not the sum of its parts")
    return total * 1e3


# sessions
def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise FlowError("FLOW_HOME is not set")
    return Path(home)


def liberty(corner):
    return flow_home() / "platforms" / PLATFORM / "lib" / LIBERTY[corner]


def design_lines(corner, results):
    return [
        f"read_liberty {liberty(corner)}",
        f"read_verilog {results / TIMED_NETLIST}",
        f"link_design {DESIGN}",
        "set ::clock_tree_built 1",
        f"read_sdc {SDC}",
        f"set_timing_derate -early {DERATE_EARLY}",
        f"set_timing_derate -late {DERATE_LATE}",
        f"read_spef {results / '6_final.spef'}",
    ]


def timing_script(corner, results):
    return "\n".join(design_lines(corner, results) + [
        "report_checks -path_delay max -group_path_count 5 -digits 4",
        "report_checks -path_delay min -group_path_count 5 -digits 4",
        "check_setup -verbose",
        "report_worst_slack -max -digits 4",
        "report_worst_slack -min -digits 4",
    ]) + "\n"


def power_script(results):
    lines = design_lines("typical", results) + [
        f"create_clock -name div -period {POWER_DIVIDED_PERIOD_NS} [get_ports div]",
        "set_propagated_clock [all_clocks]",
        f"set_power_activity -input -activity {ACTIVITY_DEFAULT} -clock clk",
    ]
    for ports, activity in ACTIVITY_PORTS.items():
        lines.append(f"set_power_activity -input_ports [get_ports {{{ports}}}] "
                     f"-activity {activity} -clock clk")
    lines.append("report_power -digits 6")
    return "\n".join(lines) + "\n"


def netlist_script(results):
    return "\n".join([
        f"read_db {results / '6_final.odb'}",
        "set removed {}",
        "foreach lib [[::ord::get_db] getLibs] {",
        "    foreach master [$lib getMasters] {",
        "        set signal 0",
        "        foreach mterm [$master getMTerms] {",
        "            if {[$mterm getSigType] != \"POWER\" && [$mterm getSigType] != \"GROUND\"} {",
        "                set signal 1",
        "            }",
        "        }",
        "        if {!$signal} {",
        "            lappend removed [$master getName]",
        "        }",
        "    }",
        "}",
        f"write_verilog -remove_cells $removed {results / TIMED_NETLIST}",
    ]) + "\n"


def decap_script(results):
    lines = [f"read_db {results / '6_final.odb'}", "set counts [dict create]"]
    lines += [f"dict set counts {cell} 0" for cell in DECAP_CELLS]
    lines += [
        "foreach inst [[[[::ord::get_db] getChip] getBlock] getInsts] {",
        "    set master [[$inst getMaster] getName]",
        "    if {[dict exists $counts $master]} {",
        "        dict incr counts $master",
        "    }",
        "}",
        "dict for {master count} $counts {",
        '    puts "decap $master $count"',
        "}",
    ]
    return "\n".join(lines) + "\n"


def decap_counts(log_path):
    """Placed instances of each decoupling cell, one line each in the session's log."""
    counts = {}
    for line in read_text(log_path).splitlines():
        if not line.startswith("decap "):
            continue
        found = re.fullmatch(r"decap (\S+) (\d+)", line.strip())
        if not found or found.group(1) not in DECAP_CELLS or found.group(1) in counts:
            raise FlowError(f"{log_path}: unreadable line '{line.strip()}'")
        counts[found.group(1)] = int(found.group(2))
    missing = [cell for cell in DECAP_CELLS if cell not in counts]
    if missing:
        raise FlowError(f"{log_path}: no count of {', '.join(missing)}")
    return counts


def placed_decaps(results, work):
    script_path = Path(work) / "decaps.tcl"
    script_path.write_text(decap_script(results))
    log_path = Path(work) / "decaps.log"
    run_logged(["openroad", "-no_init", "-exit", str(script_path)], log_path, work, "OpenROAD (decaps)")
    return decap_counts(log_path)


def write_timed_netlist(results, work):
    script_path = Path(work) / "timed_netlist.tcl"
    script_path.write_text(netlist_script(results))
    run_logged(["openroad", "-no_init", "-exit", str(script_path)], Path(work) / "timed_netlist.log",
               work, "OpenROAD (timed netlist)")
    if not (results / TIMED_NETLIST).is_file():
        raise FlowError(f"OpenROAD wrote no {results / TIMED_NETLIST}")


def run_logged(command, log_path, cwd, what):
    with open(log_path, "w") as log:
        status = subprocess.run(command, cwd=cwd, stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = "\n".join(read_text(log_path).splitlines()[-20:])
        raise FlowError(f"{what} failed with status {status}, see {log_path}\n{tail}")


def run_flow(work):
    for stage in FLOW_STAGES:
        shutil.rmtree(Path(work) / stage, ignore_errors=True)
    # the final report writes the database and parasitics that the bench reads; the GDS merge
    # that the flow's finish adds is not needed
    final_report = stage_folder(work, "logs") / "6_report.log"
    command = ["make", "-f", str(flow_home() / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={CORES}",
               str(final_report)]
    run_logged(command, Path(work) / "flow.log", work, "the flow")


def run_sta(script, name, work):
    script_path = Path(work) / f"{name}.tcl"
    script_path.write_text(script)
    log_path = Path(work) / f"{name}.log"
    run_logged(["sta", "-no_init", "-exit", str(script_path)], log_path, work, f"OpenSTA ({name})")
    return log_path


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    run_flow(work)
    results = stage_folder(work, "results")

    violations = route_violations(stage_folder(work, "logs") / "5_2_route.log",
                                  stage_folder(work, "reports") / "5_route_drc.rpt")

    write_timed_netlist(results, work)
    setup, hold = {}, {}
    for corner in TIMED_CORNERS:
        log_path = run_sta(timing_script(corner, results), f"timing_{corner}", work)
        setup[corner], hold[corner] = worst_slacks(log_path)
        print(f"{corner}: setup slack {setup[corner]:.4f} ns, hold slack {hold[corner]:.4f} ns")
    setup_corner, setup_worst = worst(setup)
    hold_corner, hold_worst = worst(hold)
    print(f"worst setup at {setup_corner}, worst hold at {hold_corner}")

    power = total_power_mw(run_sta(power_script(results), "power_typical", work))
    decaps = placed_decaps(results, work)

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup_worst:.4f}")
    print(f"hold_slack_ns = {hold_worst:.4f}")
    print(f"logic_power_mw = {power:.4f}")
    for cell, count in decaps.items():
        print(f"{cell} = {count}")
    print(f"decap_cells = {sum(decaps.values())}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as failure:
        print(f"flow bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
