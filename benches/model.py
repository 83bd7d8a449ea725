import cmath
import math
import os
import re
import subprocess
import sys

from lowindows import handover_windows
from measure import MeasureError, read_log, read_rows, read_table
import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "build", "model", "tb_wakiq")

LO_HZ = 2.4e9
IF_HZ = 20e6
SOURCE_OHM = 50.0
BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
PHASES = ("ip", "qp", "in", "qn")

# the model steps 400 times an lo period, so one if period is exactly 48000 steps
STEP_S = 1.0 / (LO_HZ * 400)
SETTLE_S = 10e-9
GAIN_DBM = -40.0
TWO_TONE_HZ = (2.42e9, 2.44e9)
TWO_TONE_DBM = (-30.0, -20.0)
NOISE_SEGMENTS = 200
NOISE_SEED = 1

GM_SPAN_V = 0.08
GM_ORDER = 5

FAILED = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|timestep too small|"
                    r"no such command|is not a valid .* line, ignored|^undefined parameter|unable to open input file|"
                    r"^too (few|many) parameters for subcircuit|measure .*failed|failed!", re.I)


# power and intercept arithmetic
def dbm(incident_v):
    if incident_v <= 0:
        raise MeasureError("an incident amplitude must be positive")
    return 10 * math.log10(incident_v**2 / (2 * SOURCE_OHM) / 1e-3)


def incident(power_dbm):
    return math.sqrt(2 * SOURCE_OHM * 1e-3 * 10 ** (power_dbm / 10))


def gain_db(output_v, incident_v):
    if output_v <= 0 or incident_v <= 0:
        raise MeasureError("a gain needs a positive output and input")
    return 20 * math.log10(output_v / incident_v)


def intercept(input_dbm, fundamental_v, spur_v, order):
    if order < 2:
        raise MeasureError("an intercept needs an order of 2 or more")
    if fundamental_v <= 0 or spur_v <= 0:
        raise MeasureError("an intercept needs a fundamental and a spur above zero")
    return input_dbm + 20 * math.log10(fundamental_v / spur_v) / (order - 1)


def slope(low_dbm, high_dbm, low_v, high_v):
    if high_dbm <= low_dbm or low_v <= 0 or high_v <= 0:
        raise MeasureError("a slope needs two rising input levels and outputs above zero")
    return 20 * math.log10(high_v / low_v) / (high_dbm - low_dbm)


def difference(model_db, transistor_db):
    return abs(model_db - transistor_db)


# lo windows: each opens where its gate overtakes the previous phase's and closes where the next overtakes it
def windows(time, columns, period):
    if len(columns) != 4:
        raise MeasureError("four lo phases are needed, in the order ip qp in qn")
    starts, widths = handover_windows(time, columns, period, 1)
    total = sum(widths.values())
    if abs(total - period) > 1e-3 * period:
        raise MeasureError(f"the windows add up to {total / period:.4f} lo periods")
    return starts, widths


# polynomial of a transfer about its running point, coefficients of v, v^2 and v^3
def polynomial(v, current, span=GM_SPAN_V, order=GM_ORDER):
    inside = np.abs(v) <= span + 1e-12
    if np.count_nonzero(inside) < order + 3:
        raise MeasureError("too few transfer points inside the fitting span")
    if not np.any(np.isclose(v[inside], 0.0, atol=1e-9)):
        raise MeasureError("the transfer has no point at its running level")
    fit = np.polynomial.polynomial.polyfit(v[inside], current[inside], order)
    return fit[1], fit[2], fit[3]


# one pole and a delay that give a measured complex ratio at one frequency
def pole_and_delay(ratio, frequency):
    magnitude = abs(ratio)
    if not 0 < magnitude:
        raise MeasureError("a path delivers no current at rf")
    if magnitude >= 1:
        pole, lag = 1e15, 0.0
    else:
        pole = frequency / math.sqrt(1 / magnitude**2 - 1)
        lag = math.atan(frequency / pole)
    delay = (-cmath.phase(ratio) - lag) / (2 * math.pi * frequency)
    return pole, delay


def load_parts(if_admittance, rf_admittance, rf_hz):
    if if_admittance.real <= 0 or rf_admittance.imag <= 0:
        raise MeasureError("a load branch is not a resistor with a capacitor across it")
    return 1 / if_admittance.real, rf_admittance.imag / (2 * math.pi * rf_hz)


def parameters(blocks, noise_factor):
    log = read_log(blocks, [f"{point}_{name}_{part}" for point in ("rf", "if")
                            for name in ("rfin", "gate", "cg", "cs") for part in ("re", "im")]
                   + [f"{point}_{name}_{part}" for point in ("rf", "if") for name in ("mid", "out") for part in ("g", "b")]
                   + ["rf_hz", "if_hz", "lo_period_ps"])
    phasor = {key[:-3]: complex(log[key], log[key[:-3] + "_im"]) for key in log if key.endswith("_re")}
    rf_hz = log["rf_hz"]

    # lo windows from the last periods of the running core
    period = log["lo_period_ps"] * 1e-12
    if abs(period * LO_HZ - 1) > 1e-4:
        raise MeasureError("the deck's lo period is not the model's")
    time, columns = read_table(blocks, "model_lo.dat", [f"xdut.lo_{name}" for name in PHASES])
    last = time >= time[-1] - 4 * period
    starts, widths = windows(time[last], {name: columns[f"xdut.lo_{name}"][last] for name in PHASES}, period)

    # transconductor polynomials
    header, rows = read_rows(os.path.join(blocks, "model_gm.dat"))
    if header[1:] != ["pulled_dcg", "pulled_dcs"] or rows.shape[1] != 3:
        raise MeasureError("model_gm.dat: columns are not sweep, pulled_dcg, pulled_dcs")
    sweep = rows[:, 0]
    cg = polynomial(sweep, rows[:, 1] - np.interp(0.0, sweep, rows[:, 1]))
    cs = polynomial(sweep, rows[:, 2] - np.interp(0.0, sweep, rows[:, 2]))
    if cg[0] >= 0 or cs[0] <= 0:
        raise MeasureError("the cg current must fall and the cs current rise as rfin rises")

    # input network and the share of each device's rf current that reaches the switches
    rfin = phasor["rf_rfin"]
    gate = phasor["rf_gate"] / rfin
    cg_pole, cg_delay = pole_and_delay(phasor["rf_cg"] / (rfin * cg[0]), rf_hz)
    cs_pole, cs_delay = pole_and_delay(phasor["rf_cs"] / (rfin * gate * cs[0]), rf_hz)
    cs_delay -= cmath.phase(gate) / (2 * math.pi * rf_hz)
    in_delay = -cmath.phase(rfin) / (2 * math.pi * rf_hz)
    in_delay += max(0.0, -(in_delay + min(cg_delay, cs_delay)))

    # loads
    mid_if = complex(log["if_mid_g"], log["if_mid_b"]) - complex(log["if_out_g"], log["if_out_b"])
    mid_rf = complex(log["rf_mid_g"], log["rf_mid_b"]) - complex(log["rf_out_g"], log["rf_out_b"])
    r_mid, c_mid = load_parts(mid_if, mid_rf, rf_hz)
    r_out, c_out = load_parts(complex(log["if_out_g"], log["if_out_b"]), complex(log["rf_out_g"], log["rf_out_b"]), rf_hz)

    # the source's noise and the front end's, as one emf density referred to 290 k
    if noise_factor < 1:
        raise MeasureError("a noise factor below 1")
    noise = 4 * BOLTZMANN * REFERENCE_KELVIN * SOURCE_OHM * noise_factor

    values = {
        "dt_s": STEP_S, "lo_hz": LO_HZ,
        "in_gain": abs(rfin), "in_delay_s": in_delay,
        "cg_c1": cg[0], "cg_c2": cg[1], "cg_c3": cg[2], "cg_pole_hz": cg_pole, "cg_delay_s": cg_delay,
        "cs_gate_gain": abs(gate), "cs_c1": cs[0], "cs_c2": cs[1], "cs_c3": cs[2],
        "cs_pole_hz": cs_pole, "cs_delay_s": cs_delay,
        **{f"window_start_{name}_s": starts[name] for name in PHASES},
        **{f"window_width_{name}_s": widths[name] for name in PHASES},
        "r_mid_ohm": r_mid, "c_mid_f": c_mid, "r_out_ohm": r_out, "c_out_f": c_out, "c_load_f": 1e-12,
        "noise_emf_v2hz": noise, "noise_seed": NOISE_SEED,
    }
    return values


def write_parameters(path, values):
    with open(path, "w") as handle:
        for name, value in values.items():
            handle.write(f"{name} {value:.12e}\n")


# model runs
BIN = re.compile(r"^bin (\d+) f_hz (\S+) i (\S+) (\S+) q (\S+) (\S+)$")
DENSITY = re.compile(r"^density (\d+) f_hz (\S+) i (\S+) q (\S+)$")


def parse_model(text):
    phasors, densities = {}, {}
    for line in text.splitlines():
        if line.startswith(("bin ", "density ")):
            match = BIN.match(line) or DENSITY.match(line)
            if not match:
                raise MeasureError(f"unparsed model line: {line}")
            try:
                numbers = [float(value) for value in match.groups()[1:]]
            except ValueError:
                raise MeasureError(f"unparsed model line: {line}") from None
            if not all(math.isfinite(value) for value in numbers):
                raise MeasureError(f"model line not finite: {line}")
            harmonic = int(match.group(1))
            if line.startswith("bin "):
                phasors[harmonic] = (complex(numbers[1], numbers[2]), complex(numbers[3], numbers[4]))
            else:
                densities[harmonic] = (numbers[1], numbers[2])
    if sorted(phasors) != [1, 2, 3, 4] or sorted(densities) != [1, 2, 3, 4]:
        raise MeasureError("the model printed no result for some if harmonic")
    return phasors, densities


def run_model(params, folder, name, f1_hz, v1, f2_hz=0.0, v2=0.0, phase2_deg=0.0, segments=1, noise=False):
    if not os.access(MODEL, os.X_OK):
        raise MeasureError(f"{MODEL} is missing: run make model")
    command = [MODEL, f"+params={params}", f"+f1_hz={f1_hz}", f"+v1={v1}", f"+f2_hz={f2_hz}", f"+v2={v2}",
               f"+phase2_deg={phase2_deg}", f"+if_hz={IF_HZ}", f"+settle_s={SETTLE_S}", f"+segments={segments}",
               f"+noise={int(noise)}"]
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder, timeout=600)
    with open(os.path.join(folder, f"model_{name}.log"), "w") as log:
        log.write(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"model run {name} failed with status {result.returncode}")
    return parse_model(result.stdout)


def sidebands(params, folder):
    small = incident(GAIN_DBM)
    upper, _ = run_model(params, folder, "upper", LO_HZ + IF_HZ, 2 * small)
    lower, _ = run_model(params, folder, "lower", LO_HZ - IF_HZ, 2 * small)
    return small, upper, lower


def noise_factor(params, folder, upper, lower, small):
    source = 4 * BOLTZMANN * REFERENCE_KELVIN * SOURCE_OHM
    through = (abs(upper[1][0]) ** 2 + abs(lower[1][0]) ** 2) / (2 * small) ** 2
    _, densities = run_model(params, folder, "noise", 0.0, 0.0, segments=NOISE_SEGMENTS, noise=True)
    return densities[1][0] / (source * through)


# white input noise also folds in from the lo harmonics, which the noise estimate already counts, so
# the density is divided once by the model's own folding
def refer_noise(values, path, folder):
    write_parameters(path, values)
    target = values["noise_emf_v2hz"] / (4 * BOLTZMANN * REFERENCE_KELVIN * SOURCE_OHM)
    small, upper, lower = sidebands(path, folder)
    values["noise_emf_v2hz"] *= target / noise_factor(path, folder, upper, lower, small)
    write_parameters(path, values)


def model_figures(params, folder):
    results = {}

    # gain at -40 dbm, both sidebands, and the i/q balance
    small, upper, lower = sidebands(params, folder)
    i_phasor, q_phasor = upper[1]
    results["gain_i_db"] = gain_db(abs(i_phasor), small)
    results["gain_q_db"] = gain_db(abs(q_phasor), small)
    results["gain_db"] = min(results["gain_i_db"], results["gain_q_db"])
    results["iq_phase_deg"] = math.degrees(cmath.phase(q_phasor / i_phasor))
    results["iq_gain_db"] = 20 * math.log10(abs(q_phasor) / abs(i_phasor))

    # dsb noise figure: output density over what the source alone gives through both sidebands
    results["nf_db"] = 10 * math.log10(noise_factor(params, folder, upper, lower, small))

    # two tones, the second at 0 and 180 degrees: the im2 product at the first tone's if changes sign
    # with the second tone, so half the difference isolates it and half the sum keeps the rest
    levels = {}
    for power in TWO_TONE_DBM:
        amplitude = 2 * incident(power)
        runs = [run_model(params, folder, f"two_tone_{power:g}_{phase}", TWO_TONE_HZ[0], amplitude,
                          TWO_TONE_HZ[1], amplitude, phase)[0] for phase in (0, 180)]
        even = {harmonic: (runs[0][harmonic][0] + runs[1][harmonic][0]) / 2 for harmonic in (1, 2, 3)}
        odd = {harmonic: (runs[0][harmonic][0] - runs[1][harmonic][0]) / 2 for harmonic in (1, 2, 3)}
        fundamental = math.sqrt(abs(even[1]) * abs(odd[2]))
        levels[power] = (fundamental, abs(even[3]), abs(odd[1]))

    low, high = TWO_TONE_DBM
    results["im3_slope"] = slope(low, high, levels[low][1], levels[high][1])
    results["im2_slope"] = slope(low, high, levels[low][2], levels[high][2])
    if abs(results["im3_slope"] - 3) > 0.3 or abs(results["im2_slope"] - 2) > 0.3:
        raise MeasureError(f"the two-tone products do not grow as third and second order between "
                           f"{low:g} and {high:g} dBm")
    results["iip3_dbm"] = intercept(low, levels[low][0], levels[low][1], 3)
    results["iip2_dbm"] = intercept(low, levels[low][0], levels[low][2], 2)
    return results


# ngspice runs of the project's decks, with signoff's header and netlist for this corner
def subcircuits(path):
    with open(path) as netlist:
        return {line.split()[1].lower() for line in netlist if line.lower().startswith(".subckt ")}


def expand(path, skip):
    lines, dropping = [], False
    with open(path) as deck:
        for line in deck:
            words = line.split()
            keyword = words[0].lower() if words else ""
            if dropping:
                dropping = keyword != ".ends"
            elif keyword == ".subckt" and words[1].lower() in skip:
                dropping = True
            elif keyword == ".include":
                lines += expand(os.path.join(os.path.dirname(path), words[1].strip("\"'")), skip)
            elif keyword != ".end":
                lines.append(line.rstrip("\n"))
    return lines


def compose(deck, header, netlist):
    with open(deck) as handle:
        title = handle.readline().rstrip("\n")
    body = expand(deck, subcircuits(netlist))[1:]
    with open(header) as handle:
        reasserted = [line.rstrip("\n") for line in handle if line.lower().startswith(".param")]
    return "\n".join([title, f'.include "{header}"', f'.include "{netlist}"', *body, *reasserted, ".end", ""])


def simulate(name, deck, environment):
    folder = os.path.join(environment["SIGNOFF_DIR"], name)
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "run.sp")
    with open(path, "w") as handle:
        handle.write(compose(os.path.join(ROOT, "benches", deck), environment["SIGNOFF_HEADER"],
                             environment["SIGNOFF_NETLIST"]))
    with open(os.path.join(folder, "run.log"), "w") as log:
        status = subprocess.run(["ngspice", "-b", path], stdout=log, stderr=subprocess.STDOUT, cwd=folder).returncode
    with open(os.path.join(folder, "run.log"), errors="replace") as log:
        failed = [line.strip() for line in log if FAILED.search(line)]
    if status != 0 or failed:
        raise MeasureError(f"{name} simulation failed (status {status}): {failed[:3]}")
    return folder


def bench(environment):
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    import conversion
    import noise

    blocks = simulate("blocks", "model_blocks.sp", environment)
    noise_figures = noise.figures(simulate("noise", "noise.sp", environment), float(environment["SIGNOFF_TEMP"]))
    transistors = conversion.figures(simulate("conversion", "conversion.sp", environment))

    values = parameters(blocks, 10 ** (noise_figures["nf_dsb_db"] / 10))
    params = os.path.join(environment["SIGNOFF_DIR"], "model_params.txt")
    refer_noise(values, params, environment["SIGNOFF_DIR"])
    results = model_figures(params, environment["SIGNOFF_DIR"])

    figures = dict(results)
    figures["gain_error_db"] = difference(results["gain_db"], transistors["gain_db"])
    figures["transistor_gain_db"] = transistors["gain_db"]
    figures["noise_estimate_db"] = noise_figures["nf_dsb_db"]
    figures["cg_gm_ms"] = -values["cg_c1"] * 1e3
    figures["cs_gm_ms"] = values["cs_c1"] * 1e3
    for name in PHASES:
        figures[f"window_{name}_ps"] = values[f"window_width_{name}_s"] * 1e12
    return figures


def main():
    required = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"]
    missing = [name for name in required if not os.environ.get(name)]
    try:
        if missing:
            raise MeasureError(f"{', '.join(missing)} not set")
        figures = bench(os.environ)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} is {value}")
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
