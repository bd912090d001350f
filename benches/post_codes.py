"""Figures of a whole-modulator record: the DC mean or the SNDR, and the code the search found.

The deck writes codes.txt with wrdata: d0..d6, done, code0..code3, range.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from scribetune import codes, spectrum  # noqa: E402

COLUMNS = ["d0", "d1", "d2", "d3", "d4", "d5", "d6", "done", "code0", "code1", "code2", "code3", "range"]


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("kind", choices=["dc", "sine"])
    parser.add_argument("--period", type=float, required=True, help="clock period in s")
    parser.add_argument("--skip", type=int, required=True, help="cycles from done to the first code")
    parser.add_argument("--count", type=int, required=True, help="codes in the record")
    parser.add_argument("--ideal", type=float, help="dc: the input in FS")
    parser.add_argument("--band", type=float, help="sine: the signal band in Hz")
    parser.add_argument("--tone", type=float, help="sine: the input frequency in Hz")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args()

    folder = Path(args.folder)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    time, values = codes.read_table(folder / "codes.txt", len(COLUMNS))
    column = {name: values[:, k] for k, name in enumerate(COLUMNS)}
    threshold = vdd / 2

    done = codes.first_rise(time, column["done"], threshold)
    # the code is retimed on the falling edge; read it three quarters into the period
    levels = codes.sample_codes(time, values[:, :7], done, args.period, 0.75, args.skip, args.count, threshold)
    after = np.searchsorted(time, done + args.period)
    code = sum(int(column[f"code{bit}"][after] > threshold) << bit for bit in range(4))
    print(f"search_code = {code}")
    print(f"search_range = {int(column['range'][after] > threshold)}")
    print(f"done_ns = {done * 1e9:.3f}")
    np.savetxt(folder / "levels.txt", levels, fmt="%.6f")

    if args.kind == "dc":
        if args.ideal is None:
            parser.error("dc needs --ideal")
        print(f"mean_error_pct_fs = {codes.mean_error_pct_fs(levels, args.ideal):.4f}")
    else:
        if args.band is None or args.tone is None:
            parser.error("sine needs --band and --tone")
        value = spectrum.sndr_db(levels, 1 / args.period, args.band, args.tone, kind=spectrum.RECORD_WINDOW)
        print(f"sndr_db = {value:.3f}")


if __name__ == "__main__":
    main()
