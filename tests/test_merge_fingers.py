import importlib.util

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

CASE = ROOT / "tests" / "cases" / "finger_netlist.spice"


def devices(path):
    found = {}
    for line in path.read_text().splitlines():
        tokens = line.split()
        if tokens and tokens[0][0] in "Xx" and len(tokens) > 5 and tokens[5].startswith("sg13_lv"):
            params = dict(token.split("=") for token in tokens[6:])
            found[tokens[0]] = (tokens[1:5], params)
    return found


def merged(tmp_path, lines):
    source = tmp_path / "extracted.spice"
    source.write_text("\n".join(lines) + "\n")
    target = tmp_path / "merged.spice"
    return merge_fingers.main(["merge_fingers.py", str(source), str(target)]), target


def test_two_fingers_become_one_device(tmp_path):
    target = tmp_path / "merged.spice"
    assert merge_fingers.main(["merge_fingers.py", str(CASE), str(target)]) == 0
    found = devices(target)
    pins, params = found["X0"]
    assert pins == ["A", "G", "B", "VSS"]
    assert params["w"] == "4u" and params["ng"] == "2" and params["l"] == "0.13u"

    # the a side is the drain of x0 and the source of x1
    assert params["ad"] == "0.76p" and params["pd"] == "4.76u"
    assert params["as"] == "0.6p" and params["ps"] == "4u"


def test_other_length_stays_apart_and_dummy_goes(tmp_path):
    target = tmp_path / "merged.spice"
    merge_fingers.main(["merge_fingers.py", str(CASE), str(target)])
    found = devices(target)
    assert sorted(found) == ["X0", "X3"]
    assert found["X3"][1]["w"] == "2u" and found["X3"][1]["l"] == "0.26u"
    text = target.read_text()
    assert "X4 A B VSS rppd" in text and "Cw0 A B 3e-15" in text and ".ends pair" in text


def test_finger_order_does_not_matter(tmp_path):
    lines = CASE.read_text().splitlines()
    first, second = lines.index(next(l for l in lines if l.startswith("X0"))), lines.index(
        next(l for l in lines if l.startswith("X1")))
    lines[first], lines[second] = lines[second], lines[first]
    status, target = merged(tmp_path, lines)
    assert status == 0
    pins, params = devices(target)["X1"]
    assert sorted([pins[0], pins[2]]) == ["A", "B"]
    side = {pins[0]: (params["ad"], params["pd"]), pins[2]: (params["as"], params["ps"])}
    assert side["A"] == ("0.76p", "4.76u") and side["B"] == ("0.6p", "4u")


def test_garbled_size_fails(tmp_path):
    lines = CASE.read_text().replace("w=2u l=0.13u pre_layout=0\nX1", "w=2q l=0.13u pre_layout=0\nX1").splitlines()
    status, _ = merged(tmp_path, lines)
    assert status == 1


def test_missing_junction_fails(tmp_path):
    lines = [line.replace(" as=0.3p", "") if line.startswith("X0") else line
             for line in CASE.read_text().splitlines()]
    status, _ = merged(tmp_path, lines)
    assert status == 1


def test_missing_or_empty_input_fails(tmp_path):
    assert merge_fingers.main(["merge_fingers.py", str(tmp_path / "none.spice"), str(tmp_path / "out")]) == 1
    status, _ = merged(tmp_path, ["* nothing here"])
    assert status == 1


# fingers split back among parallel schematic devices
PARALLEL = ROOT / "tests" / "cases" / "parallel_fingers.spice"
PARALLEL_SCHEMATIC = ROOT / "tests" / "cases" / "parallel_schematic.spice"


def split_run(tmp_path, lines=None, schematic=PARALLEL_SCHEMATIC):
    source = tmp_path / "extracted.spice"
    source.write_text("\n".join(lines or PARALLEL.read_text().splitlines()) + "\n")
    target = tmp_path / "merged.spice"
    status = merge_fingers.main(["merge_fingers.py", str(source), str(target), str(schematic)])
    return status, target


def test_parallel_devices_keep_their_own_draws(tmp_path):
    status, target = split_run(tmp_path)
    assert status == 0
    found = devices(target)
    assert sorted(found) == ["Xxone_XMNa", "Xxone_XMNb", "Xxone_XMNc", "Xxone_XMPa", "Xxone_XMPb"]
    widths = {name: (params["w"], params["ng"]) for name, (_, params) in found.items()}
    assert widths["Xxone_XMNa"] == ("2u", "2") and widths["Xxone_XMNb"] == ("2u", "2")
    assert widths["Xxone_XMNc"] == ("4u", "4")

    # the out side of the eight fingers is 1.6 pf of junction, shared as the widths are
    pins, params = found["Xxone_XMNc"]
    side = {pins[0]: params["ad"], pins[2]: params["as"]}
    assert side["OUT"] == "0.8p" and side["VSS"] == "1.2p"
    assert found["Xxone_XMPb"][0] == ["VDD", "IN", "xone_n", "VDD"]


def test_devices_follow_the_schematic_order(tmp_path):
    # the pmos and the resistor come first in the extraction, last in the schematic
    lines = PARALLEL.read_text().splitlines()
    pmos = [line for line in lines if "sg13_lv_pmos" in line]
    lines = [line for line in lines if line not in pmos]
    lines[2:2] = pmos + ["X10 VDD OUT VSS rppd l=5u w=0.5u b=0"]
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(PARALLEL_SCHEMATIC.read_text().replace(".ends\n", "XR1 Y VDD VSS rppd w=0.5u l=5u m=1 b=0\n.ends\n", 1))
    status, target = split_run(tmp_path, lines, schematic)
    assert status == 0
    names = [line.split()[0] for line in target.read_text().splitlines() if line.startswith("X")]
    assert names == ["Xxone_XMNa", "Xxone_XMNb", "Xxone_XMNc", "Xxone_XMPa", "Xxone_XMPb", "Xxone_XR1"]
    assert "Xxone_XR1 VDD OUT VSS rppd" in target.read_text()


def test_resistor_on_other_nets_fails(tmp_path):
    lines = PARALLEL.read_text().splitlines()
    lines.insert(2, "X10 VDD IN VSS rppd l=5u w=0.5u b=0")
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(PARALLEL_SCHEMATIC.read_text().replace(".ends\n", "XR1 Y VDD VSS rppd w=0.5u l=5u m=1 b=0\n.ends\n", 1))
    status, _ = split_run(tmp_path, lines, schematic)
    assert status == 1


def test_missing_finger_fails(tmp_path):
    lines = [line for line in PARALLEL.read_text().splitlines() if not line.startswith("X7 ")]
    status, _ = split_run(tmp_path, lines)
    assert status == 1


def test_missing_schematic_device_fails(tmp_path):
    lines = [line for line in PARALLEL.read_text().splitlines() if not line.startswith("X9 ")]
    status, _ = split_run(tmp_path, lines)
    assert status == 1


def test_fingers_on_other_nets_fail(tmp_path):
    lines = PARALLEL.read_text().replace("X9 xone_n IN VDD", "X9 xone_n OUT VDD").splitlines()
    status, _ = split_run(tmp_path, lines)
    assert status == 1


def test_schematic_without_the_cell_fails(tmp_path):
    schematic = tmp_path / "other.spice"
    schematic.write_text(PARALLEL_SCHEMATIC.read_text().replace("buffer", "driver"))
    status, _ = split_run(tmp_path, schematic=schematic)
    assert status == 1


# the drawn blocks: as many mos of each kind (nets, w, l) as the schematic
def kinds(devices):
    found = {}
    for model, drain, gate, source, bulk, width, length in devices:
        key = (model, *sorted((drain.lower(), source.lower())), gate.lower(), bulk.lower(), round(length * 1e9))
        found.setdefault(key, []).append(width)
    return {key: sorted(widths) for key, widths in found.items()}


@pytest.mark.parametrize("cell", ["wakiq_core", "wakiq_logen"])
def test_drawn_block_keeps_every_schematic_device(cell):
    schematic = ROOT / "build" / "netlist" / f"{cell}.spice"
    merged = ROOT / "build" / "pex" / f"{cell}.spice"
    for path in (schematic, merged):
        assert path.exists(), f"{path} is missing: run make netlists pex"

    expected = kinds((device["model"], *device["pins"], device["w"], device["l"])
                     for device in merge_fingers.flatten(schematic.read_text().splitlines(), cell)
                     if device["model"] in merge_fingers.MOS)
    drawn = []
    for line in merged.read_text().splitlines():
        tokens = line.split()
        if tokens and tokens[0][0] in "Xx" and len(tokens) > 5 and tokens[5] in merge_fingers.MOS:
            name, drain, gate, source, bulk, model, params = merge_fingers.device(line)
            drawn.append((model, drain, gate, source, bulk, merge_fingers.value(params["w"], line),
                          merge_fingers.value(params["l"], line)))
    found = kinds(drawn)
    assert sorted(found) == sorted(expected)
    for key, widths in expected.items():
        assert len(found[key]) == len(widths), key
        assert found[key] == pytest.approx(widths, rel=0.01), key
