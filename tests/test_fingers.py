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


def contacted():
    rows = fingers.contacts((CASES / "fingers_contacts.txt").read_text())
    return fingers.merged((CASES / "fingers_bridge.spice").read_text(), rows)


def resistors(text):
    result = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("rc_"):
            assert words[3] == fingers.RESISTOR
            params = dict(word.split("=") for word in words[4:])
            ohm = float(params["l"]) / float(params["w"]) * fingers.RESISTOR_SHEET
            result[(words[1], words[2])] = ohm
    return result


def test_contacts_sit_between_channel_and_plates():
    text = contacted()
    merged = devices(text)
    assert merged[("mp1_ac1", "g1", "mp1_vrec")][0]["m"] == "3"
    assert ("vss", "ac2", "ac1") not in merged and ("ac1", "ac2", "vss") not in merged
    nmos = [key for key in merged if key[1] == "ac2"]
    assert nmos == [("mn1_vss", "ac2", "mn1_ac1")]
    values = resistors(text)
    assert set(values) == {("ac1", "mp1_ac1"), ("vrec", "mp1_vrec"), ("ac1", "mn1_ac1"), ("vss", "mn1_vss")}
    expected = {("ac1", "mp1_ac1"): 4.5, ("vrec", "mp1_vrec"): 4.2, ("ac1", "mn1_ac1"): 2.75, ("vss", "mn1_vss"): 1.2}
    for pair, ohm in expected.items():
        assert abs(values[pair] - ohm) < 1e-3 * ohm


def test_taps_and_wiring_stay_on_the_plates():
    text = contacted()
    merged = devices(text)
    assert ("sense", "g1", "ac1") in merged
    assert ("nw1", "vrec", "ac1") in merged
    assert "C0 ac1 vss 2.5f" in text and "C1 vrec vss 3.1f" in text
    assert text.splitlines()[1] == ".subckt bridge ac1 ac2 vrec vss g1 nw1"
    assert text.splitlines()[-1] == ".ends bridge"


def test_subcircuits_carry_the_same_values():
    rows = fingers.contacts((CASES / "fingers_contacts.txt").read_text())
    text = fingers.subcircuits(rows)
    assert ".subckt notrect_contacts_mp1 ac1 vrec mp1_ac1 mp1_vrec" in text
    assert ".subckt notrect_contacts_mn1 ac1 vss mn1_ac1 mn1_vss" in text
    assert resistors(text) == resistors(contacted())


def refused(text, rows_text=None):
    try:
        rows = fingers.contacts(rows_text if rows_text is not None else text)
        if rows_text is not None:
            fingers.merged(text, rows)
    except fingers.ContactError:
        return True
    return False


def test_a_garbled_contact_file_is_refused():
    for name in ("text_in_number", "missing_field", "header_only"):
        assert refused((CASES / f"fingers_contacts_{name}.txt").read_text()), name
    assert refused("mp1 sky130_fd_pr__pfet_01v8 g1 ac1 vrec 4.5 -4.2\n")
    assert refused("mp1 sky130_fd_pr__pfet_01v8 g1 ac1 vrec 4.5 nan\n")
    assert refused("mp1 sky130_fd_pr__pfet_01v8 g1 ac1 ac1 4.5 4.2\n")
    assert refused("mp1 sky130_fd_pr__pfet_01v8 g1 ac1 vrec 4.5 4.2\nmp1 sky130_fd_pr__pfet_01v8 g1 ac1 vrec 4.5 4.2\n")


def test_a_device_that_is_not_drawn_once_is_refused():
    bridge = (CASES / "fingers_bridge.spice").read_text()
    assert refused(bridge, (CASES / "fingers_contacts_no_device.txt").read_text())
    split = bridge.replace("X2 ac1 g1 vrec nw1 sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5",
                           "X2 ac1 g1 vrec nw1 sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=4")
    assert split != bridge
    assert refused(split, (CASES / "fingers_contacts.txt").read_text())
    taken = bridge.replace("C1 vrec vss", "C1 mp1_vrec vss")
    assert refused(taken, (CASES / "fingers_contacts.txt").read_text())


def test_main_fails_without_its_values(tmp_path):
    target = tmp_path / "simulated" / "notrect.spice"
    fingers.main(CASES / "fingers_bridge.spice", CASES / "fingers_contacts.txt", target)
    assert resistors(target.read_text()) == resistors(contacted())

    for contact_file, error in ((tmp_path / "absent.txt", FileNotFoundError),
                                (CASES / "fingers_contacts_text_in_number.txt", fingers.ContactError)):
        other = tmp_path / "other" / "notrect.spice"
        try:
            fingers.main(CASES / "fingers_bridge.spice", contact_file, other)
        except error:
            assert not other.exists()
            continue
        raise AssertionError(f"{contact_file.name} was accepted")


def test_parallel_units_of_one_bit_become_one_leg():
    text = fingers.legs((CASES / "fingers_legs.spice").read_text())
    units = [line.split() for line in text.splitlines() if line.startswith("X") and "w=1 l=4" in line]
    sinks = [words for words in units if words[2] == "nb"]
    assert len(sinks) == 2
    counts = sorted(dict(word.split("=") for word in words[6:]).get("m", "1") for words in sinks)
    assert counts == ["1", "2"]
    merged = next(words for words in sinks if "m=2" in words)
    assert "mult=2" in merged
    assert sum(1 for line in text.splitlines() if line.startswith("X")) == 13 - 3


def test_capacitors_of_a_merged_unit_move_to_the_kept_leg():
    text = fingers.legs((CASES / "fingers_legs.spice").read_text())
    caps = [line.split() for line in text.splitlines() if line.startswith("C")]
    assert sorted((words[1], words[3]) for words in caps if words[2] == "vss") == [("net_2", "0.5f"),
                                                                                 ("net_2", "0.7f")]


def test_a_unit_of_another_size_or_a_gate_on_the_leg_is_not_merged():
    text = fingers.legs((CASES / "fingers_legs.spice").read_text())
    assert "l=3.9" in text
    assert any(line.startswith("X13 leg4 leg4 leg4") for line in text.splitlines())
    assert any(line.split()[1:4] == ["leg1", "e0", "g1b"] for line in text.splitlines() if line.startswith("X"))
