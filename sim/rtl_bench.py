#!/usr/bin/env python3
# ----------------------------------------------------------------------
# rtl_bench.py    Logic bench: cocotb cases and the reset test
# ----------------------------------------------------------------------
import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import tomllib
from collections import Counter
from concurrent.futures import BrokenExecutor, ProcessPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
for folder in (ROOT, ROOT / "sim", ROOT / "verif"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

from spice_run import SHORT, WORKERS, core_slot, set_priority  # noqa: E402

RTL        = sorted((ROOT / "rtl").glob("*.sv"))
PACKAGE    = ROOT / "verif" / "esk_tb_pkg.sv"
RESET      = ROOT / "verif" / "tb_reset.sv"
TOPLEVEL   = "esk_ctrl"
MODULE     = "rtl_cases"
LIMITS     = ROOT / "signoff" / "eskstepclock.limits.toml"
RESET_ROW  = "logic_reset"
MAX_SHARDS = 4
UNKNOWNS   = re.compile(r"^reset: (\d+) unknown of (\d+) output samples$", re.MULTILINE)

# Shard weights: seconds of the longest cases in a full run on four shards, with every
# other case counted as TYPICAL_SECONDS. They only steer the deal, so a stale value
# costs wall time and never a case.
LONG_CASES = {
    "seq_full_temperature_tt": 312,
    "seq_handover_ss_hot":     127,
    "fine_rail_slow_tt":        52,
    "seq_rail_drift_ff_cold":   41,
}
TYPICAL_SECONDS = 18


class BenchError(RuntimeError):
    pass


def log(text):
    print(text, file=sys.stderr, flush=True)


def tool(name):
    path = shutil.which(name)
    if not path:
        raise BenchError(f"{name} is not installed")
    return path


def cpu_seconds(*who) -> float:
    usages = [resource.getrusage(each) for each in who]
    return sum(usage.ru_utime + usage.ru_stime for usage in usages)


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


def reset_limit() -> int:
    rows = tomllib.loads(LIMITS.read_text()).get("spec", [])
    found = [row for row in rows if row.get("name") == RESET_ROW]
    if len(found) != 1 or "max" not in found[0]:
        raise BenchError(f"no single {RESET_ROW} row with a max in {LIMITS.name}")
    return found[0]["max"]


def reset_only(folder: Path) -> int:
    try:
        limit = reset_limit()
        unknown = reset_unknowns(folder)
    except (BenchError, OSError, subprocess.SubprocessError, tomllib.TOMLDecodeError) as error:
        log(f"reset test failed: {error}")
        return 1
    print(f"reset_unknowns = {unknown}")
    print(f"cpu_s = {cpu_seconds(resource.RUSAGE_CHILDREN):.1f}")

    # Fail above the row's limit, since the fault entry runs this mode as its own test
    if unknown > limit:
        print(f"reset test failed: {unknown} outputs unknown after reset, {RESET_ROW} allows {limit}")
        return 1
    return 0


# ----------------------------------------------------------------------
# cocotb runs
# ----------------------------------------------------------------------
def expected_cases() -> list:
    import rtl_cases
    if not rtl_cases.CASES or len(set(rtl_cases.CASES)) != len(rtl_cases.CASES):
        raise BenchError("case list is empty or names a case twice")
    return list(rtl_cases.CASES)


def run_cocotb(folder: Path, module: str, extra_env: dict, log_name: str, selected=None):
    """Builds the RTL and runs one cocotb module in folder; returns the tests run and failed."""
    from cocotb_tools.runner import get_results, get_runner

    # Match whole test names: cocotb's testcase argument matches any name ending in
    # the one given, so band_gap_ss_hot would also run seq_band_gap_ss_hot.
    exact = None
    if selected:
        exact = rf"^{re.escape(module)}\.({'|'.join(map(re.escape, selected))})$"

    xml = folder / "results.xml"
    xml.unlink(missing_ok=True)
    runner = get_runner("icarus")
    path = os.pathsep.join([str(ROOT), str(ROOT / "verif"), os.environ.get("PYTHONPATH", "")])
    try:
        runner.build(sources=RTL, hdl_toplevel=TOPLEVEL, build_dir=folder / "sim_build",
                     always=True, log_file=folder / "build.log")
        runner.test(test_module=module, hdl_toplevel=TOPLEVEL, build_dir=folder / "sim_build",
                    test_dir=folder, results_xml=str(xml), seed=1, test_filter=exact,
                    extra_env={"PYTHONPATH": path, **extra_env}, log_file=folder / log_name)
    except SystemExit as error:
        raise BenchError(f"cocotb run stopped: {error}") from error
    except RuntimeError as error:
        raise BenchError(f"cocotb run failed: {error}; see {log_name}") from error
    if not xml.exists():
        raise BenchError(f"cocotb left no results; see {log_name}")
    return get_results(xml)


# ----------------------------------------------------------------------
# Shards
# ----------------------------------------------------------------------
@dataclass
class Shard:
    name:   str
    cases:  list
    tests:  int   = 0
    failed: int   = 0
    lines:  list  = field(default_factory=list)
    cpu:    float = 0.0


def shard_count(cases: int, workers: int = WORKERS) -> int:
    return max(1, min(MAX_SHARDS, workers, cases))


def deal(names: list, count: int) -> list:
    """Cases longest first, each to the shard with the least weight so far, ties in list order."""
    weight = {name: LONG_CASES.get(name, TYPICAL_SECONDS) for name in names}
    groups = [[] for _ in range(count)]
    loads = [0] * count
    for name in sorted(names, key=lambda name: -weight[name]):
        lightest = loads.index(min(loads))
        groups[lightest].append(name)
        loads[lightest] += weight[name]
    return groups


def run_shard(folder: Path, cases: list) -> Shard:
    start = cpu_seconds(resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "cases.jsonl"
    results.unlink(missing_ok=True)
    try:
        with core_slot():
            tests, failed = run_cocotb(folder, MODULE, {"RTL_BENCH_RESULTS": str(results)},
                                       "cases.log", cases)
        if not results.exists():
            raise BenchError("cocotb left no results; see cases.log")
        lines = [json.loads(line) for line in results.read_text().splitlines() if line.strip()]
    except BenchError as error:
        raise BenchError(f"{folder.name}: {error}") from error
    cpu = cpu_seconds(resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN) - start
    return Shard(folder.name, cases, tests, failed, lines, cpu)


def merge(names: list, shards: list) -> list:
    """Case lines of every shard in list order, once each case's run is accounted for."""
    for shard in shards:
        found = [line["case"] for line in shard.lines]
        if sorted(found) != sorted(shard.cases):
            raise BenchError(f"{shard.name} ran {found}, not its cases {shard.cases}")
        misses = sum(1 for line in shard.lines if not line["passed"])
        if shard.tests != len(shard.cases) or shard.failed != misses:
            raise BenchError(f"{shard.name}: cocotb counted {shard.tests} tests and "
                             f"{shard.failed} failures, the cases {len(shard.cases)} and {misses}")

    lines = [line for shard in shards for line in shard.lines]
    runs = Counter(line["case"] for line in lines)
    twice = sorted(name for name, count in runs.items() if count > 1)
    missing = [name for name in names if name not in runs]
    unlisted = sorted(set(runs) - set(names))
    if twice or missing or unlisted:
        raise BenchError(f"cases run twice {twice}, not run {missing}, not listed {unlisted}")
    order = {name: index for index, name in enumerate(names)}
    return sorted(lines, key=lambda line: order[line["case"]])


def run_bench(folder: Path, groups: list) -> tuple:
    """Runs the reset test and every shard side by side; returns the unknowns and the shards."""
    with ProcessPoolExecutor(max_workers=len(groups) + 1) as pool:
        reset = pool.submit(reset_unknowns, folder)
        jobs = [pool.submit(run_shard, folder / f"shard{index}", cases)
                for index, cases in enumerate(groups)]
        wait([reset, *jobs])

    # Report every failed job, not only the first
    errors = [job.exception() for job in (reset, *jobs) if job.exception()]
    if errors:
        raise BenchError("\n".join(str(error) for error in errors))
    return reset.result(), [job.result() for job in jobs]


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------
def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Closed-loop logic bench and reset test")
    parser.add_argument("--out", type=Path, help="run folder (default $SIGNOFF_DIR or build/rtl_bench/run)")
    parser.add_argument("--case", action="append", help="run only this case, for debugging")
    parser.add_argument("--reset", action="store_true", help="run only the reset test")
    arguments = parser.parse_args(argv)
    set_priority(SHORT)

    folder = arguments.out or Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "rtl_bench" / "run"))
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if arguments.reset:
        if arguments.case:
            parser.error("--reset runs no case")
        return reset_only(folder)

    try:
        names = expected_cases()
        if arguments.case:
            if not set(arguments.case) <= set(names):
                raise BenchError(f"unknown case in {arguments.case}")
            names = list(dict.fromkeys(arguments.case))
            groups = [names]
        else:
            groups = deal(names, shard_count(len(names)))
        unknown, shards = run_bench(folder, groups)
        lines = merge(names, shards)
    except (BenchError, BrokenExecutor, OSError, subprocess.SubprocessError, ValueError) as error:
        log(f"rtl bench failed: {error}")
        return 1
    cpu = cpu_seconds(resource.RUSAGE_CHILDREN)

    for line in lines:
        figures = ", ".join(f"{key} {value}" for key, value in line["figures"].items())
        verdict = "pass" if line["passed"] else "FAIL"
        reason = f" ({line['reason']})" if line["reason"] else ""
        log(f"{line['case']:<20} {verdict}  {figures}{reason}")

    failures = sum(1 for line in lines if not line["passed"])
    print(f"failures = {failures}")
    print(f"passed = {len(lines) - failures}")
    print(f"reset_unknowns = {unknown}")

    for shard in shards:
        log(f"{shard.name}: {len(shard.cases)} cases, CPU {shard.cpu:.1f} s")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
