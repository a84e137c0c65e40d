import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KLAYOUT_TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
GAP = ROOT / "tests" / "faults" / "ring_gap.patch"


# helpers

def draw(folder, patch=None):
    (folder / "layout").mkdir(parents=True)
    shutil.copy(ROOT / "layout" / "core.py", folder / "layout" / "core.py")
    if patch:
        subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=folder, check=True, capture_output=True, text=True)
    gds = folder / "core.gds"
    env = dict(os.environ, KLAYOUT_PATH=str(KLAYOUT_TECH), CORE_GDS=str(gds))
    subprocess.run(["klayout", "-zz", "-r", "layout/core.py"], cwd=folder, env=env, check=True,
                   capture_output=True, text=True, timeout=300)
    assert gds.is_file()
    return gds


def isolation(gds):
    run_dir = gds.parent / "isolation"
    subprocess.run([sys.executable, str(KLAYOUT_TECH / "tech" / "lvs" / "run_lvs.py"), f"--layout={gds}",
                    "--topcell=core", "--net_only", f"--run_dir={run_dir}"],
                   check=True, capture_output=True, text=True, timeout=300)
    return subprocess.run([sys.executable, str(ROOT / "layout" / "isolation.py"), str(run_dir / "core_extracted.cir")],
                          capture_output=True, text=True, timeout=60)


# drawn core

def test_drawn_core_is_isolated(tmp_path):
    proc = isolation(draw(tmp_path))
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert proc.stdout.count(", isolated") == 2, proc.stdout
    assert "isolation: pass" in proc.stdout


def test_ring_gap_is_caught(tmp_path):
    proc = isolation(draw(tmp_path, GAP))
    assert proc.returncode == 1, proc.stdout + proc.stderr
    assert "on the substrate" in proc.stdout
    assert "isolation: FAIL" in proc.stdout
