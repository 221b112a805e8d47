#!/usr/bin/env python3
# ----------------------------------------------------------------------
# run.py    OpenROAD flow run and timing figures of the logic
# ----------------------------------------------------------------------
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
CONFIG  = ROOT / "flow" / "config.mk"
SDC     = ROOT / "flow" / "esk_ctrl.sdc"
THREADS = 2

# Timing of the routed block
# The final database is timed with its extracted parasitics and the SDC read
# after the tree, one session for both corners.
REPORT = """
define_corners slow fast
read_liberty -corner slow {slow}
read_liberty -corner fast {fast}
read_db {results}/6_final.odb
read_spef {results}/6_final.spef
set ::clock_tree_built 1
source {sdc}
foreach corner {{slow fast}} {{
    puts "flow.setup_slack_${{corner}}_ns = [format %.3f [sta::worst_slack -max -corner $corner]]"
    puts "flow.hold_slack_${{corner}}_ns = [format %.3f [sta::worst_slack -min -corner $corner]]"
}}
set cells 0
set area 0.0
foreach inst [[ord::get_db_block] getInsts] {{
    set master [$inst getMaster]
    if {{[$master getType] ne "CORE" || [regexp {{tapvpwrvgnd|decap|fill}} [$master getName]]}} continue
    incr cells
    set area [expr {{$area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}}]
}}
puts "flow.cells = $cells"
puts "flow.cell_area_um2 = [format %.0f $area]"
foreach corner {{slow fast}} {{
    report_checks -path_delay max -corner $corner -format full_clock_expanded -digits 3
    report_checks -path_delay min -corner $corner -format full_clock_expanded -digits 3
}}
"""


def main():
    work = Path(os.environ.get("FLOW_WORK", ROOT / "build" / "flow")).resolve()
    flow_home = os.environ.get("FLOW_HOME")
    pdk_root = os.environ.get("PDK_ROOT")
    if not flow_home or not pdk_root:
        sys.exit("FLOW_HOME and PDK_ROOT must be set")

    settings = [f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"PROJECT_ROOT={ROOT}",
                f"NUM_CORES={THREADS}"]
    results = work / "results" / "sky130hd" / "esk_ctrl" / "base"
    reports = work / "reports" / "sky130hd" / "esk_ctrl" / "base"

    # Flow
    work.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    with open(work / "flow.log", "w") as log:
        flow = subprocess.run(["make", "-C", flow_home, *settings], stdout=log,
                              stderr=subprocess.STDOUT)
    minutes = (time.monotonic() - start) / 60
    if flow.returncode != 0:
        sys.exit(f"flow failed, see {work / 'flow.log'}")
    print(f"flow.run_time_min = {minutes:.1f}")

    # Router markers
    markers = reports / "5_route_drc.rpt"
    if not markers.exists():
        sys.exit(f"no router report at {markers}")
    print(f"flow.violations = {len(re.findall(r'violation type', markers.read_text()))}")

    # Timing
    liberty = Path(pdk_root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    script = work / "flow_report.tcl"
    script.write_text(REPORT.format(slow=liberty / "sky130_fd_sc_hd__ss_100C_1v60.lib",
                                    fast=liberty / "sky130_fd_sc_hd__ff_n40C_1v95.lib",
                                    results=results, sdc=SDC))
    timing = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, timeout=900)
    (work / "flow_timing.log").write_text(timing.stdout + timing.stderr)
    figures = re.findall(r"^(flow\.\w+) = (-?[\d.]+)$", timing.stdout, re.MULTILINE)
    if timing.returncode != 0 or len(figures) != 6 or "Error" in timing.stdout + timing.stderr:
        sys.exit(f"timing report failed, see {work / 'flow_timing.log'}")
    for name, value in figures:
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
