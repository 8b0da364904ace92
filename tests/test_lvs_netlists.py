import importlib.util
from pathlib import Path

spec = importlib.util.spec_from_file_location("lvs_netlists", Path(__file__).parent.parent / "layout" / "lvs_netlists.py")
lvs_netlists = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lvs_netlists)


def test_estimates_and_their_labels_are_dropped():
    text = ".subckt a in out\nxm1 out in 0 0 nfet w=1 l=1\n\n* gate route estimate\ncout out 0 20f\n.ends\n"
    assert lvs_netlists.strip_estimates(text) == ".subckt a in out\nxm1 out in 0 0 nfet w=1 l=1\n\n.ends\n"


def test_devices_and_other_comments_are_kept():
    text = "* mirror\nxmc vss g1b vss vss nfet w=4 l=2\nCload x 0 1f\nrb a b 1k\n"
    assert lvs_netlists.strip_estimates(text) == "* mirror\nxmc vss g1b vss vss nfet w=4 l=2\nrb a b 1k\n"
