"""Usage: python3 benches/master_trials.py RC_TUNE_RUN_FOLDER ..."""

import re
import subprocess
import sys
import tempfile
from pathlib import Path


ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from scribetune import codes  # noqa: E402
from scribetune.rcerror import rc_error_pct, rc_product  # noqa: E402
from scribetune.trials import loss_pct, master_trials, threshold_range  # noqa: E402

MODES = {"fast": 12.5e-9, "slow": 50e-9}
# fixed units of a slave array and of a master array, which sits half a step low
FIXED_UNITS = {"fast": (21.0, 20.5), "slow": (84.0, 82.0)}
STEP_UNITS = {"fast": 1.0, "slow": 4.0}
TAPS = {"fast": "tfast", "slow": "tslow"}


def slave(folder, mode, period):
    """Code of the tuned slave and its R1·C1 error in %, read as rc_tune reads them."""
    title = (folder / f"slave_{mode}.sp").read_text().splitlines()[0]
    code = int(re.search(r"codes (\d+) and", title).group(1))
    time, values = codes.read_table(folder / f"slave_{mode}.txt", 4)
    step = 11 * period
    product = rc_product(time, values[:, 0], values[:, 1], (step + 0.2 * period, step + 1.2 * period))
    return code, rc_error_pct(product, period)


def parameters(header):
    text = header.read_text()
    return {name: float(re.search(rf"^\.param {name}=(\S+)", text, re.MULTILINE).group(1))
            for name in ("vdd", "vrefp", "vrefn")}


def tap(folder):
    """Divider tap at the run's corner, from the divider's own devices in master_rc."""
    cells = (folder / "cells.spice").read_text()
    body = re.search(r"^\.subckt master_rc\s.*?^\.ends", cells, re.MULTILINE | re.IGNORECASE | re.DOTALL).group(0)
    devices = [line for line in body.splitlines() if line.split() and line.split()[0].startswith("XRD")]
    # cells before the trim taps of each mode have one tap, vth
    nodes = TAPS if any(TAPS["fast"] in line.split() for line in devices) else {mode: "vth" for mode in TAPS}
    # the mismatch draw of a deck this small is not the run's own, so the tap is taken without it
    header = re.sub(r"_mismatch\b", "", (folder / "header.spice").read_text())
    deck = "\n".join([
        "divider tap",
        header,
        f".include {folder / 'cells.spice'}",
        "vrefp vrefp 0 {vrefp}",
        "vrefn vrefn 0 {vrefn}",
        "vss vss 0 0",
        *devices,
        ".control",
        "op",
        *[f"echo tap {mode} $&v({node})" for mode, node in nodes.items()],
        ".endc",
        ".end",
    ]) + "\n"
    with tempfile.TemporaryDirectory() as work:
        spiceinit = folder.parents[2] / "spice" / ".spiceinit"
        if spiceinit.is_file():
            (Path(work) / ".spiceinit").write_text(spiceinit.read_text())
        (Path(work) / "tap.sp").write_text(deck)
        out = subprocess.run(["ngspice", "-b", "tap.sp"], cwd=work, capture_output=True, text=True).stdout
    taps = {mode: float(value) for mode, value in re.findall(r"^tap (\w+) (\S+)", out, re.MULTILINE)}
    if set(taps) != set(TAPS):
        raise ValueError(f"{folder}: no tap voltages from the divider deck")
    return taps


def trials(folder, mode, period, params):
    time, values = codes.read_table(folder / f"search_{mode}.txt", 9)
    return master_trials(time, values, period, params["vdd"])


def main(folders):
    for name in folders:
        folder = Path(name)
        params = parameters(folder / "header.spice")
        taps = tap(folder)
        nominal = (params["vrefp"] - params["vrefn"]) / 3
        print(f"{folder.name}: " + ", ".join(f"{mode} tap {vt * 1e3:.2f} mV, {(1 - vt / nominal) * 100:.2f} % below "
                                             "(vrefp - vrefn)/3" for mode, vt in taps.items()))
        for mode, period in MODES.items():
            vt = taps[mode]
            code, error = slave(folder, mode, period)
            slave_fixed, master_fixed = FIXED_UNITS[mode]
            unit_rc = period * (1 + error / 100) / (slave_fixed + STEP_UNITS[mode] * code)
            rows = trials(folder, mode, period, params)
            for edge, trial, rise, decision in rows:
                # rise that the slave's R1·C1 predicts on the master's array at the trial's code
                predicted = nominal * period / (unit_rc * (master_fixed + STEP_UNITS[mode] * trial))
                wrong = decision != int(rise > vt)
                print(f"  {mode} t={edge * 1e9:8.1f} ns code {trial:2d}  rise {rise * 1e3:7.2f} mV  "
                      f"predicted {predicted * 1e3:7.2f} mV  loss {loss_pct(rise, predicted):+.2f} %  "
                      f"cmp {decision}  rise - tap {(rise - vt) * 1e3:+6.2f} mV{'  WRONG' if wrong else ''}")
            low, high = threshold_range(rows, vt)
            print(f"  {mode}: code {code}, slave error {error:+.2f} %, the comparator's own threshold lies "
                  f"{low * 1e3:+.2f} to {high * 1e3:+.2f} mV from the tap")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
