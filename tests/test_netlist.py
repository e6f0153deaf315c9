import pytest

from rfmeas.netlist import merge_copies, mos_count

FINGER = "X{} vrf n1a vrf vss sg13_lv_nmos ad=0.19p pd=1.38u as=0 ps=0 w=1u l=0.25u pre_layout=0 rfmode=1"


def test_identical_fingers_merge():
    text = ".subckt load_pair n1a vrf vss\n" + "\n".join(FINGER.format(k) for k in range(4)) + "\n.ends\n"
    lines = merge_copies(text).splitlines()
    assert lines == [".subckt load_pair n1a vrf vss", FINGER.format(0) + " m=4", ".ends"]


def test_unlike_fingers_stay_apart():
    other = FINGER.format(9).replace("as=0 ps=0", "as=0.19p ps=1.38u")
    text = "\n".join([FINGER.format(1), other, FINGER.format(2).replace("n1a", "n1b"), FINGER.format(3)]) + "\n"
    lines = merge_copies(text).splitlines()
    assert lines == [FINGER.format(1) + " m=2", other + " m=1", FINGER.format(2).replace("n1a", "n1b") + " m=1"]


def test_copies_add_up():
    text = FINGER.format(1) + " m=3\n" + FINGER.format(2) + "\n"
    assert merge_copies(text).splitlines() == [FINGER.format(1) + " m=4"]


def test_other_lines_stay():
    text = ".subckt load rf n1\nXCin rf n1 cap_cmim w=18.4u l=18.4u m=4\nXM2 a b c d sg13_lv_pmos w=1u l=1u ng=1 m=1\n.ends\n"
    assert merge_copies(text) == text


def test_merge_fails_on_a_bad_count():
    with pytest.raises(ValueError):
        merge_copies(FINGER.format(1) + " m=two\n")


def test_count_sees_copies():
    text = "\n".join([FINGER.format(1) + " m=3", FINGER.format(2), "XCin rf n1 cap_cmim w=14.7u l=14.7u m=2"]) + "\n"
    assert mos_count(text) == (2, 4)
    assert mos_count(merge_copies(text)) == (1, 4)


def test_count_fails_on_a_bad_count():
    with pytest.raises(ValueError):
        mos_count(FINGER.format(1) + " m=0\n")
