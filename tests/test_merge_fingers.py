# ============================================================================
# test_merge_fingers.py  parallel fingers merged, nothing else touched
# ============================================================================
import os
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "flow"))

import merge_fingers  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def params(words):
    return dict(word.split("=") for word in words[6:])


def test_two_fingers_become_one_with_m2():
    merged = devices(merge_fingers.merge(read("fingers.spice")))
    assert len(merged) == 2
    pair = [words for words in merged if words[2] == "A"][0]
    values = params(pair)
    assert values["m"] == "2"
    # each side keeps its own net's areas, whichever way a finger was drawn:
    # on Y, 1 and 1; on VP, 3 and 5
    y_side, vp_side = ("d", "s") if pair[1] == "Y" else ("s", "d")
    assert float(values["a" + y_side]) == pytest.approx(1)
    assert float(values["a" + vp_side]) == pytest.approx(4)
    assert float(values["p" + y_side]) == pytest.approx(4)
    assert float(values["p" + vp_side]) == pytest.approx(10)


def test_other_gate_and_capacitor_untouched():
    text = merge_fingers.merge(read("fingers.spice"))
    other = [words for words in devices(text) if words[2] == "B"][0]
    assert "m" not in params(other)
    assert "C0 Y VN 1.5f" in text
    assert ".ends inv" in text


def test_total_junction_area_kept():
    merged = devices(merge_fingers.merge(read("fingers.spice")))
    pair = params([words for words in merged if words[2] == "A"][0])
    total = 2 * (float(pair["ad"]) + float(pair["as"]))
    assert total == pytest.approx(1 + 3 + 5 + 1)


def test_garbled_width_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(read("fingers_garbled.spice"))


def test_missing_file_fails(tmp_path):
    assert merge_fingers.main(["merge", str(tmp_path / "none.spice"),
                               str(tmp_path / "out.spice")]) == 1


def test_hierarchy_names_written_back():
    text = ".subckt top A\nX0 xl_ind A xl_out xl_out sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends top\n"
    out = merge_fingers.rename(merge_fingers.merge(text), ["xl"])
    assert "X0 xl.ind A xl.out xl.out" in out or "X0 xl.out A xl.ind xl.out" in out
    assert "xl_" not in out
