import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_search_ends_in_icarus(tmp_path):
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    assert iverilog and vvp, "Icarus Verilog (iverilog, vvp) is not on PATH"

    image = tmp_path / "tune_sar_ends"
    subprocess.run([iverilog, "-g2012", "-o", str(image), str(ROOT / "tests/cases/tune_sar_ends.sv"),
                    str(ROOT / "rtl/tune_sar.sv")], check=True)
    run = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True)

    assert run.returncode == 0, run.stdout + run.stderr
    assert "tune_sar_ends: all passed" in run.stdout, run.stdout
    assert run.stdout.count("pass target") == 6, run.stdout
