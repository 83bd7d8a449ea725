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
