"""Block benches at the crossed corners that the specification's ranges allow.

The locked corners pair slow transistors with the low supply and fast ones with the high supply.
signoff sim sets supply and temperature but not the kit's sections, so the two crossings of
passives against transistors are run by rewriting the sections of what signoff wrote for
ss_hi_v (a deck bench's run.sp, a command bench's header.spice) and running it again directly,
with signoff's own ngspice start-up file and, for a command, the environment that signoff gives it.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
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
    """Every value printed under each name, in the order printed: a bench may print a figure once
    for each of its cases (startup, once after each supply ramp), and each is a result."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found.setdefault(match.group(1), []).append(float(match.group(2)))
    return found


def run_signoff(bench, name, corner, settings):
    """A missed row makes signoff sim exit 1, which is a result here, so the run is judged by its log.
    The next signoff sim empties the folder, so the run is kept under build/crossings."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0"]
    for setting in settings:
        command += ["--at", setting]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    folder = ROOT / "build" / "signoff" / f"scribetune.sim.{bench}" / "spec" / bench
    wanted = {setting.split("=")[0]: float(setting.split("=")[1]) for setting in settings}
    for run in folder.glob(f"{corner}_*"):
        parts = run.name[len(corner) + 1:].split("_")
        found = {parts[k]: float(parts[k + 1]) for k in range(0, len(parts) - 1, 2)}
        # a deck's output is run.log, a command's command.log
        logs = [log for log in ("run.log", "command.log") if (run / log).exists()]
        if found == wanted and logs:
            kept = ROOT / "build" / "crossings" / bench / name
            shutil.rmtree(kept, ignore_errors=True)
            shutil.copytree(run, kept)
            return kept, figures((kept / logs[0]).read_text())
    raise CrossingError(f"{bench} at {corner} {' '.join(settings)}: no run folder\n{result.stdout[-2000:]}")


def rewrite(text, renames, vdd, temp, what):
    for old, new in renames.items():
        text, count = re.subn(rf"\b{old}\b", new, text)
        if count == 0:
            raise CrossingError(f"{what} has no section {old}")
    text, supply = re.subn(r"^\.param vdd=\S+", f".param vdd={vdd}", text, flags=re.MULTILINE)
    text, temperature = re.subn(r"^\.temp \S+", f".temp {temp}", text, flags=re.MULTILINE)
    if supply == 0 or temperature == 0:
        raise CrossingError(f"{what} sets no vdd or no temp")
    return text


def bench_command(bench):
    """The command of a command bench in the configuration, or None for a deck bench."""
    with open(ROOT / CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    for entry in config.get("bench", []):
        if entry["name"] == bench:
            return entry.get("command")
    raise CrossingError(f"{bench} is not a bench of {CONFIG}")


def signoff_environment(bench, folder, vdd, temp):
    """What signoff gives a run: its ngspice start-up file and, for a command, the corner's values
    and the run's files. The reference parameters are those of every locked corner."""
    header = (folder / "header.spice").read_text() if (folder / "header.spice").exists() else ""
    params = dict(re.findall(r"^\.param (\w+)=(\S+)", header, re.MULTILINE))
    env = {"SPICE_USERINIT_DIR": str(folder.parent / "spice"),
           "PDK": "ihp-sg13g2", "OPENBLAS_NUM_THREADS": "1"}
    env.update({f"SIGNOFF_{name.upper()}": value for name, value in params.items()})
    env.update({"SIGNOFF_VDD": str(vdd), "SIGNOFF_TEMP": str(temp), "SIGNOFF_DIR": str(folder),
                "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_HEADER": str(folder / "header.spice")})
    return env


def run_rewritten(bench, source, name, renames, vdd, temp):
    target = source.parent / name
    shutil.rmtree(target, ignore_errors=True)
    command = bench_command(bench)
    if command is None:
        shutil.copytree(source, target)
        deck = target / "run.sp"
        deck.write_text(rewrite(deck.read_text(), renames, vdd, temp, f"{bench}: the deck for {name}"))
        argv = ["ngspice", "-b", "run.sp"]
        cwd = target
    else:
        # a command writes its own decks: keep only the cells and the header that it includes
        target.mkdir(parents=True)
        shutil.copy(source / "cells.spice", target)
        header = (source / "header.spice").read_text()
        (target / "header.spice").write_text(rewrite(header, renames, vdd, temp, f"{bench}: the header for {name}"))
        argv = ["bash", "-e", "-o", "pipefail", "-c", command]
        cwd = ROOT
    env = dict(os.environ, **signoff_environment(bench, target, vdd, temp))
    with open(target / "run.log", "w") as out:
        result = subprocess.run(argv, cwd=cwd, stdout=out, stderr=subprocess.STDOUT, env=env)
    text = (target / "run.log").read_text()
    if result.returncode != 0 or re.search(r"^\s*(error|fatal)", text, re.IGNORECASE | re.MULTILINE):
        raise CrossingError(f"{bench} at {name}: the run failed, see {target / 'run.log'}")
    return figures(text)


def crossings(bench):
    """Figures of one bench at each crossing. ss_hi_v comes first, since the two rewritten runs start
    from its files; ff_lo_v and those two then run side by side, a core each."""
    folder, ss_hi_v = run_signoff(bench, "ss_hi_v", *BY_SIGNOFF[0][1:])
    # the next signoff sim of this bench empties its folder, start-up file included
    spice = folder.parent / "spice"
    shutil.rmtree(spice, ignore_errors=True)
    shutil.copytree(ROOT / "build" / "signoff" / f"scribetune.sim.{bench}" / "spice", spice)
    with ThreadPoolExecutor(max_workers=1 + len(BY_REWRITE)) as pool:
        rest = {name: pool.submit(lambda *args: run_signoff(*args)[1], bench, name, corner, settings)
                for name, corner, settings in BY_SIGNOFF[1:]}
        rest.update({name: pool.submit(run_rewritten, bench, folder, name, renames, vdd, temp)
                     for name, renames, vdd, temp in BY_REWRITE})
        results = {"ss_hi_v": ss_hi_v}
        errors = []
        for name, future in rest.items():
            try:
                found = future.result()
            except CrossingError as error:
                errors.append(str(error))
                continue
            results[name] = found
    return results, errors


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("benches", nargs="+", help="deck or command benches of the configuration")
    parser.add_argument("-j", "--jobs", type=int, default=1, help="benches run side by side, each taking up to four cores")
    args = parser.parse_args()

    failed = False
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        runs = {bench: pool.submit(crossings, bench) for bench in args.benches}
    for bench, future in runs.items():
        try:
            results, errors = future.result()
        except CrossingError as error:
            results, errors = {}, [str(error)]
        for error in errors:
            print(f"error: {error}", file=sys.stderr)
            failed = True
        for name, found in results.items():
            if not found:
                print(f"error: {bench} at {name} printed no figure", file=sys.stderr)
                failed = True
            for figure, values in found.items():
                print(f"{bench} {name} {figure} = {', '.join(f'{value:g}' for value in values)}")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
