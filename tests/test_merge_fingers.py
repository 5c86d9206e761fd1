import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

from merge_fingers import NetlistError, main, merge_netlist  # noqa: E402

CASES = ROOT / "tests" / "cases"
EXTRACTED = CASES / "fingers_extracted.spice"


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and words[5].startswith("sg13_"):
            found[words[0]] = dict(nets=words[1:5], model=words[5],
                                   **dict(word.split("=", 1) for word in words[6:]))
    return found


def test_known_netlist():
    text, fingers, merged = merge_netlist(EXTRACTED.read_text(), "tests/cases/fingers_extracted.spice")
    assert (fingers, merged) == (7, 5)
    assert text == (CASES / "fingers_merged.spice").read_text()


def test_fingers_summed():
    found = devices(merge_netlist(EXTRACTED.read_text())[0])
    switch = found["X0"]
    assert switch["nets"] == ["OUT", "IN", "S", "VSS"]
    assert (switch["w"], switch["ng"], switch["l"]) == ("3u", "2", "0.13u")
    # X1 is drawn the other way round, so its source side adds to the drain
    assert (switch["ad"], switch["as"], switch["pd"], switch["ps"]) == ("0.57p", "1.02p", "3.76u", "7.36u")
    assert found["X2"]["w"] == "6u" and found["X2"]["ad"] == "1.14p"


def test_orientation_follows_first_finger():
    lines = EXTRACTED.read_text().splitlines()
    lines[2], lines[3] = lines[3], lines[2]
    assert lines[2].startswith("X1 ") and lines[3].startswith("X0 ")
    switch = devices(merge_netlist("\n".join(lines))[0])["X1"]
    assert switch["nets"] == ["S", "IN", "OUT", "VSS"]
    assert (switch["ad"], switch["as"], switch["pd"], switch["ps"]) == ("1.02p", "0.57p", "7.36u", "3.76u")


def test_other_gate_length_or_width_kept_apart():
    found = devices(merge_netlist(EXTRACTED.read_text())[0])
    assert {name: (device["l"], device["nets"][1], device["ng"]) for name, device in found.items()
            if name in ("X4", "X5", "X6")} == {"X4": ("0.5u", "S", "1"), "X5": ("0.13u", "S", "1"),
                                             "X6": ("0.13u", "IN", "1")}
    text = EXTRACTED.read_text().replace(
        "X1 S IN OUT VSS sg13_lv_nmos ad=0.51p pd=3.68u as=0.285p ps=1.88u w=1.5u",
        "X1 S IN OUT VSS sg13_lv_nmos ad=0.51p pd=3.68u as=0.285p ps=1.88u w=1u")
    found = devices(merge_netlist(text)[0])
    assert (found["X0"]["w"], found["X0"]["ng"]) == ("1.5u", "1")
    assert (found["X1"]["w"], found["X1"]["ng"]) == ("1u", "1")


def test_passive_lines_kept():
    text = merge_netlist(EXTRACTED.read_text())[0]
    assert "Cw1 OUT VSS 2.25e-15" in text
    assert "X7 n1 VSS cap_cmim l=5u w=5u" in text


@pytest.mark.parametrize("old, new", [
    ("w=1.5u l=0.13u pre_layout=0\nX1", "w=1.5u pre_layout=0\nX1"),
    ("ad=0.285p pd=1.88u as=0.51p", "ad=0.285p pd as=0.51p"),
    ("as=0.51p ps=3.68u w=1.5u", "as=0.51p ps=3.68u w=1.5q"),
    ("Cw0 OUT IN 1.5e-16", "Cw0 OUT IN"),
    ("Cw1 OUT VSS 2.25e-15", "Cw1 OUT VSS 2.25e-15x"),
    (".ends pair", ""),
    ("X7 n1 VSS cap_cmim", "R7 n1 VSS cap_cmim"),
])
def test_garbled_line_fails(old, new):
    text = EXTRACTED.read_text()
    assert old in text
    with pytest.raises(NetlistError):
        merge_netlist(text.replace(old, new, 1))


def test_no_devices_fails():
    with pytest.raises(NetlistError):
        merge_netlist(".subckt empty A\nCw0 A 0 1e-15\n.ends\n")


def test_main_fails_and_writes_nothing(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(EXTRACTED.read_text().replace("Cw0 OUT IN 1.5e-16", "Cw0 OUT IN ff"))
    output = tmp_path / "merged.spice"
    assert main(["merge_fingers.py", str(garbled), str(output)]) == 1
    assert main(["merge_fingers.py", str(tmp_path / "missing.spice"), str(output)]) == 1
    assert not output.exists()
    assert main(["merge_fingers.py", str(EXTRACTED), str(output)]) == 0
    assert "ng=2" in output.read_text()
