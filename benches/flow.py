"""The decimator through the stock OpenROAD flow (flow/run.sh), then its routed timing at each corner and its route violations."""

import math
import os
import re
import subprocess
from pathlib import Path

from channel_sim import ROOT, BenchError, run_bench

FLOW = ROOT / "flow"
RESULT_PATH = Path("sky130hd/decimator/base")

# One openroad run per corner: the routed design, one corner's Liberty, the committed SDC (with its
# 5% derate), propagated clocks and the SPEF that the flow's final report extracted.
TIMING_TCL = r"""
read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

# every driver with a load must carry the flow's parasitics; unused adder and clkload outputs have none
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
foreach line [split $annotation "\n"] {
    set name [string trim $line]
    if {$name eq "" || [string match "Found *" $name]} {
        continue
    }
    set net [get_nets -quiet -of_objects [get_pins [string map {\[ \\\[ \] \\\]} $name]]]
    if {$net ne "" && $net ne "NULL" && [llength [get_pins -quiet -of_objects $net -filter "direction == input"]]
        + [llength [get_ports -quiet -of_objects $net]] > 0} {
        error "no parasitics on the driver $name"
    }
}

# the SDC must leave no port, clock or endpoint unconstrained
with_output_to_variable setup { check_setup -verbose }
if {[string trim $setup] ne ""} {
    error "check_setup:\n$setup"
}

report_checks -path_delay min_max -group_path_count 5 -fields {slew cap input_pins} -digits 3 \
    > $::env(FLOW_REPORT)
puts "setup_slack_$::env(FLOW_CORNER)_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_$::env(FLOW_CORNER)_ns = [format %.4f [worst_slack -min]]"
"""


def flow_variables(work, names):
    """Values of the flow's make variables, as config.mk and the platform set them."""
    result = subprocess.run(
        ["make", "--no-print-directory", "-f", f"{os.environ['FLOW_HOME']}/Makefile",
         f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}"] + [f"print-{n}" for n in names],
        cwd=work, capture_output=True, text=True)
    if result.returncode:
        raise BenchError(f"make print- failed: {result.stderr.strip()}")
    values = dict(re.findall(r"^(\w+): (.*)$", result.stdout, re.M))
    for name in names:
        if not values.get(name, "").strip():
            raise BenchError(f"the flow sets no {name}")
    return values


def need(path):
    if not path.is_file():
        raise BenchError(f"missing {path}")
    return path


def corner_slacks(run, corner, lib, results):
    env = dict(os.environ, FLOW_LIB=str(need(Path(lib))), FLOW_ODB=str(need(results / "6_final.odb")),
               FLOW_SDC=str(need(FLOW / "constraint.sdc")), FLOW_SPEF=str(need(results / "6_final.spef")),
               FLOW_CORNER=corner, FLOW_REPORT=str(run / f"timing_{corner}.rpt"))
    script = run / "timing.tcl"
    script.write_text(TIMING_TCL)
    result = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", str(script)],
                            cwd=run, env=env, capture_output=True, text=True)
    (run / f"timing_{corner}.log").write_text(result.stdout + result.stderr)
    if result.returncode or re.search(r"^(Error|\[ERROR)", result.stdout + result.stderr, re.M):
        raise BenchError(f"openroad timing at {corner} failed, see timing_{corner}.log")
    slacks = {}
    for check in ("setup", "hold"):
        name = f"{check}_slack_{corner}_ns"
        found = re.findall(rf"^{name} = (\S+)$", result.stdout, re.M)
        if len(found) != 1:
            raise BenchError(f"{name} printed {len(found)} times at {corner}")
        value = float(found[0])
        # OpenSTA gives a huge slack where no path is constrained
        if not math.isfinite(value) or abs(value) > 1e6:
            raise BenchError(f"{name} = {found[0]}: no constrained path")
        slacks[name] = value
    return slacks


def route_violations(reports):
    """Violations in the detailed router's last DRC report (an empty report is a clean route)."""
    text = need(reports / "5_route_drc.rpt").read_text()
    return len(re.findall(r"^\s*violation type:", text, re.M))


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    work = run / "flow"
    log = run / "flow.log"
    with log.open("w") as out:
        result = subprocess.run([str(FLOW / "run.sh"), str(work)], cwd=ROOT, stdout=out,
                                stderr=subprocess.STDOUT)
    if result.returncode:
        raise BenchError(f"flow/run.sh exit {result.returncode}, see {log}")

    libs = flow_variables(work, ["CORNERS", "SLOW_LIB_FILES", "FAST_LIB_FILES"])
    corners = libs["CORNERS"].split()
    if sorted(corners) != ["fast", "slow"]:
        raise BenchError(f"the flow's CORNERS are {corners}, not slow and fast")
    results = work / "results" / RESULT_PATH
    slacks = {}
    for corner in corners:
        lib = libs[f"{corner.upper()}_LIB_FILES"].split()
        if len(lib) != 1:
            raise BenchError(f"{corner}: expected one Liberty file, got {lib}")
        slacks.update(corner_slacks(run, corner, lib[0], results))
    violations = route_violations(work / "reports" / RESULT_PATH)

    print(f"worst_slack_ns = {min(slacks.values()):.4f}")
    for name in ("setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns"):
        print(f"{name} = {slacks[name]:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    run_bench("flow", main)
