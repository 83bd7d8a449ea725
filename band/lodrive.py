import argparse
import csv
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "band"))

from record import RecordError, hertz, read_summary, read_values  # noqa: E402

ROWS = ("gate_pulse_top", "cg_vds")
WHERE = re.compile(r"^(\w+) flo=(\S+) vdd=([0-9.]+)$")


def lodrive_rows(values):
    table = {}
    for (row, where), (value, _) in values.items():
        if row not in ROWS:
            continue
        match = WHERE.match(where)
        if not match:
            raise RecordError(f"cannot read the run '{where}' of {row}")
        corner, lo, supply = match.groups()
        table.setdefault((corner, hertz(lo) / 1e9, float(supply)), {})[row] = value
    for key, figures in table.items():
        missing = [row for row in ROWS if row not in figures]
        if missing:
            raise RecordError(f"no {', '.join(missing)} at {key[0]}, {key[1]:g} GHz, {key[2]:g} V")
    if not table:
        raise RecordError("no gate_pulse_top or cg_vds in the sweep")
    return [(corner, lo, supply, figures["gate_pulse_top"], figures["cg_vds"])
            for (corner, lo, supply), figures in sorted(table.items())]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--sweep", default=str(ROOT / "build" / "band"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "band_lodrive.csv"))
    args = parser.parse_args(argv)
    try:
        commit = read_summary(Path(args.sweep))[1]
        rows = lodrive_rows(read_values(Path(args.sweep) / "headroom"))
    except RecordError as error:
        print(f"lodrive: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w", newline="") as handle:
        handle.write(f"# written by band/lodrive.py from the band sweep of commit {commit}\n")
        writer = csv.writer(handle)
        writer.writerow(["corner", "flo_ghz", "vdd_v", "gate_pulse_top_v", "cg_vds_v"])
        for corner, lo, supply, top, vds in rows:
            writer.writerow([corner, f"{lo:g}", f"{supply:g}", f"{top:.4f}", f"{vds:.4f}"])
    highest = max(rows, key=lambda row: row[3])
    lowest = min(rows, key=lambda row: row[4])
    print(f"highest pulse top {highest[3]:.4f} V at {highest[0]}, {highest[1]:g} GHz, {highest[2]:g} V; "
          f"lowest cg_vds {lowest[4]:.4f} V at {lowest[0]}, {lowest[1]:g} GHz, {lowest[2]:g} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
