import importlib.util
from pathlib import Path

CASES = Path(__file__).parent / "cases"
spec = importlib.util.spec_from_file_location("fingers", Path(__file__).parent.parent / "layout" / "fingers.py")
fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fingers)


def devices(text):
    result = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0][:1] == "X" and "fet" in line:
            params = dict(word.split("=") for word in words[6:])
            result.setdefault((words[1], words[2], words[3]), []).append(params)
    return result


def test_parallel_fingers_become_one_instance():
    merged = devices(fingers.merged((CASES / "fingers_extraction.spice").read_text()))
    pmos = merged[("a", "g", "vdd")]
    assert len(pmos) == 1
    assert pmos[0]["m"] == "3" and pmos[0]["mult"] == "3"
    assert pmos[0]["w"] == "1" and pmos[0]["l"] == "0.5"


def test_junction_area_is_kept_on_each_net():
    merged = devices(fingers.merged((CASES / "fingers_extraction.spice").read_text()))
    pmos = merged[("a", "g", "vdd")][0]
    assert abs(3 * float(pmos["ad"]) - (0.29 + 0.145 + 0.145)) < 1e-5
    assert abs(3 * float(pmos["as"]) - (0.145 + 0.145 + 0.29)) < 1e-5
    dummy = merged[("vdd", "vdd", "vdd")][0]
    assert dummy["m"] == "2" and float(dummy["ad"]) == 0.29


def test_other_widths_and_elements_are_left_alone():
    text = fingers.merged((CASES / "fingers_extraction.spice").read_text())
    nmos = devices(text)[("b", "g", "vss")]
    assert sorted(params["w"] for params in nmos) == ["1", "2"]
    assert all("m" not in params for params in nmos)
    assert "X6 a b vss sky130_fd_pr__res_high_po_0p35 l=10" in text
    assert "C0 a vss 1.5f" in text
    assert text.splitlines()[1] == ".subckt cell a b g vdd vss"
    assert text.splitlines()[-1] == ".ends cell"


def test_a_finger_without_its_sizes_is_refused():
    text = "X0 a g vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5\n"
    try:
        fingers.merged(text)
    except KeyError:
        return
    raise AssertionError("a finger without ad was merged")
