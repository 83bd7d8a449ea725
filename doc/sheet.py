import argparse
import csv
import math
import re
import sys
import textwrap
import tomllib
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

# measure caps numpy's thread pool, so it loads first
from measure import MeasureError  # noqa: E402
from lophase import PHASES, last_periods  # noqa: E402
import numpy as np  # noqa: E402


class SheetError(Exception):
    pass


Source = namedtuple("Source", "text part", defaults=(None,))

WHOLE = "extracted core and LO generator under the schematic bias and VB_LO loop"

# part is the pending item that a row waits on when it has no pending entry of its own
SOURCES = {
    "conversion_gain_typical": Source(WHOLE),
    "conversion_gain": Source(WHOLE),
    "nf_dsb": Source("schematic frozen core at the running point of the extracted core and LO generator (estimate)"),
    "s11": Source(WHOLE),
    "iq_phase_error": Source(WHOLE),
    "gain_imbalance": Source("extracted core frozen in one phase, pulse levels and widths from the extracted LO generator"),
    "power": Source(WHOLE),
    "startup": Source(WHOLE),
    "model_agreement": Source("model, its blocks from the extracted core, against the whole circuit", "model"),
    "iip3": Source("model", "model"),
    "iip2": Source("model", "model"),
    "divider_start": Source("extracted LO generator"),
    "gate_pulse_top": Source(WHOLE),
    "noise_dc_error": Source("schematic frozen core against the running circuit with the extracted core and LO generator"),
    "s11_dc_error": Source(WHOLE),
    "cg_vds": Source(WHOLE),
    "lo_loop_phase_margin": Source("extracted core frozen in two phases, schematic bias and VB_LO loop"),
    "rf_port_emission": Source(WHOLE),
    "lo_start_top": Source(WHOLE),
}

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
BAND_HEADER = ["corner", "flo_ghz", "frf_ghz", "gain_db", "power_mw", "s11_max_db", "s11_worst_ghz", "status"]
BAND_S11_HEADER = ["corner", "flo_ghz", "f_ghz", "s11_db"]
OUTPUTS = ("table", "model", "gain", "s11", "lo", "spread")
MODEL_FIGURES = (
    ("gain_db", "Conversion gain, model (dB)"),
    ("transistor_gain_db", "Conversion gain, extracted core (dB)"),
    ("gain_error_db", "Model against transistors (dB)"),
    ("iip3_dbm", "IIP3, model (dBm)"),
    ("iip2_dbm", "IIP2, model (dBm)"),
    ("nf_db", "DSB noise figure, model (dB)"),
)
S11_LO_GHZ = 2.4
LO_CORNER = "slow_cold"
LO_PERIODS = 2
SPREAD_LABELS = {"iq_phase_error": "I/Q phase error", "gain_imbalance": "I/Q gain imbalance"}


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise SheetError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise SheetError(f"{where}: {text} is not finite")
    return value


def read_toml(path):
    try:
        with open(path, "rb") as file:
            return tomllib.load(file)
    except OSError as error:
        raise SheetError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise SheetError(f"{path}: {error}") from None


def load_rows(config):
    own = read_toml(config)
    if "include" not in own:
        raise SheetError(f"{config} includes no limits file")
    limits = read_toml(ROOT / own["include"])

    corners = [corner["name"] for corner in limits.get("corner", [])]
    if not corners:
        raise SheetError(f"{own['include']} has no corners")
    rows = [dict(spec, own=False) for spec in limits.get("spec", [])]
    rows += [dict(spec, own=True) for spec in own.get("spec", [])]
    for row in rows:
        if "min" not in row and "max" not in row:
            raise SheetError(f"row {row['name']} has neither min nor max")
    return rows, corners


def read_values(path):
    values = {}
    try:
        with open(path, newline="") as file:
            lines = list(csv.reader(file))
    except OSError as error:
        raise SheetError(f"cannot read {path}: {error.strerror}") from None

    if not lines or [field.strip() for field in lines[0]] != VALUES_HEADER:
        raise SheetError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    for line_number, fields in enumerate(lines[1:], start=2):
        place = f"{path} line {line_number}"
        if len(fields) != len(VALUES_HEADER):
            raise SheetError(f"{place}: {len(fields)} fields, not {len(VALUES_HEADER)}")
        name, where, text, unit, _ = (field.strip() for field in fields)
        if not name or not where:
            raise SheetError(f"{place}: no row name or corner")
        values.setdefault(name, []).append((where, number(text, place), unit))
    return values


def read_pending(path):
    pending = {}
    try:
        with open(path) as file:
            lines = file.readlines()
    except OSError as error:
        raise SheetError(f"cannot read {path}: {error.strerror}") from None

    for line_number, line in enumerate(lines, start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split(maxsplit=1)
        if len(fields) < 2:
            raise SheetError(f"{path} line {line_number}: item {fields[0]} has no reason")
        pending[fields[0]] = fields[1].strip()
    return pending


def check_coverage(row, entries, corners):
    wanted = row.get("corners", corners)
    samples = row.get("samples", 0)
    counts = {}
    for where, _, _ in entries:
        corner = where.split()[0]
        if corner not in wanted:
            raise SheetError(f"row {row['name']} has a value at {where}, outside its corners")
        counts[corner] = counts.get(corner, 0) + 1
    if len({where for where, _, _ in entries}) != len(entries):
        raise SheetError(f"row {row['name']} has two values at one corner or sample")

    # a row with at = {...} runs at every combination of its values at each corner
    points = 1
    for setting in row.get("at", {}).values():
        points *= len(setting) if isinstance(setting, list) else 1
    for corner in wanted:
        count = counts.get(corner, 0)
        if count != max(samples, 1) * points:
            expected = f"{samples} samples" if samples else ("a value" if points == 1 else f"{points} values")
            raise SheetError(f"row {row['name']} has {count} values at {corner}, not {expected}")


def margin(row, value):
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    return min(margins)


def worst(row, entries):
    if not entries:
        raise SheetError(f"row {row['name']} has no values")
    where, value, _ = min(entries, key=lambda entry: margin(row, entry[1]))
    return value, where


def show(value):
    return f"{round(value, 12) + 0.0:.4g}"


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{show(row['min'])} to {show(row['max'])} {unit}".strip()
    if "min" in row:
        return f"at least {show(row['min'])} {unit}".strip()
    return f"at most {show(row['max'])} {unit}".strip()


def escape(text):
    text = re.sub(r"([\\*`|])", r"\\\1", text)
    return re.sub(r"(\w)_(?=\W|$)", r"\1\\_", text)


def table_entries(rows, corners, values, pending, config_name, sources=SOURCES):
    missing = [row["name"] for row in rows if row["name"] not in sources]
    if missing:
        raise SheetError(f"no source given for row {', '.join(missing)}")
    stale = sorted(set(sources) - {row["name"] for row in rows})
    if stale:
        raise SheetError(f"source given for {', '.join(stale)}, which is no row of {config_name}")
    unknown = sorted(set(values) - {row["name"] for row in rows})
    if unknown:
        raise SheetError(f"values of {', '.join(unknown)}, which is no row of {config_name}")

    entries = []
    for row in rows:
        name = row["name"]
        entry = {"row": row, "source": sources[name].text}
        found = values.get(name, [])
        if not found:
            items = [f"{config_name}:spec:{name}", sources[name].part]
            reasons = [pending[item] for item in items if item in pending]
            if not reasons:
                raise SheetError(f"row {name} has no value and is not on the pending list")
            entry.update(value=None, where="", status=f"not measured: {reasons[0]}")
            entries.append(entry)
            continue

        for where, _, unit in found:
            if unit != row.get("unit", ""):
                raise SheetError(f"row {name} at {where} is in '{unit}', not '{row.get('unit', '')}'")
        check_coverage(row, found, corners)
        value, where = worst(row, found)
        status = "met" if margin(row, value) >= 0 else "missed"
        if row.get("stretch"):
            status += " (stretch row, gates nothing)"
        entry.update(value=value, where=where, status=status)
        entries.append(entry)
    return entries


def table_text(entries, run):
    lines = [
        f".. generated by doc/sheet.py from the {run}; do not edit",
        "",
        f".. list-table:: Figures of the {escape(run)}",
        "   :header-rows: 1",
        "   :widths: 14 30 10 8 10 14 14 10",
        "",
    ]
    header = ["Row", "Description", "Limit", "Worst", "Where", "Status", "Source", "Run"]
    table = [header]
    for entry in entries:
        row = entry["row"]
        name = f"``{row['name']}``"
        if row.get("stretch"):
            name += " (stretch)"
        if row["own"]:
            name += " (own row)"
        worst_text = "" if entry["value"] is None else f"{show(entry['value'])} {row.get('unit', '')}".strip()
        table.append([name, escape(row.get("about", "")), limit_text(row), worst_text,
                      escape(entry["where"]), escape(entry["status"]), escape(entry["source"]), escape(run)])

    for cells in table:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}".rstrip() for cell in cells[1:]]
    return "\n".join(lines) + "\n"


# the model bench's own figures, from its command output at each corner
def read_model(run_folder, corners):
    figures = {}
    for corner in corners:
        path = Path(run_folder) / "spec" / "model" / corner / "command.log"
        try:
            lines = path.read_text().splitlines()
        except OSError:
            raise SheetError(f"cannot read {path}") from None
        printed = {}
        for line in lines:
            name, equals, value = line.partition(" = ")
            if equals:
                printed[name.strip()] = value.strip()
        for name, _ in MODEL_FIGURES:
            if name not in printed:
                raise SheetError(f"{path}: {name} is not printed")
            figures[name, corner] = number(printed[name], f"{path}: {name}")
    return figures


def model_text(figures, corners, run):
    lines = [
        f".. generated by doc/sheet.py from the {run}; do not edit",
        "",
        f".. list-table:: Model bench of the {escape(run)}",
        "   :header-rows: 1",
        "",
        "   * - Figure",
    ]
    lines += [f"     - {corner}" for corner in corners]
    for name, label in MODEL_FIGURES:
        lines.append(f"   * - {label}")
        lines += [f"     - {figures[name, corner]:.2f}" for corner in corners]
    return "\n".join(lines) + "\n"


def read_band_file(path, header):
    try:
        with open(path, newline="") as file:
            lines = file.read().splitlines()
    except OSError as error:
        raise SheetError(f"cannot read {path}: {error.strerror}") from None

    if not lines or not lines[0].startswith("#"):
        raise SheetError(f"{path}: the first line is not a comment naming its run")
    comment = lines[0].lstrip("#").strip()
    found = re.search(r"\bfrom (.+?)(;|$)", comment)
    run = found.group(1).strip() if found else comment

    reader = list(csv.reader(lines[1:]))
    if not reader or [field.strip() for field in reader[0]] != header:
        raise SheetError(f"{path}: the header is not {','.join(header)}")
    records = []
    for line_number, fields in enumerate(reader[1:], start=3):
        place = f"{path} line {line_number}"
        if len(fields) != len(header):
            raise SheetError(f"{place}: {len(fields)} fields, not {len(header)}")
        record = {}
        for column, field in zip(header, (field.strip() for field in fields)):
            if column in ("corner", "status"):
                if not field:
                    raise SheetError(f"{place}: no {column}")
                record[column] = field
            else:
                record[column] = number(field, f"{place} {column}")
        records.append(record)
    if not records:
        raise SheetError(f"{path}: no data")
    return run, records


def by_corner(records, corners):
    grouped = {}
    for record in records:
        if record["corner"] not in corners:
            raise SheetError(f"corner {record['corner']} is no corner of the specification")
        grouped.setdefault(record["corner"], []).append(record)
    return {corner: grouped[corner] for corner in corners if corner in grouped}


def read_band(path, corners):
    run, records = read_band_file(path, BAND_HEADER)
    return run, by_corner(records, corners)


def read_band_s11(path, corners):
    run, records = read_band_file(path, BAND_S11_HEADER)
    chosen = [record for record in records if abs(record["flo_ghz"] - S11_LO_GHZ) < 1e-6]
    if not chosen:
        raise SheetError(f"{path}: no S11 curve at LO {S11_LO_GHZ} GHz")
    return run, by_corner(chosen, corners)


def read_pulses(run_folder):
    folder = Path(run_folder) / "spec" / "lophase" / f"{LO_CORNER}_sample_1"
    if not folder.is_dir():
        raise SheetError(f"{folder} not found")
    try:
        period, time, columns = last_periods(str(folder), "lophase.dat", PHASES)
    except MeasureError as error:
        raise SheetError(f"{folder}: {error}") from None

    first = np.searchsorted(time, time[-1] - LO_PERIODS * period)
    return period, time[first:] - time[first], {name: values[first:] for name, values in columns.items()}


def find_row(rows, name):
    for row in rows:
        if row["name"] == name:
            return row
    raise SheetError(f"no row {name} in the configuration")


def sample_values(row, values, corners):
    found = values.get(row["name"], [])
    if not found:
        raise SheetError(f"row {row['name']} has no values")
    check_coverage(row, found, corners)
    return np.array([value for _, value, _ in found])


def figure(title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 8})
    fig = plt.figure(figsize=(6.4, 4.0), dpi=100)
    fig.suptitle("\n".join(textwrap.wrap(title, 95)), fontsize=8.5)
    return fig


def save(fig, path):
    import io

    import matplotlib.pyplot as plt
    from PIL import Image

    # a full-colour png of a line plot runs near 80 kB, and a 256-colour palette keeps it near half of that
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=100, metadata={"Software": None})
    plt.close(fig)
    image = Image.open(buffer).convert("RGB").quantize(colors=256, method=Image.Quantize.MEDIANCUT)
    image.save(path, optimize=True)


def draw_gain(path, band, row):
    run, corners = band
    fig = figure(f"Conversion gain, {WHOLE}, lower of I and Q, IF 20 MHz ({run})")
    axes = fig.add_subplot()
    missed = False
    for corner, records in corners.items():
        records = sorted(records, key=lambda record: record["frf_ghz"])
        frequency = [record["frf_ghz"] for record in records]
        line, = axes.plot(frequency, [record["gain_db"] for record in records], marker="o", markersize=3,
                          label=corner)
        for record in records:
            if record["status"] != "met":
                axes.plot(record["frf_ghz"], record["gain_db"], "x", color="red", markersize=8)
                missed = True
    if missed:
        axes.plot([], [], "x", color="red", label="status not met")
    axes.axhline(row["min"], color="black", linestyle="--", linewidth=1, label=f"limit {show(row['min'])} dB")
    axes.set_xlabel("RF frequency (GHz)")
    axes.set_ylabel("conversion gain (dB)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    fig.tight_layout()
    save(fig, path)


def draw_s11(path, band, row):
    run, corners = band
    fig = figure(f"S11 at the 50-ohm source, LO {S11_LO_GHZ} GHz, {WHOLE} ({run})")
    axes = fig.add_subplot()
    for corner, records in corners.items():
        records = sorted(records, key=lambda record: record["f_ghz"])
        axes.plot([record["f_ghz"] for record in records], [record["s11_db"] for record in records],
                  label=corner)
    axes.axhline(row["max"], color="black", linestyle="--", linewidth=1, label=f"limit {show(row['max'])} dB")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("S11 (dB)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    fig.tight_layout()
    save(fig, path)


def draw_pulses(path, pulses, run):
    period, time, columns = pulses
    fig = figure(f"LO pulses at the switch gates, LO {1e-9 / period:.2f} GHz, {LO_CORNER} sample 1, "
                 f"extracted LO generator into the extracted core, lophase bench, {run}")
    axes = fig.add_subplot()
    for name in PHASES:
        axes.plot(time * 1e12, columns[name], label=name.upper())
    axes.set_xlabel("time (ps)")
    axes.set_ylabel("gate voltage (V)")
    axes.set_xlim(0, LO_PERIODS * period * 1e12)
    bottom = min(values.min() for values in columns.values())
    top = max(values.max() for values in columns.values())
    axes.set_ylim(bottom - 0.05, top + 0.25 * (top - bottom))
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=4, loc="upper center")
    fig.tight_layout()
    save(fig, path)


def draw_spread(path, spread, run):
    fig = figure(f"I/Q phase error (lophase bench) and gain imbalance (imbalance bench) of the "
                 f"{LO_CORNER} mismatch samples, schematic, {run}")
    for index, (row, samples) in enumerate(spread, start=1):
        axes = fig.add_subplot(1, 2, index)
        # the bins reach past the largest sample, so that a sample over the limit is still drawn
        top = max(row["max"], samples.max()) * 1.001
        axes.hist(samples, bins=np.linspace(min(0.0, samples.min()), top, 16), color="tab:blue",
                  edgecolor="white")
        axes.axvline(row["max"], color="black", linestyle="--", linewidth=1,
                     label=f"limit {show(row['max'])} {row['unit']}")
        axes.set_xlim(min(0.0, samples.min()), 1.1 * top)
        axes.set_xlabel(f"{SPREAD_LABELS[row['name']]} ({row['unit']})")
        axes.set_ylabel(f"samples (of {samples.size})")
        axes.grid(alpha=0.3)
        axes.legend(fontsize=7)
    fig.tight_layout()
    save(fig, path)


def arguments(argv):
    parser = argparse.ArgumentParser(prog="doc/sheet.py")
    parser.add_argument("--run-folder", required=True, help="signoff run folder, such as build/signoff/wakiq")
    parser.add_argument("--run", required=True, help="name of the run, such as 'CI run of 67ae01b'")
    parser.add_argument("--band", help="band sweep record (doc/band.csv)")
    parser.add_argument("--band-s11", help="band sweep S11 curves (doc/band_s11.csv)")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--only", default=",".join(OUTPUTS), help=f"comma-separated subset of {','.join(OUTPUTS)}")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "wakiq.toml"))
    parser.add_argument("--pending", default=str(ROOT / "signoff" / "pending"))
    return parser.parse_args(argv)


def generate(argv=None):
    options = arguments(argv)
    chosen = [name.strip() for name in options.only.split(",") if name.strip()]
    unknown = [name for name in chosen if name not in OUTPUTS]
    if unknown or not chosen:
        raise SheetError(f"--only takes names from {','.join(OUTPUTS)}, not '{options.only}'")
    if not Path(options.run_folder).is_dir():
        raise SheetError(f"run folder {options.run_folder} not found")
    for output, option in (("gain", options.band), ("s11", options.band_s11)):
        if output in chosen and not option:
            raise SheetError(f"the {output} plot needs --{'band' if output == 'gain' else 'band-s11'}, "
                             f"or leave it out with --only")

    rows, corners = load_rows(options.config)
    needs_values = {"table", "spread"} & set(chosen)
    values = read_values(Path(options.run_folder) / "spec" / "values.csv") if needs_values else {}

    # read every input before anything is written
    jobs = []
    out = Path(options.out)
    if "table" in chosen:
        entries = table_entries(rows, corners, values, read_pending(options.pending), Path(options.config).stem)
        text = table_text(entries, options.run)
        jobs.append((out / "datasheet_figures.rst", lambda path: path.write_text(text)))
    if "model" in chosen:
        model_figures = read_model(options.run_folder, corners)
        model_rst = model_text(model_figures, corners, options.run)
        jobs.append((out / "datasheet_model.rst", lambda path: path.write_text(model_rst)))
    if "gain" in chosen:
        band, gain_row = read_band(options.band, corners), find_row(rows, "conversion_gain")
        jobs.append((out / "datasheet_gain.png", lambda path: draw_gain(path, band, gain_row)))
    if "s11" in chosen:
        curves, s11_row = read_band_s11(options.band_s11, corners), find_row(rows, "s11")
        jobs.append((out / "datasheet_s11.png", lambda path: draw_s11(path, curves, s11_row)))
    if "lo" in chosen:
        pulses = read_pulses(options.run_folder)
        jobs.append((out / "datasheet_lo_pulses.png", lambda path: draw_pulses(path, pulses, options.run)))
    if "spread" in chosen:
        spread = [(row, sample_values(row, values, corners))
                  for row in (find_row(rows, "iq_phase_error"), find_row(rows, "gain_imbalance"))]
        jobs.append((out / "datasheet_spread.png", lambda path: draw_spread(path, spread, options.run)))

    out.mkdir(parents=True, exist_ok=True)
    for path, write in jobs:
        write(path)
        print(f"wrote {path}")


def main(argv=None):
    try:
        generate(argv)
    except SheetError as error:
        print(f"sheet.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
