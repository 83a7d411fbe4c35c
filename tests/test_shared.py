import pytest

from rfmeas import shared

NETLIST = """* cells of one bench
.subckt top A B VSS
XI A B VSS mid
R1 A B 1k
.ends
.subckt mid A B VSS
XL A VSS leaf
.ends
.subckt leaf A VSS
C1 A VSS 1f
.ends
.subckt other A VSS
R9 A VSS 9k
.ends
"""


def test_part_keeps_what_the_tops_reach():
    part = shared.netlist_part(NETLIST, ["top"])
    assert ".subckt leaf" in part and ".subckt mid" in part and "R1 A B 1k" in part
    assert "other" not in part


def test_part_is_the_same_with_other_blocks_in_either_order():
    blocks, _ = shared.subcircuits(NETLIST)
    reordered = "\n".join([blocks["other"], blocks["leaf"], blocks["top"], blocks["mid"]])
    assert shared.netlist_part(reordered, ["top"]) == shared.netlist_part(NETLIST, ["top"])
    assert shared.netlist_part(NETLIST.replace("R9 A VSS 9k", "R9 A VSS 8k"), ["top"]) == shared.netlist_part(NETLIST, ["top"])


def test_part_changes_with_a_reached_device():
    changed = NETLIST.replace("C1 A VSS 1f", "C1 A VSS 2f")
    assert shared.netlist_part(changed, ["top"]) != shared.netlist_part(NETLIST, ["top"])


def test_first_definition_wins():
    twice = NETLIST + ".subckt leaf A VSS\nC1 A VSS 5f\n.ends\n"
    assert "5f" not in shared.netlist_part(twice, ["top"])
    assert "1f" in shared.netlist_part(twice, ["top"])


@pytest.mark.parametrize("text", [NETLIST.replace(".ends\n.subckt mid", ".subckt mid", 1), NETLIST + ".ends\n",
                                  NETLIST + ".subckt open A\nR1 A 0 1\n"])
def test_garbled_netlist_fails(text):
    with pytest.raises(ValueError):
        shared.netlist_part(text, ["top"])


def test_missing_top_fails():
    with pytest.raises(ValueError, match="nosuch"):
        shared.netlist_part(NETLIST, ["top", "nosuch"])


def test_value_is_made_once_and_read_back(tmp_path, monkeypatch):
    monkeypatch.setenv("RF_SHARED", str(tmp_path))
    made = []

    def make():
        made.append(1)
        return {"code": 8, "rail": 0.6431}

    first = shared.cached("search", shared.digest("a", 1), make)
    second = shared.cached("search", shared.digest("a", 1), make)
    third = shared.cached("search", shared.digest("a", 2), make)
    assert first == second == third == {"code": 8, "rail": 0.6431}
    assert len(made) == 2


def test_failed_make_leaves_nothing(tmp_path, monkeypatch):
    monkeypatch.setenv("RF_SHARED", str(tmp_path))

    def fail():
        raise RuntimeError("simulation failed")

    with pytest.raises(RuntimeError):
        shared.cached("search", shared.digest("b"), fail)
    assert shared.cached("search", shared.digest("b"), lambda: 5) == 5


def test_digest_tells_parts_apart():
    assert shared.digest("ab", "c") != shared.digest("a", "bc")
    assert shared.digest([1, 2]) != shared.digest([2, 1])
