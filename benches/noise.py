import math
import sys

from measure import MeasureError, bench_kelvin, dc_errors, main, read_log

HARMONICS = (1, 3, 5, 7)
DEVICES = ("sink", "cg", "cs_nmos", "cs_pmos", "gate_feeds", "switches")
REFERENCE_KELVIN = 290.0


def figures(folder, temperature_c=None):
    kelvin = bench_kelvin(temperature_c)

    names = [f"noise_{part}_k{k}" for k in HARMONICS for part in ("total", "source")]
    devices = [f"noise_device_{name}_k1" for name in DEVICES]
    log = read_log(folder, [*names, "noise_load"], optional=devices)
    if any(value < 0 for value in log.values()):
        raise MeasureError("a noise density is negative")

    # source share referred to 290 K
    folded = {}
    for k in HARMONICS:
        total, source = log[f"noise_total_k{k}"], log[f"noise_source_k{k}"]
        # print keeps 7 digits, so a noiseless path can show its source a hair above its total
        if source > total * (1 + 1e-5):
            raise MeasureError(f"the source share at k = {k} exceeds its total")
        folded[k] = max(total - source, 0.0) + source * REFERENCE_KELVIN / kelvin
    source_reference = log["noise_source_k1"] * REFERENCE_KELVIN / kelvin
    if source_reference <= 0:
        raise MeasureError("the source share at f_LO is zero")

    results = {f"nf_term_k{k}": folded[k] / (k * k * source_reference) for k in HARMONICS}
    results["nf_load_term"] = math.pi**2 / 4 * log["noise_load"] / source_reference
    factor = sum(results.values())

    # shares of the noise at f_LO, largest first
    shares = {}
    if any(name in log for name in devices):
        if not all(name in log for name in devices):
            raise MeasureError("some device shares at f_LO are printed and some are not")
        total = log["noise_total_k1"]
        shares = {f"noise_share_{name}": log[f"noise_device_{name}_k1"] / total for name in DEVICES}
        shares["noise_share_source"] = log["noise_source_k1"] / total
        if sum(shares.values()) > 1 + 1e-5:
            raise MeasureError("the device shares at f_LO add up to more than the total")
        shares = dict(sorted(shares.items(), key=lambda item: -item[1]))
    return {"nf_dsb_db": 10 * math.log10(factor), **results, **shares, **dc_errors(folder)}


if __name__ == "__main__":
    sys.exit(main(figures))
