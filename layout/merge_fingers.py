import re
import sys

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SIZE = re.compile(r"^([0-9.eE+-]+)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class ExtractError(Exception):
    pass


def value(text, line):
    match = SIZE.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise ExtractError(f"unreadable size '{text}' in: {line}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def device(line):
    tokens = line.split()
    if len(tokens) < 6:
        raise ExtractError(f"short device line: {line}")
    name, drain, gate, source, bulk, model = tokens[:6]
    params = {}
    for token in tokens[6:]:
        key, _, text = token.partition("=")
        if not text:
            raise ExtractError(f"parameter without value '{token}' in: {line}")
        params[key.lower()] = text
    for key in ("w", "l", "as", "ad", "ps", "pd"):
        if key not in params:
            raise ExtractError(f"no {key} in: {line}")
    return name, drain, gate, source, bulk, model, params


def merge(lines):
    groups, order, kept = {}, [], []
    for line in lines:
        if not line[:1] in "Xx" or len(line.split()) < 6 or line.split()[5] not in MOS:
            kept.append((len(order), line))
            continue
        name, drain, gate, source, bulk, model, params = device(line)

        # a finger whose four pins share one net carries no current and loads no signal
        if drain == gate == source == bulk:
            continue

        first, second = sorted((drain, source))
        swapped = drain != first
        key = (model, first, second, gate, bulk, params["l"])
        if key not in groups:
            groups[key] = {"name": name, "w": 0.0, "ng": 0, "first": [0.0, 0.0], "second": [0.0, 0.0]}
            order.append(key)
            kept.append((len(order) - 1, key))
        group = groups[key]
        group["w"] += value(params["w"], line)
        group["ng"] += int(params.get("ng", "1"))
        drain_area = [value(params["ad"], line), value(params["pd"], line)]
        source_area = [value(params["as"], line), value(params["ps"], line)]
        for side, area in (("first", source_area if swapped else drain_area),
                           ("second", drain_area if swapped else source_area)):
            group[side] = [total + extra for total, extra in zip(group[side], area)]

    out = []
    for _, item in kept:
        if isinstance(item, str):
            out.append(item)
            continue
        model, first, second, gate, bulk, length = item
        group = groups[item]
        out.append(f"{group['name']} {first} {gate} {second} {bulk} {model} w={group['w'] * 1e6:.6g}u l={length} "
                   f"ng={group['ng']} ad={group['first'][0] * 1e12:.6g}p pd={group['first'][1] * 1e6:.6g}u "
                   f"as={group['second'][0] * 1e12:.6g}p ps={group['second'][1] * 1e6:.6g}u")
    return out


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py EXTRACTED MERGED", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as source:
            lines = source.read().splitlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise ExtractError(f"{argv[1]} holds no subcircuit")
        merged = merge(lines)
    except (OSError, ExtractError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as target:
        target.write(f"* {argv[1]} with its fingers merged by layout/merge_fingers.py\n")
        target.write("\n".join(merged) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
