"""Frozen copy of the drawn core, for the benches that hold its phases and read its switch currents.

Reads the subcircuit wakiq_core of an extracted netlist (fingers merged) and writes wakiq_core_frozen:
- each switch's baseband terminal moves to a net of its own (sw_* beside a cg switch's output,
  swm_* beside a cs switch's load mid node), so that a 0 V source in the bench reads that switch alone;
- a wiring capacitance from a switched drain (D_CG, d_cs) to a baseband net moves with the switch,
  because its current leaves the drain beside the switch rather than through the load;
- each load's supply ends on a pin of its own (vload_*), so that a bench sets every output's level.
Every other device and capacitance is copied as extracted.

    python3 benches/frozen_core.py build/pex/wakiq_core.spice build/pex/wakiq_core_frozen.spice
"""
import sys

CORE_PINS = ["rfin", "d_cg", "vb_cg", "vb_sink", "vb_csn", "vb_csp", "lo_ip", "lo_qp", "lo_in", "lo_qn",
             "ifi_p", "ifi_n", "ifq_p", "ifq_n", "vdd", "vss"]
# baseband net of each phase's load: its output (cg switch side) and its mid node (cs switch side)
OUTPUT = {"ifi_p": "ip", "ifi_n": "in", "ifq_p": "qp", "ifq_n": "qn"}
MID = {"mid_ip": "ip", "mid_in": "in", "mid_qp": "qp", "mid_qn": "qn"}
PHASES = ("ip", "in", "qp", "qn")
DRAINS = {"d_cg": OUTPUT, "d_cs": MID}
GATES = {"lo_ip", "lo_qp", "lo_in", "lo_qn"}
PINS = (["rfin", "d_cg", "d_cs", "vb_cg", "vb_sink", "vb_csn", "vb_csp", "lo_ip", "lo_qp", "lo_in", "lo_qn",
         "ifi_p", "ifi_n", "ifq_p", "ifq_n"] + [f"mid_{p}" for p in PHASES] + [f"sw_{p}" for p in PHASES]
        + [f"swm_{p}" for p in PHASES] + [f"vload_{p}" for p in PHASES] + ["vdd", "vss"])


class FrozenError(Exception):
    pass


def core_body(lines):
    body, inside, pins = [], False, None
    for line in lines:
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt" and len(tokens) > 1 and tokens[1].lower() == "wakiq_core":
            inside, pins = True, [pin.lower() for pin in tokens[2:]]
        elif inside and keyword == ".ends":
            return pins, body
        elif inside and keyword.startswith("+"):
            if not body:
                raise FrozenError("a continuation line before any device")
            body[-1] += " " + line.strip().lstrip("+").strip()
        elif inside:
            body.append(line.strip())
    raise FrozenError("the netlist holds no complete subcircuit wakiq_core")


def switch(tokens):
    # a quad device: drain, gate, source, bulk; the drain side is a switched node, the other a baseband net
    nets = [token.lower() for token in tokens[1:5]]
    if len(tokens) < 6 or nets[1] not in GATES:
        raise FrozenError(f"a switch without an lo gate: {' '.join(tokens)}")
    for drain_end, base_end in ((0, 2), (2, 0)):
        baseband = DRAINS.get(nets[drain_end], {})
        if nets[base_end] in baseband:
            prefix = "sw" if nets[drain_end] == "d_cg" else "swm"
            tokens[1 + base_end] = f"{prefix}_{baseband[nets[base_end]]}"
            return tokens, tokens[1 + base_end]
    raise FrozenError(f"a switch between no switched drain and baseband net: {' '.join(tokens)}")


def load(tokens):
    # a load device, xload_<phase>_*: its supply pins end on that phase's own supply
    phase = tokens[0].lower().split("_")[1]
    if phase not in PHASES:
        raise FrozenError(f"a load device of no phase: {' '.join(tokens)}")
    positional = [index for index, token in enumerate(tokens) if "=" not in token][1:-1]
    for index in positional:
        if tokens[index].lower() == "vdd":
            tokens[index] = f"vload_{phase}"
    return tokens


def capacitor(tokens):
    if len(tokens) < 4:
        raise FrozenError(f"a short capacitor line: {' '.join(tokens)}")
    nets = [token.lower() for token in tokens[1:3]]
    for drain_end, base_end in ((0, 1), (1, 0)):
        baseband = DRAINS.get(nets[drain_end], {})
        if nets[base_end] in baseband:
            prefix = "sw" if nets[drain_end] == "d_cg" else "swm"
            tokens[1 + base_end] = f"{prefix}_{baseband[nets[base_end]]}"
    return tokens


def frozen(lines):
    pins, body = core_body(lines)
    if pins != CORE_PINS:
        raise FrozenError(f"wakiq_core has pins {' '.join(pins)}, not {' '.join(CORE_PINS)}")
    out, switches, loads = [], set(), set()
    for line in body:
        tokens = line.split()
        name = tokens[0].lower()
        if name.startswith("xxquad_"):
            tokens, net = switch(tokens)
            switches.add(net)
        elif name.startswith("xxload_"):
            tokens = load(tokens)
            loads.add(name.split("_")[1])
        elif name.startswith("c"):
            tokens = capacitor(tokens)
        elif not name.startswith(("x", "r")):
            raise FrozenError(f"an unread line: {line}")
        out.append(" ".join(tokens))
    expected = {f"{prefix}_{p}" for prefix in ("sw", "swm") for p in PHASES}
    if switches != expected:
        raise FrozenError(f"switches found on {sorted(switches)}, not one on each of {sorted(expected)}")
    if loads != set(PHASES):
        raise FrozenError(f"loads found for {sorted(loads)}, not for each of {list(PHASES)}")
    return [f".subckt wakiq_core_frozen {' '.join(PINS)}", *out, ".ends wakiq_core_frozen"]


def main(argv):
    if len(argv) != 3:
        print("usage: frozen_core.py EXTRACTED.spice FROZEN.spice", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            lines = frozen(handle.readlines())
    except (OSError, FrozenError) as error:
        print(f"frozen_core: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write(f"* generated by benches/frozen_core.py from {argv[1]}: the drawn core with its switch outputs,\n"
                     "* switched-drain wiring to them and load supplies on pins of their own\n")
        handle.write("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
