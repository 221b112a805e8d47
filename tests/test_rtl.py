# ----------------------------------------------------------------------
# test_rtl.py    Logic testbenches, lint and synthesis
# ----------------------------------------------------------------------
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parents[1]
RTL     = sorted((ROOT / "rtl").glob("*.sv"))
PACKAGE = ROOT / "verif" / "esk_tb_pkg.sv"

# Testbench and the least number of passed checks it must report
BENCHES = {
    "tb_decode": 9,
    "tb_dither": 9,
    "tb_lock":   21,
    "tb_ctrl":   52,
    "tb_reset":  11,
    "tb_loop":   30,
    "tb_band":   18,
    "tb_seq":    54,
}

FINAL_LINE = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed"
    return path


def run(command, timeout=120):
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=timeout)


def simulate(bench, folder):
    image = folder / bench
    build = run([tool("iverilog"), "-g2012", "-Wall", "-s", bench, "-o", str(image),
                 str(PACKAGE), str(ROOT / "verif" / f"{bench}.sv"), *map(str, RTL)])
    assert build.returncode == 0, build.stdout + build.stderr
    assert build.stdout + build.stderr == "", f"iverilog warnings:\n{build.stdout}{build.stderr}"
    result = run([tool("vvp"), "-n", str(image)], timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


# ----------------------------------------------------------------------
# Testbenches
# ----------------------------------------------------------------------
@pytest.mark.parametrize("bench", sorted(BENCHES))
def test_bench(bench, tmp_path):
    log = simulate(bench, tmp_path)
    sys.stdout.write(log)
    counts = FINAL_LINE.findall(log)
    assert counts, f"{bench} printed no final count"
    passed, failed = map(int, counts[-1])
    assert failed == 0, f"{bench}: {failed} checks failed"
    assert passed >= BENCHES[bench], f"{bench}: only {passed} checks ran"
    assert "FAIL" not in log


def test_reset_unknowns(tmp_path):
    log = simulate("tb_reset", tmp_path)
    found = re.search(r"^reset: (\d+) unknown of (\d+) output samples$", log, re.MULTILINE)
    assert found, "reset test printed no unknown count"
    unknown, samples = map(int, found.groups())
    assert samples > 0
    assert unknown == 0


# ----------------------------------------------------------------------
# Lint and synthesis
# ----------------------------------------------------------------------
def test_verilator_lint():
    result = run([tool("verilator"), "--lint-only", "-Wall", "--top-module", "esk_ctrl",
                  *map(str, RTL)])
    assert result.returncode == 0, result.stdout + result.stderr
    assert "%Warning" not in result.stdout + result.stderr
    assert "%Error" not in result.stdout + result.stderr


def test_yosys_synthesis():
    script = f"read_verilog -sv {' '.join(map(str, RTL))}; synth -top esk_ctrl; stat"
    result = run([tool("yosys"), "-p", script], timeout=300)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-4000:]
    assert "ERROR" not in log
    assert not re.search(r"^Latch inferred", log, re.MULTILINE), "synthesis inferred a latch"
    assert not re.search(r"\$_?dlatch", log, re.IGNORECASE), "latch cell in the netlist"
    hierarchy = log[log.rindex("design hierarchy"):]
    cells = int(re.search(r"^\s+(\d+)\s+esk_ctrl$", hierarchy, re.MULTILINE).group(1))
    print(f"yosys generic cells: {cells}")
    assert cells > 1000


def test_loop_constants():
    result = run([sys.executable, str(ROOT / "model" / "loop_filter_design.py")])
    assert result.returncode == 0, result.stdout + result.stderr
    printed = dict(re.findall(r"^(ALPHA_\w+_Q\d+) = (\d+)$", result.stdout, re.MULTILINE))
    source = (ROOT / "rtl" / "esk_pi.sv").read_text()
    for name in ("ALPHA_P_Q16", "ALPHA_I_Q20"):
        carried = re.search(rf"localparam int unsigned {name}\s*=\s*(\d+);", source)
        assert carried, f"{name} missing from rtl/esk_pi.sv"
        assert printed[name] == carried.group(1), f"{name}: script {printed[name]}, RTL {carried.group(1)}"
