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


def nanometres(length):
    return round(length * 1e9, 3)


def subcircuits(lines):
    found, body = {}, None
    for line in lines:
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        if tokens[0].lower() == ".subckt":
            body = []
            found[tokens[1].lower()] = ([pin.lower() for pin in tokens[2:] if "=" not in pin], body)
        elif tokens[0].lower() == ".ends":
            body = None
        elif body is not None:
            if tokens[0] == "+" or tokens[0].startswith("+"):
                body[-1] = body[-1] + " " + line.lstrip("+ ")
            else:
                body.append(line)
    return found


def flatten(lines, top):
    # every device under top in netlist order, with nets named as in the extraction (instance x1, net n: x1_n)
    cells = subcircuits(lines)
    if top.lower() not in cells:
        raise ExtractError(f"the schematic holds no subcircuit {top}")
    devices = []

    def expand(cell, nets, prefix):
        ports, body = cells[cell]
        for line in body:
            tokens = line.split()
            if tokens[0][:1] not in "Xx":
                continue
            positional = [token for token in tokens[1:] if "=" not in token]
            model, pins = positional[-1].lower(), [nets.get(pin.lower(), prefix + pin.lower())
                                                   for pin in positional[:-1]]
            if model in cells:
                inner = cells[model][0]
                if len(inner) != len(pins):
                    raise ExtractError(f"{len(pins)} pins on an instance of {model}, which has {len(inner)}: {line}")
                expand(model, dict(zip(inner, pins)), prefix + tokens[0].lower() + "_")
            elif model in MOS:
                params = dict(token.lower().split("=", 1) for token in tokens[1:] if "=" in token)
                if len(pins) != 4 or "w" not in params or "l" not in params:
                    raise ExtractError(f"unreadable schematic device: {line}")
                if params.get("m", "1") != "1":
                    raise ExtractError(f"m other than 1 on a schematic device: {line}")
                devices.append({"name": prefix + tokens[0], "model": model, "pins": pins,
                                "w": value(params["w"], line), "l": value(params["l"], line)})
            else:
                devices.append({"name": prefix + tokens[0], "model": model, "pins": pins})

    ports = cells[top.lower()][0]
    expand(top.lower(), {port: port for port in ports}, "")
    return devices


def terminals(model, pins):
    # a resistor's or capacitor's first two pins in either order
    return (model, *sorted(pin.lower() for pin in pins[:2]), *(pin.lower() for pin in pins[2:]))


def schematic_index(devices):
    index = {}
    for order, found in enumerate(devices):
        found["order"] = order
        if found["model"] not in MOS:
            index.setdefault(terminals(found["model"], found["pins"]), []).append(found)
            continue
        drain, gate, source, bulk = found["pins"]
        first, second = sorted((drain, source))
        key = (found["model"], first, second, gate, bulk, nanometres(found["l"]))
        index.setdefault(key, []).append(found)
    return index


def merge(lines, schematic=None):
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

    index = None if schematic is None else schematic_index(schematic)
    out, placed, first_device = [], [], None
    for _, item in kept:
        if isinstance(item, str):
            renamed = None if index is None else other_device(index, item)
            if renamed is None:
                out.append(item)
                continue
            first_device = len(out) if first_device is None else first_device
            placed.append(renamed)
            continue
        model, first, second, gate, bulk, length = item
        group = groups[item]
        shares = [(group["name"], 1.0, len(placed))]
        if index is not None:
            shares = split(index, item, group)
        first_device = len(out) if first_device is None else first_device
        for name, share, position in shares:
            ng = round(group["ng"] * share)
            placed.append((position, f"{name} {first} {gate} {second} {bulk} {model} w={group['w'] * share * 1e6:.6g}u "
                                     f"l={length} ng={ng} ad={group['first'][0] * share * 1e12:.6g}p "
                                     f"pd={group['first'][1] * share * 1e6:.6g}u "
                                     f"as={group['second'][0] * share * 1e12:.6g}p "
                                     f"ps={group['second'][1] * share * 1e6:.6g}u"))
    if index:
        missing = sorted(found["name"] for devices in index.values() for found in devices)
        raise ExtractError(f"schematic devices with no counterpart in the layout: {' '.join(missing)}")

    # devices in the schematic's order, so that each takes the mismatch draw of its schematic device
    devices = [line for _, line in sorted(placed, key=lambda entry: entry[0])]
    if first_device is None:
        return out
    return out[:first_device] + devices + out[first_device:]


def other_device(index, line):
    # a resistor or capacitor of the extraction under its schematic name, with the schematic's position
    tokens = line.split()
    positional = [token for token in tokens if "=" not in token]
    if not line[:1] in "Xx" or len(positional) < 4:
        return None
    key = terminals(positional[-1].lower(), positional[1:-1])
    devices = index.get(key)
    if not devices:
        raise ExtractError(f"no schematic device matches: {line}")
    found = devices.pop(0)
    if not devices:
        del index[key]
    return found["order"], " ".join(["X" + found["name"], *tokens[1:]])


def split(index, item, group):
    # fingers on one set of nets go back to the schematic devices on those nets, each with its own
    # mismatch draw, in the proportion of their widths
    model, first, second, gate, bulk, length = item
    key = (model, *sorted((first.lower(), second.lower())), gate.lower(), bulk.lower(),
           nanometres(value(length, length)))
    devices = index.pop(key, None)
    if devices is None:
        raise ExtractError(f"fingers of {model} on {first} {gate} {second} {bulk}, l={length}, "
                           "match no schematic device")
    total = sum(found["w"] for found in devices)
    if abs(group["w"] - total) > 0.01 * total:
        raise ExtractError(f"fingers on {first} {gate} {second} {bulk} add up to {group['w'] * 1e6:.4g} um, "
                           f"the schematic devices there to {total * 1e6:.4g} um")
    shares = []
    for found in sorted(devices, key=lambda entry: entry["name"]):
        share = found["w"] / total
        if abs(group["ng"] * share - round(group["ng"] * share)) > 1e-6 or round(group["ng"] * share) < 1:
            raise ExtractError(f"{group['ng']} fingers on {first} {gate} {second} {bulk} do not divide "
                               f"among the schematic devices there")
        shares.append(("X" + found["name"], share, found["order"]))
    return shares


def main(argv):
    if len(argv) not in (3, 4):
        print("usage: merge_fingers.py EXTRACTED MERGED [SCHEMATIC]", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as source:
            lines = source.read().splitlines()
        tops = [line.split()[1] for line in lines if line.lower().startswith(".subckt") and len(line.split()) > 1]
        if not tops:
            raise ExtractError(f"{argv[1]} holds no subcircuit")
        schematic = None
        if len(argv) == 4:
            with open(argv[3]) as source:
                schematic = flatten(source.read().splitlines(), tops[0])
        merged = merge(lines, schematic)
    except (OSError, ExtractError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as target:
        target.write(f"* {argv[1]} with its fingers merged by layout/merge_fingers.py\n")
        target.write("\n".join(merged) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
