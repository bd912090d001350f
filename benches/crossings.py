"""Deck benches at the crossed corners that the specification's ranges allow.

The locked corners pair slow transistors with the low supply and fast ones with the high supply.
signoff sim sets supply and temperature but not the kit's sections, so the two crossings of
passives against transistors are run by rewriting the sections of the deck that signoff wrote
for ss_hi_v and running ngspice on it directly.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/scribetune.toml"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")

# name, locked corner it starts from, --at settings
BY_SIGNOFF = [
    ("ss_hi_v", "ss_cold", ["vdd=1.32"]),
    ("ff_lo_v", "ff_cold", ["vdd=1.08", "temp=105"]),
]

# name, section renames applied to the ss_hi_v deck, supply, temperature
BY_REWRITE = [
    ("ff_rc_wcs", {"mos_ss": "mos_ff", "dio_ss": "dio_ff"}, 1.32, -20),
    ("ss_rc_bcs", {"res_wcs": "res_bcs", "cap_wcs": "cap_bcs", "hbt_wcs": "hbt_bcs"}, 1.08, 105),
]


class CrossingError(Exception):
    pass


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def run_signoff(bench, name, corner, settings):
    """A missed row makes signoff sim exit 1, which is a result here, so the run is judged by its log.
    The next signoff sim empties the folder, so the run is kept under build/crossings."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner]
    for setting in settings:
        command += ["--at", setting]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    folder = ROOT / "build" / "signoff" / f"scribetune.sim.{bench}" / "spec" / bench
    wanted = {setting.split("=")[0]: float(setting.split("=")[1]) for setting in settings}
    for run in folder.glob(f"{corner}_*"):
        parts = run.name[len(corner) + 1:].split("_")
        found = {parts[k]: float(parts[k + 1]) for k in range(0, len(parts) - 1, 2)}
        if found == wanted and (run / "run.log").exists():
            kept = ROOT / "build" / "crossings" / bench / name
            shutil.rmtree(kept, ignore_errors=True)
            shutil.copytree(run, kept)
            return kept, figures((kept / "run.log").read_text())
    raise CrossingError(f"{bench} at {corner} {' '.join(settings)}: no run folder\n{result.stdout[-2000:]}")


def run_rewritten(bench, source, name, renames, vdd, temp):
    target = source.parent / name
    shutil.rmtree(target, ignore_errors=True)
    shutil.copytree(source, target)
    deck = (target / "run.sp").read_text()
    for old, new in renames.items():
        deck, count = re.subn(rf"\b{old}\b", new, deck)
        if count == 0:
            raise CrossingError(f"{bench}: the deck for {name} has no section {old}")
    deck, supply = re.subn(r"^\.param vdd=\S+", f".param vdd={vdd}", deck, flags=re.MULTILINE)
    deck, temperature = re.subn(r"^\.temp \S+", f".temp {temp}", deck, flags=re.MULTILINE)
    if supply == 0 or temperature == 0:
        raise CrossingError(f"{bench}: the deck for {name} sets no vdd or no temp")
    (target / "run.sp").write_text(deck)
    shutil.copy(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", target)
    with open(target / "run.log", "w") as out:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=target, stdout=out, stderr=subprocess.STDOUT,
                                env=dict(os.environ, PDK="ihp-sg13g2"))
    text = (target / "run.log").read_text()
    if result.returncode != 0 or re.search(r"^\s*(error|fatal)", text, re.IGNORECASE | re.MULTILINE):
        raise CrossingError(f"{bench} at {name}: ngspice failed, see {target / 'run.log'}")
    return figures(text)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("benches", nargs="+", help="deck benches of the configuration")
    args = parser.parse_args()

    failed = False
    for bench in args.benches:
        results = {}
        try:
            for name, corner, settings in BY_SIGNOFF:
                folder, results[name] = run_signoff(bench, name, corner, settings)
                if name == "ss_hi_v":
                    source = folder
            for name, renames, vdd, temp in BY_REWRITE:
                results[name] = run_rewritten(bench, source, name, renames, vdd, temp)
        except CrossingError as error:
            print(f"error: {error}", file=sys.stderr)
            failed = True
            continue
        for name, found in results.items():
            if not found:
                print(f"error: {bench} at {name} printed no figure", file=sys.stderr)
                failed = True
            for figure, value in found.items():
                print(f"{bench} {name} {figure} = {value:g}")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
