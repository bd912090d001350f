"""Whole modulator at +0.5 FS with the mode pin and the bench clock changed in both orders."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from scribetune import codes  # noqa: E402

FAST = 12.5e-9
SLOW = 50e-9
EDGE = 100e-12
DUTY = 0.5
IDEAL = 0.5
WINDOW = 32
SETTLE = 32
COLUMNS = ["d0", "d1", "d2", "d3", "d4", "d5", "d6", "done", "code0", "code1", "code2", "code3", "range"]

# clock segments as (period, cycles); the mode pin moves a quarter period after the edge named
# by its segment and cycle, away from the edges that its synchroniser samples on
CLOCK = [(FAST, 120), (SLOW, 128), (SLOW, 56), (FAST, 112)]
MODE = [(1, 4, 0), (2, 0, 1)]

# each stretch: its name, the change that it starts from (the release of rst_n, then each mode step),
# and the clock segment whose last cycles give the mean
STRETCHES = [("reset", 0, 0), ("to_slow", 1, 1), ("to_fast", 2, 3)]


class BenchError(Exception):
    pass


def edges(clock):
    """Rising-edge times and the period that starts at each."""
    # the first edge comes a fast period after the supply ramp, as in modulator.spice
    times, periods, start = [], [], FAST
    for period, cycles in clock:
        times += [start + k * period for k in range(cycles)]
        periods += [period] * cycles
        start += cycles * period
    return np.array(times), np.array(periods), start


def pwl(name, points):
    pairs = [f"{time * 1e12:.1f}p {level:g}" for time, level in points]
    rows = [" ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8)]
    return f"{name} {name[1:]}_s 0 pwl(" + "\n+ ".join(rows) + ")"


def clock_source(clock, vdd):
    times, periods, _ = edges(clock)
    points = []
    for time, period in zip(times, periods):
        high = time + DUTY * period
        points += [(time, 0), (time + EDGE, vdd), (high, vdd), (high + EDGE, 0)]
    return pwl("vclk", points)


def mode_steps(clock):
    times, periods, _ = edges(clock)
    first = np.cumsum([0] + [cycles for _, cycles in clock])
    return [(times[first[segment] + cycle] + periods[first[segment] + cycle] / 4, level)
            for segment, cycle, level in MODE]


def mode_source(clock, vdd):
    points, level = [(0.0, vdd)], vdd
    for time, fast in mode_steps(clock):
        points += [(time, level), (time + EDGE, fast * vdd)]
        level = fast * vdd
    return pwl("vmode", points)


def project_text(path):
    """A project file with $ROOT filled in and its own includes read in, as signoff does for a deck."""
    text = path.read_text().replace("$ROOT", str(ROOT))
    return re.sub(r"(?im)^\.include\s+(\S+)\s*$", lambda match: project_text(path.parent / match[1]), text)


def deck(env, clock):
    surroundings = project_text(ROOT / "benches" / "modulator.spice")
    for name, line in (("vclk", clock_source(clock, env["vdd"])), ("vmode", mode_source(clock, env["vdd"]))):
        surroundings, count = re.subn(rf"(?m)^{name} .*$", lambda _: line, surroundings)
        if count != 1:
            raise BenchError(f"modulator.spice holds {count} lines for {name}, not one")
    stop = edges(clock)[2]
    saved = " ".join(f"v({name})" for name in COLUMNS)
    return "\n".join([
        "mode_change: whole modulator, mode pin and clock changed in both orders",
        f".include {env['header']}",
        f".include {env['netlist']}",
        project_text(ROOT / "spice" / "scribetune.spice"),
        surroundings,
        "* the whole modulator is too large for reltol 1e-4, so it is relaxed as in dc_fast",
        ".option reltol=2e-3 vntol=1e-5 abstol=1e-10",
        f".param period={FAST} duty={DUTY} fast=1",
        "vinp inp_s 0 {vcm+0.2}",
        "vinn inn_s 0 {vcm-0.2}",
        f".tran {FAST / 100:.4g} {stop:.6g} 0 {FAST / 50:.4g}",
        f".save {saved}",
        ".control",
        "set num_threads=1",
        "run",
        f"wrdata codes.txt {saved}",
        ".endc",
        ".end",
    ]) + "\n"


def simulate(folder, text):
    path = folder / "mode_change.sp"
    path.write_text(text)
    log = folder / "mode_change.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    errors = [line for line in log.read_text().splitlines() if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise BenchError(f"ngspice failed ({result.returncode}): {'; '.join(errors[:3])}, see {log}")


def figures(clock, time, values, vdd):
    column = {name: values[:, k] for k, name in enumerate(COLUMNS)}
    threshold = vdd / 2
    rising, periods, _ = edges(clock)
    first = np.cumsum([0] + [cycles for _, cycles in clock])
    changes = [2.25 * FAST + EDGE / 2] + [step for step, _ in mode_steps(clock)]
    done_high = column["done"] > threshold
    result = {}
    for name, change, segment in STRETCHES:
        start = changes[change]
        after = time > start
        # done stays high from the stretch before until the restart takes it low
        low = np.flatnonzero(after & ~done_high)
        if low.size == 0:
            raise BenchError(f"{name}: done never fell, so the search did not restart")
        done = codes.first_rise(time[low[0]:], column["done"][low[0]:], threshold)
        if done is None:
            raise BenchError(f"{name}: done never rose again")

        # the last cycles of the stretch, read three quarters into each period after the retiming edge
        end = first[segment + 1]
        window = np.arange(end - WINDOW, end)
        if rising[window[0]] < done + SETTLE * periods[window[0]]:
            raise BenchError(f"{name}: done at {done * 1e9:.1f} ns leaves fewer than {SETTLE} cycles before the last "
                             f"{WINDOW}, so the stretch is too short for this search")
        instants = rising[window] + 0.75 * periods[window]
        if instants[-1] > time[-1]:
            raise BenchError(f"{name}: the record ends before the last code of the stretch")
        bits = np.column_stack([np.interp(instants, time, values[:, k]) for k in range(7)])
        levels = codes.level(bits, threshold)

        # the code in use over those cycles
        read = np.searchsorted(time, instants[0])
        code = sum(int(column[f"code{bit}"][read] > threshold) << bit for bit in range(4))

        result |= {
            f"code_{name}": code,
            f"done_cycles_{name}": int(np.sum((rising > start) & (rising <= done))),
            f"range_{name}": int(column["range"][read] > threshold),
            f"mean_error_pct_fs_{name}": codes.mean_error_pct_fs(levels, IDEAL),
        }
    return result


def environment():
    try:
        env = {name: os.environ["SIGNOFF_" + name.upper()] for name in ("header", "netlist", "dir", "vdd")}
    except KeyError as missing:
        raise BenchError(f"{missing} is not set: run this bench through signoff") from None
    env["vdd"] = float(env["vdd"])
    return env


def main():
    try:
        env = environment()
        folder = Path(env["dir"])
        simulate(folder, deck(env, CLOCK))
        time, values = codes.read_table(folder / "codes.txt", len(COLUMNS))
        result = figures(CLOCK, time, values, env["vdd"])
    except (BenchError, ValueError, OSError) as error:
        print(f"mode_change: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
