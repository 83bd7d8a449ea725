import math
import os
import re
import sys
import warnings

# one BLAS thread, because many runs share the machine and nothing here is a matrix product
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np


class MeasureError(Exception):
    pass


PRINTED = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(.*?)\s*$")


def run_folder(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        raise MeasureError("no run folder: set SIGNOFF_DIR or give the folder as the first argument")
    if not os.path.isdir(folder):
        raise MeasureError(f"run folder {folder} not found")
    return folder


def number(text, name):
    token = text.split()[0] if text.split() else ""
    try:
        value = float(token)
    except ValueError:
        raise MeasureError(f"{name}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} is {token}")
    return value


def bench_kelvin(temperature_c=None):
    # the corner's temperature from signoff unless a test gives one
    if temperature_c is None:
        temperature_c = number(os.environ.get("SIGNOFF_TEMP", ""), "SIGNOFF_TEMP")
    kelvin = temperature_c + 273.15
    if kelvin <= 0:
        raise MeasureError(f"temperature {temperature_c} C is below absolute zero")
    return kelvin


def read_log(folder, names, optional=()):
    path = os.path.join(folder, "run.log")
    try:
        with open(path, errors="replace") as log:
            lines = log.readlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None

    # a name printed twice counts with its last value
    printed = {}
    for line in lines:
        match = PRINTED.match(line)
        if match:
            printed[match.group(1).lower()] = match.group(2)

    values = {}
    for name in [*names, *optional]:
        if name in printed:
            values[name] = number(printed[name], name)
        elif name not in optional:
            raise MeasureError(f"{name} is not printed in {path}")
    return values


DC_NODES = ("rfin", "dcg", "dcs", "out")


def dc_errors(folder):
    names = [f"{node}_{state}_v" for node in DC_NODES for state in ("running", "frozen")]
    log = read_log(folder, names)
    differences = {f"dc_error_{node}_v": log[f"{node}_frozen_v"] - log[f"{node}_running_v"] for node in DC_NODES}
    return {"dc_error_v": max(abs(value) for value in differences.values()), **differences}


def read_rows(path):
    try:
        with open(path) as table:
            header = [column.lower() for column in table.readline().split()]
            with warnings.catch_warnings():
                warnings.simplefilter("ignore")
                rows = np.loadtxt(table, ndmin=2)
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable data ({error})") from None
    return header, rows


def read_table(folder, filename, names):
    path = os.path.join(folder, filename)
    header, rows = read_rows(path)

    if not header or header[0] != "time":
        raise MeasureError(f"{path}: the first column is not time")
    if rows.shape[0] < 2:
        raise MeasureError(f"{path}: no data")
    if rows.shape[1] != len(header):
        raise MeasureError(f"{path}: {rows.shape[1]} columns under {len(header)} names")

    time = rows[:, 0]
    columns = {}
    for name in names:
        found = [index for index, column in enumerate(header) if column in (name, f"v({name})")]
        if not found:
            raise MeasureError(f"{path}: no column {name}")
        columns[name] = rows[:, found[0]]

    for name, values in [("time", time), *columns.items()]:
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{path}: {name} is not finite everywhere")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, columns


def check_window(time, start, stop, frequencies):
    # the window must hold whole periods of every named frequency and lie inside the data
    if stop <= start:
        raise MeasureError("window_stop_s is not after window_start_s")
    for name, frequency in frequencies.items():
        periods = (stop - start) * frequency
        if round(periods) < 1 or abs(periods - round(periods)) > 1e-3:
            raise MeasureError(f"the window holds {periods:.4f} {name} periods, not a whole number")
    slack = 1e-6 * (stop - start)
    if time[0] > start + slack or time[-1] < stop - slack:
        raise MeasureError(f"data from {time[0]:.4g} s to {time[-1]:.4g} s do not cover the window")


def crossings(time, values, level, band=0.0):
    # a pass counts once the signal gets beyond level +- band, so ringing near the level is ignored
    state = np.where(values > level + band, 1, np.where(values < level - band, -1, 0))
    known = np.flatnonzero(state)
    turns = np.flatnonzero(state[known[1:]] != state[known[:-1]])
    rising, falling = [], []
    for before, after in zip(known[turns], known[turns + 1]):
        side = (values[before:after + 1] - level) * state[after]
        index = before + np.flatnonzero(side <= 0)[-1]
        step = values[index + 1] - values[index]
        instant = time[index] + (level - values[index]) / step * (time[index + 1] - time[index])
        (rising if state[after] > 0 else falling).append(instant)
    return np.array(rising), np.array(falling)


def wrap_degrees(angle):
    wrapped = math.remainder(angle, 360.0)
    return 180.0 if wrapped == -180.0 else wrapped


def main(figures, argv=None):
    argv = sys.argv if argv is None else argv
    script = os.path.basename(argv[0]) if argv else "measure"
    try:
        results = figures(run_folder(argv))
        for name, value in results.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} is {value}")
    except MeasureError as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1

    # fixed decimals, so that float dust never prints as a tiny exponent such as 2e-15
    for name, value in results.items():
        text = f"{round(value, 6) + 0.0:.6f}".rstrip("0").rstrip(".")
        print(f"{name} = {text}")
    return 0
