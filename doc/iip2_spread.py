import argparse
import csv
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

# measure caps numpy's thread pool, so it loads first
from measure import MeasureError, read_log, read_table  # noqa: E402
import model  # noqa: E402

PHASES = model.PHASES
COLUMNS = [f"lo_{name}" for name in PHASES]


def read_parameters(path):
    values = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    for line in lines:
        words = line.split()
        if len(words) != 2:
            raise MeasureError(f"{path}: unparsed line '{line}'")
        try:
            values[words[0]] = float(words[1])
        except ValueError:
            raise MeasureError(f"{path}: '{words[1]}' is not a number") from None
    for name in PHASES:
        for part in ("start", "width"):
            if f"window_{part}_{name}_s" not in values:
                raise MeasureError(f"{path}: no window_{part}_{name}_s")
    return values


def sample_windows(folder):
    period = read_log(folder, ["lo_period_ps"])["lo_period_ps"] * 1e-12
    if abs(period * model.LO_HZ - 1) > 1e-4:
        raise MeasureError(f"{folder}: the lo period is not the model's")
    time, columns = read_table(folder, "lophase.dat", COLUMNS)
    last = time >= time[-1] - 4 * period
    return model.windows(time[last], {name: columns[f"lo_{name}"][last] for name in PHASES}, period)


def with_windows(values, starts, widths):
    changed = dict(values)
    for name in PHASES:
        changed[f"window_start_{name}_s"] = starts[name]
        changed[f"window_width_{name}_s"] = widths[name]
    return changed


def iip2(values, folder, name):
    path = os.path.join(folder, f"{name}_params.txt")
    model.write_parameters(path, values)
    levels = {}
    for power in model.TWO_TONE_DBM:
        amplitude = 2 * model.incident(power)
        runs = [model.run_model(path, folder, f"{name}_{power:g}_{phase}", model.TWO_TONE_HZ[0], amplitude,
                                model.TWO_TONE_HZ[1], amplitude, phase)[0] for phase in (0, 180)]
        even = {harmonic: (runs[0][harmonic][0] + runs[1][harmonic][0]) / 2 for harmonic in (1, 2)}
        odd = {harmonic: (runs[0][harmonic][0] - runs[1][harmonic][0]) / 2 for harmonic in (1, 2)}
        levels[power] = (math.sqrt(abs(even[1]) * abs(odd[2])), abs(odd[1]))
    low = model.TWO_TONE_DBM[0]
    return model.intercept(low, levels[low][0], levels[low][1], 2)


def samples(lophase_run):
    found = sorted(Path(lophase_run).glob("*_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not found:
        raise MeasureError(f"no sample folders in {lophase_run}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--model-params", required=True, help="model_params.txt of a model bench run")
    parser.add_argument("--lophase-run", required=True, help="folder of the lophase samples of the same corner")
    parser.add_argument("--work", required=True, help="scratch folder for the model runs")
    parser.add_argument("--out", required=True, help="csv record")
    parser.add_argument("--run", required=True, help="the runs that made the inputs, for the record's first line")
    args = parser.parse_args(argv)
    try:
        base = read_parameters(args.model_params)
        os.makedirs(args.work, exist_ok=True)
        rows = [("systematic", *(base[f"window_width_{name}_s"] * 1e12 for name in PHASES),
                 iip2(base, args.work, "systematic"))]
        for folder in samples(args.lophase_run):
            starts, widths = sample_windows(folder)
            name = folder.name.rsplit("_", 2)[-1]
            rows.append((f"sample {name}", *(widths[phase] * 1e12 for phase in PHASES),
                         iip2(with_windows(base, starts, widths), args.work, f"sample_{name}")))
    except MeasureError as error:
        print(f"iip2_spread: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w", newline="") as handle:
        handle.write(f"# written by doc/iip2_spread.py from {args.run}\n")
        writer = csv.writer(handle)
        writer.writerow(["case", *(f"window_{name}_ps" for name in PHASES), "iip2_dbm"])
        for row in rows:
            writer.writerow([row[0], *(f"{value:.3f}" for value in row[1:])])
    lowest = min(rows[1:], key=lambda row: row[-1])
    print(f"systematic {rows[0][-1]:.2f} dBm, lowest sample {lowest[-1]:.2f} dBm ({lowest[0]}), "
          f"{len(rows) - 1} samples")
    return 0


if __name__ == "__main__":
    sys.exit(main())
