import math
import os
import sys

from measure import MeasureError, main, number, read_log

HARMONICS = (1, 3, 5, 7)
REFERENCE_KELVIN = 290.0


def figures(folder, temperature_c=None):
    if temperature_c is None:
        temperature_c = number(os.environ.get("SIGNOFF_TEMP", ""), "SIGNOFF_TEMP")
    kelvin = temperature_c + 273.15
    if kelvin <= 0:
        raise MeasureError(f"temperature {temperature_c} C is below absolute zero")

    names = [f"noise_{part}_k{k}" for k in HARMONICS for part in ("total", "source")]
    log = read_log(folder, [*names, "noise_load"])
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
    return {"nf_dsb_db": 10 * math.log10(factor), **results}


if __name__ == "__main__":
    sys.exit(main(figures))
