#!/usr/bin/env python3
# ----------------------------------------------------------------------
# rtl_bench.py    Logic bench: cocotb cases and the reset test
# ----------------------------------------------------------------------
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
for folder in (ROOT, ROOT / "verif"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

RTL       = sorted((ROOT / "rtl").glob("*.sv"))
PACKAGE   = ROOT / "verif" / "esk_tb_pkg.sv"
RESET     = ROOT / "verif" / "tb_reset.sv"
TOPLEVEL  = "esk_ctrl"
MODULE    = "rtl_cases"
UNKNOWNS  = re.compile(r"^reset: (\d+) unknown of (\d+) output samples$", re.MULTILINE)


class BenchError(RuntimeError):
    pass


def log(text):
    print(text, file=sys.stderr, flush=True)


def tool(name):
    path = shutil.which(name)
    if not path:
        raise BenchError(f"{name} is not installed")
    return path


# ----------------------------------------------------------------------
# Reset test
# ----------------------------------------------------------------------
def reset_unknowns(folder: Path) -> int:
    image = folder / "tb_reset.vvp"
    build = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-s", "tb_reset", "-o", str(image),
                            str(PACKAGE), str(RESET), *map(str, RTL)],
                           cwd=ROOT, capture_output=True, text=True, timeout=300)
    if build.returncode != 0 or build.stdout + build.stderr:
        raise BenchError(f"tb_reset build failed or warned:\n{build.stdout}{build.stderr}")
    result = subprocess.run([tool("vvp"), "-n", str(image)], cwd=ROOT, capture_output=True,
                            text=True, timeout=300)
    (folder / "tb_reset.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"tb_reset exited with {result.returncode}")
    found = UNKNOWNS.findall(result.stdout)
    if len(found) != 1:
        raise BenchError("tb_reset printed no single unknown count")
    unknown, samples = map(int, found[0])
    if samples == 0:
        raise BenchError("tb_reset sampled no outputs")
    log(f"reset: {unknown} unknown of {samples} output samples")
    return unknown


# ----------------------------------------------------------------------
# cocotb cases
# ----------------------------------------------------------------------
def expected_cases() -> list:
    import rtl_cases
    if not rtl_cases.CASES or len(set(rtl_cases.CASES)) != len(rtl_cases.CASES):
        raise BenchError("case list is empty or names a case twice")
    return list(rtl_cases.CASES)


def run_cocotb(folder: Path, module: str, extra_env: dict, log_name: str, selected=None):
    """Builds the RTL and runs one cocotb module in folder; returns the tests run and failed."""
    from cocotb_tools.runner import get_results, get_runner

    xml = folder / "results.xml"
    xml.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=RTL, hdl_toplevel=TOPLEVEL, build_dir=folder / "sim_build",
                 always=True, log_file=folder / "build.log")
    path = os.pathsep.join([str(ROOT), str(ROOT / "verif"), os.environ.get("PYTHONPATH", "")])
    try:
        runner.test(test_module=module, hdl_toplevel=TOPLEVEL, build_dir=folder / "sim_build",
                    test_dir=folder, results_xml=str(xml), seed=1, testcase=selected,
                    extra_env={"PYTHONPATH": path, **extra_env}, log_file=folder / log_name)
    except SystemExit as error:
        raise BenchError(f"cocotb run stopped: {error}") from error
    if not xml.exists():
        raise BenchError(f"cocotb left no results; see {log_name}")
    return get_results(xml)


def run_cases(folder: Path, names, selected=None) -> list:
    results = folder / "cases.jsonl"
    results.unlink(missing_ok=True)
    total, failed = run_cocotb(folder, MODULE, {"RTL_BENCH_RESULTS": str(results)}, "cases.log",
                               selected)
    if not results.exists():
        raise BenchError("cocotb left no results; see cases.log")

    lines = [json.loads(line) for line in results.read_text().splitlines() if line.strip()]
    found = [line["case"] for line in lines]
    wanted = list(selected) if selected else names
    if sorted(found) != sorted(wanted):
        raise BenchError(f"cases run {found} differ from the cases listed {wanted}")
    misses = sum(1 for line in lines if not line["passed"])
    if total != len(wanted) or failed != misses:
        raise BenchError(f"cocotb counted {total} tests and {failed} failures, the cases "
                         f"{len(wanted)} and {misses}")
    return lines


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------
def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Closed-loop logic bench and reset test")
    parser.add_argument("--out", type=Path, help="run folder (default $SIGNOFF_DIR or build/rtl_bench/run)")
    parser.add_argument("--case", action="append", help="run only this case, for debugging")
    arguments = parser.parse_args(argv)

    folder = arguments.out or Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "rtl_bench" / "run"))
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        names = expected_cases()
        if arguments.case and not set(arguments.case) <= set(names):
            raise BenchError(f"unknown case in {arguments.case}")
        unknown = reset_unknowns(folder)
        lines = run_cases(folder, names, arguments.case)
    except (BenchError, OSError, subprocess.SubprocessError, ValueError) as error:
        log(f"rtl bench failed: {error}")
        return 1

    for line in lines:
        figures = ", ".join(f"{key} {value}" for key, value in line["figures"].items())
        verdict = "pass" if line["passed"] else "FAIL"
        reason = f" ({line['reason']})" if line["reason"] else ""
        log(f"{line['case']:<20} {verdict}  {figures}{reason}")

    failures = sum(1 for line in lines if not line["passed"])
    print(f"failures = {failures}")
    print(f"passed = {len(lines) - failures}")
    print(f"reset_unknowns = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
