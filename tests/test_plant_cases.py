# ----------------------------------------------------------------------
# test_plant_cases.py    Corner plants written from a sign-off run
# ----------------------------------------------------------------------
import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sim"))

from plant_cases import CORNERS, main  # noqa: E402

from model.gain import gain_preset  # noqa: E402
from model.plant import load_corners  # noqa: E402


def fake_run(clone, drop=None):
    spec = clone / "build" / "signoff" / "eskstepclock" / "spec"
    lines = ["row,where,value,unit,netlist"]
    for corner in CORNERS:
        lines += [f"dco_low,{corner},2.95,GHz,schematic", f"dco_high,{corner},3.45,GHz,schematic",
                  f"dco_overlap,{corner},35.0,%,schematic"]
        for bench, text in (("tdc", "mean_step_ps = 7.2\ndither_lsb_ps = 0.79\n"),
                            ("loop", "preset_fine_step_hz = 128000\npreset_tdc_step_s = 7.21e-12\n"
                                     f"gain_preset = {gain_preset(128e3, 7.21e-12, 3.2e9, 1e-8).register}\n")):
            folder = spec / bench / corner
            folder.mkdir(parents=True)
            (folder / "command.log").write_text(text if drop != bench else "")
        folder = spec / "model" / corner
        folder.mkdir(parents=True)
        thresholds = [(code - 15.5) * 7.2e-12 for code in range(32)]
        (folder / "plant.json").write_text(json.dumps({"tdc": {"thresholds_s": thresholds}}))
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    subprocess.run(["git", "init", "-q", str(clone)], check=True)
    subprocess.run(["git", "-C", str(clone), "-c", "user.name=t", "-c", "user.email=t@t",
                    "commit", "-q", "--allow-empty", "-m", "run"], check=True)


def test_writes_both_files_from_a_run(tmp_path):
    clone = tmp_path / "clone"
    fake_run(clone)
    out = tmp_path / "cases"
    assert main([str(clone), "--out", str(out)]) == 0

    corners = load_corners(out / "corner_plants.json")
    assert corners["tt"].highest == 3.45e9
    assert abs(corners["ss_hot"].centre_code_width - 7.2e-12) < 1e-18
    steps = json.loads((out / "plant_steps.json").read_text())
    tt = steps["corners"]["tt"]
    assert gain_preset(tt["fine_step_hz"], tt["tdc_step_s"], 3.2e9, 1e-8).register == tt["gain_register"]
    assert "CI run at" in steps["source"]


def test_missing_figure_fails(tmp_path):
    clone = tmp_path / "clone"
    fake_run(clone, drop="loop")
    assert main([str(clone), "--out", str(tmp_path / "cases")]) == 1
    assert not (tmp_path / "cases" / "plant_steps.json").exists()
