import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

# measure caps numpy's thread pool, so it loads first
from measure import MeasureError, read_rows as read_columns  # noqa: E402
import numpy as np  # noqa: E402

COMMAND = re.compile(r"^== (\w+): signoff sim (\S+) (\w+) --corner (\S+) --at flo=(\S+)(?: --.*)?\s*$")
COMMIT = re.compile(r"^commit ([0-9a-f]{7,40})( with changes)?\s*$")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# figures of the record and the rows of the specification that carry them
GAIN, POWER, S11, EMISSION = "conversion_gain", "power", "s11", "rf_port_emission"


class RecordError(Exception):
    pass


def hertz(text):
    match = re.fullmatch(r"([0-9]+(?:\.[0-9]*)?(?:e[+-]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f)?", text.strip().lower())
    if not match:
        raise RecordError(f"'{text}' is not a frequency")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def summary_text(sweep):
    path = sweep / "summary.log"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None
    return path, lines


def read_summary(sweep):
    path, lines = summary_text(sweep)

    runs, commit = {}, None
    for line in lines:
        if line.startswith("== "):
            match = COMMAND.match(line)
            if not match:
                raise RecordError(f"{path}: cannot parse the command line '{line}'")
            name, config, bench, corners, lo = match.groups()
            runs[bench] = {"name": name, "bench": bench, "config": config, "corners": corners.split(","), "lo": lo.split(",")}
        elif line.startswith("commit "):
            match = COMMIT.match(line)
            if not match:
                raise RecordError(f"{path}: cannot parse the commit line '{line}'")
            commit = match.group(1) + (" with changes" if match.group(2) else "")

    for bench in ("conversion", "s11"):
        if bench not in runs:
            raise RecordError(f"{path}: no {bench} run")
    if runs["conversion"]["config"] != runs["s11"]["config"]:
        raise RecordError(f"{path}: the conversion and s11 runs use different configurations")
    if commit is None:
        raise RecordError(f"{path}: no commit line, so the sweep did not finish")
    return runs, commit


def read_summary_lines(sweep):
    # run names in the order of the sweep, and its commit, for any sweep of benches/sweep.sh
    path, lines = summary_text(sweep)
    names, commit = [], None
    for line in lines:
        if line.startswith("== "):
            match = re.match(r"^== (\S+): signoff sim ", line)
            if not match:
                raise RecordError(f"{path}: cannot parse the command line '{line}'")
            names.append(match.group(1))
        elif line.startswith("commit "):
            match = COMMIT.match(line)
            if not match:
                raise RecordError(f"{path}: cannot parse the commit line '{line}'")
            commit = match.group(1) + (" with changes" if match.group(2) else "")
    if commit is None:
        raise RecordError(f"{path}: no commit line, so the sweep did not finish")
    return names, commit


def read_rows(config):
    rows, pending = {}, [ROOT / config]
    while pending:
        path = pending.pop()
        try:
            with open(path, "rb") as source:
                data = tomllib.load(source)
        except OSError as error:
            raise RecordError(f"cannot read {path}: {error.strerror}") from None
        except tomllib.TOMLDecodeError as error:
            raise RecordError(f"{path}: {error}") from None
        included = data.get("include", [])
        pending += [ROOT / name for name in ([included] if isinstance(included, str) else included)]
        for row in data.get("spec", []):
            rows[row["name"]] = row
    return rows


def read_values(folder):
    path = folder / "spec" / "values.csv"
    try:
        with open(path, newline="") as table:
            lines = list(csv.reader(table))
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None

    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise RecordError(f"{path}: expected the columns row, where, value, unit, netlist")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != 5:
            raise RecordError(f"{path}, line {number}: cannot parse '{','.join(line)}'")
        row, where, value, unit, _ = line
        try:
            value = float(value)
        except ValueError:
            raise RecordError(f"{path}, line {number}: '{value}' is not a number") from None
        if not math.isfinite(value):
            raise RecordError(f"{path}, line {number}: {row} is {value}")
        values[row, where] = (value, unit)
    return values


def not_measured(log_path, row, where):
    # signoff names a run that gave no value in its log, and leaves the run out of values.csv
    try:
        lines = log_path.read_text().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {log_path}: {error.strerror}") from None
    return any(line.startswith(f"row {row}, not measured:") and f"at {where}," in line for line in lines)


def if_hertz(run_folder):
    path = run_folder / "run.log"
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None
    found = [line for line in lines if re.match(r"^\s*if_hz\s*=", line)]
    if not found:
        raise RecordError(f"{path}: if_hz is not printed")
    try:
        return float(found[-1].split("=", 1)[1])
    except ValueError:
        raise RecordError(f"{path}: cannot parse '{found[-1].strip()}'") from None


def emission_order(run_folder, level):
    # the post step prints which lo harmonic gave the row's figure
    path = run_folder / "post.log"
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None
    printed = dict(line.split("=", 1) for line in lines if "=" in line)
    printed = {name.strip(): value.strip() for name, value in printed.items()}
    try:
        order = float(printed["rf_port_emission_order"])
        printed_level = float(printed["rf_port_emission_dbm"])
    except KeyError as error:
        raise RecordError(f"{path}: {error.args[0]} is not printed") from None
    except ValueError as error:
        raise RecordError(f"{path}: {error}") from None
    if order < 1 or order != int(order):
        raise RecordError(f"{path}: rf_port_emission_order {order:g} is not a harmonic number")
    if abs(printed_level - level) > 1e-3:
        raise RecordError(f"{path} gives {printed_level:.4f} dBm, values.csv gives {level:.4f} dBm")
    return int(order)


def read_curve(run_folder):
    path = run_folder / "s11.dat"
    try:
        header, rows = read_columns(path)
    except MeasureError as error:
        raise RecordError(str(error)) from None

    if [column.lower() for column in header] != ["frequency", "vport", "vport"] or rows.shape[1] != 3:
        raise RecordError(f"{path}: expected columns frequency, vport (real, imaginary)")
    if rows.shape[0] < 2 or not np.all(np.isfinite(rows)):
        raise RecordError(f"{path}: no usable data")

    # the source is 1 v behind 50 ohm, so 0.5 v is incident and s11 = 2 vport - 1
    reflection = np.abs(2 * (rows[:, 1] + 1j * rows[:, 2]) - 1)
    return rows[:, 0], 20 * np.log10(np.maximum(reflection, 1e-10))


def judge(rows, values, corner, where):
    misses = []
    for (name, place), (value, unit) in sorted(values.items()):
        if place != where:
            continue
        if name not in rows:
            raise RecordError(f"values.csv names {name}, which is no row of the configuration")
        row = rows[name]
        if row.get("stretch") or corner not in row.get("corners", [corner]):
            continue
        if "min" in row and value < row["min"]:
            misses.append(f"{name} {value:.4g} {unit} (at least {row['min']:g})")
        if "max" in row and value > row["max"]:
            misses.append(f"{name} {value:.4g} {unit} (at most {row['max']:g})")
    return misses


def figure(sweep, run, values, row, where, failures):
    if (row, where) in values:
        return values[row, where][0]
    log = sweep / f"{run['name']}.log"
    if not_measured(log, row, where):
        failure = f"{run['bench']} not measured (see {log.name})"
        if failure not in failures:
            failures.append(failure)
        return None
    raise RecordError(f"{row} at {where} is missing from {sweep / run['name'] / 'spec' / 'values.csv'}")


def record(sweep):
    runs, commit = read_summary(sweep)
    rows = read_rows(runs["conversion"]["config"])
    folders = {bench: sweep / run["name"] for bench, run in runs.items()}
    for folder in folders.values():
        if not folder.is_dir():
            raise RecordError(f"run folder {folder} not found")
    values = {bench: read_values(folder) for bench, folder in folders.items()}

    table, curves, emissions = [], [], []
    for corner in runs["conversion"]["corners"]:
        for lo in runs["conversion"]["lo"]:
            where = f"{corner} flo={lo}"
            if corner not in runs["s11"]["corners"] or lo not in runs["s11"]["lo"]:
                raise RecordError(f"the s11 run has no {where}")
            run_name = f"{corner}_flo_{lo}"
            failures = []

            gain = figure(sweep, runs["conversion"], values["conversion"], GAIN, where, failures)
            power = figure(sweep, runs["conversion"], values["conversion"], POWER, where, failures)
            s11 = figure(sweep, runs["s11"], values["s11"], S11, where, failures)
            emission = figure(sweep, runs["conversion"], values["conversion"], EMISSION, where, failures)

            rf = None
            if gain is not None:
                rf = hertz(lo) + if_hertz(folders["conversion"] / "spec" / "conversion" / run_name)

            order = None
            if emission is not None:
                order = emission_order(folders["conversion"] / "spec" / "conversion" / run_name, emission)
            emissions.append({"corner": corner, "flo": hertz(lo), "level": emission, "order": order})

            worst = None
            if s11 is not None:
                frequency, curve = read_curve(folders["s11"] / "spec" / "s11" / run_name)
                index = int(np.argmax(curve))
                if abs(curve[index] - s11) > 1e-3:
                    raise RecordError(f"s11.dat at {where} peaks at {curve[index]:.4f} dB, "
                                      f"values.csv gives {s11:.4f} dB")
                worst = frequency[index]
                curves += [(corner, hertz(lo), point, level) for point, level in zip(frequency, curve)]

            failures += judge(rows, values["conversion"], corner, where)
            failures += judge(rows, values["s11"], corner, where)
            table.append({"corner": corner, "flo": hertz(lo), "frf": rf, "gain": gain, "power": power,
                          "s11": s11, "worst": worst, "status": "; ".join(failures) or "met"})
    return commit, table, curves, emissions


def text(value, format, scale=1.0):
    return "" if value is None else format.format(value / scale)


def write(commit, table, curves, emissions, table_path, curves_path, emission_path):
    heading = f"# generated by band/record.py from make band on commit {commit}; do not edit\n"
    with open(table_path, "w", newline="") as output:
        output.write(heading)
        writer = csv.writer(output, lineterminator="\n")
        writer.writerow(["corner", "flo_ghz", "frf_ghz", "gain_db", "power_mw", "s11_max_db", "s11_worst_ghz",
                         "status"])
        for line in table:
            writer.writerow([line["corner"], text(line["flo"], "{:g}", 1e9), text(line["frf"], "{:g}", 1e9),
                             text(line["gain"], "{:.2f}"), text(line["power"], "{:.2f}"), text(line["s11"], "{:.2f}"),
                             text(line["worst"], "{:g}", 1e9), line["status"]])
    with open(curves_path, "w", newline="") as output:
        output.write(heading)
        writer = csv.writer(output, lineterminator="\n")
        writer.writerow(["corner", "flo_ghz", "f_ghz", "s11_db"])
        for corner, lo, point, level in curves:
            writer.writerow([corner, f"{lo / 1e9:g}", f"{point / 1e9:g}", f"{level:.3f}"])
    with open(emission_path, "w", newline="") as output:
        output.write(heading)
        writer = csv.writer(output, lineterminator="\n")
        writer.writerow(["corner", "flo_ghz", "emission_dbm", "harmonic", "emission_ghz"])
        for line in emissions:
            frequency = None if line["order"] is None else line["order"] * line["flo"]
            writer.writerow([line["corner"], text(line["flo"], "{:g}", 1e9), text(line["level"], "{:.2f}"),
                             text(line["order"], "{:g}"), text(frequency, "{:g}", 1e9)])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="record.py")
    parser.add_argument("--sweep", default=str(ROOT / "build" / "band"))
    parser.add_argument("--table", default=str(ROOT / "doc" / "band.csv"))
    parser.add_argument("--curves", default=str(ROOT / "doc" / "band_s11.csv"))
    parser.add_argument("--emission", default=str(ROOT / "doc" / "band_emission.csv"))
    arguments = parser.parse_args(argv)
    try:
        commit, table, curves, emissions = record(Path(arguments.sweep))
    except RecordError as error:
        print(f"record.py: {error}", file=sys.stderr)
        return 1
    write(commit, table, curves, emissions, arguments.table, arguments.curves, arguments.emission)
    return 0


if __name__ == "__main__":
    sys.exit(main())
