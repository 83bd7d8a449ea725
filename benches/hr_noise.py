import math
import sys

from measure import MeasureError, bench_kelvin, dc_errors, main, read_log

HARMONICS = (1, 3, 5, 7)
SUMS = ("cos", "sin")
DEVICES = ("sink", "cg_a", "cg_b", "cg_c", "cs", "gate_feeds", "switches")
REFERENCE_KELVIN = 290.0


def figures(folder, temperature_c=None):
    kelvin = bench_kelvin(temperature_c)

    tags = [f"k{k}_{part}" for k in HARMONICS for part in SUMS]
    names = [f"noise_{kind}_{tag}" for tag in tags for kind in ("total", "source")]
    names += [f"noise_device_{device}_{tag}" for tag in tags for device in DEVICES]
    log = read_log(folder, [*names, "noise_load"])
    if any(value < 0 for value in log.values()):
        raise MeasureError("a noise density is negative")

    # each harmonic's noise is the power of the cosine sum plus that of the sine sum
    def harmonic(kind, k):
        return sum(log[f"noise_{kind}_k{k}_{part}"] for part in SUMS)

    scale = REFERENCE_KELVIN / kelvin
    source_reference = harmonic("source", 1) * scale
    if source_reference <= 0:
        raise MeasureError("the source share at f_LO is zero")

    results = {}
    for k in HARMONICS:
        total, source = harmonic("total", k), harmonic("source", k)
        # print keeps 7 digits, so a noiseless path can show its source a hair above its total
        if source > total * (1 + 1e-5) + 1e-12 * source_reference:
            raise MeasureError(f"the source share at k = {k} exceeds its total")
        folded = max(total - source, 0.0) + source * scale
        results[f"nf_term_k{k}"] = folded / (k * k * source_reference)
    results["nf_load_term"] = math.pi**2 / 4 * log["noise_load"] / source_reference
    factor = sum(results.values())

    # parts of the noise factor, folded over the harmonics like the total
    parts = {"source": sum(harmonic("source", k) * scale / (k * k) for k in HARMONICS) / source_reference}
    for device in DEVICES:
        parts[device] = sum(harmonic(f"device_{device}", k) / (k * k) for k in HARMONICS) / source_reference
    parts["loads"] = results["nf_load_term"]
    rest = factor - sum(parts.values())
    if rest < -1e-4 * factor:
        raise MeasureError("the named parts add up to more than the noise factor")
    parts["bias_and_rest"] = max(rest, 0.0)

    return {"nf_dsb_db": 10 * math.log10(factor), "noise_factor": factor, **results,
            **{f"nf_part_{name}": value for name, value in parts.items()}, **dc_errors(folder)}


if __name__ == "__main__":
    sys.exit(main(figures))
