import pytest

from rfmeas.netlist import merge_copies, split_copies

BANK = "XMC1 vrf n1 vrf vss sg13_lv_nmos w=1u l=0.2u ng=1 m=3 rfmode=1"


def test_copies_become_instances():
    lines = split_copies(BANK + "\n").splitlines()
    assert lines == [f"XMC1_{k} vrf n1 vrf vss sg13_lv_nmos w=1u l=0.2u ng=1 m=1 rfmode=1" for k in range(3)]


def test_other_lines_stay():
    text = ".subckt load rf n1\nXCin rf n1 cap_cmim w=18.4u l=18.4u m=4\nXM2 a b c d sg13_lv_pmos w=1u l=1u ng=1 m=1\n.ends\n"
    assert split_copies(text) == text


@pytest.mark.parametrize("count", ["0", "2.5", "x"])
def test_bad_copy_count_fails(count):
    with pytest.raises(ValueError):
        split_copies(BANK.replace("m=3", f"m={count}"))


def test_missing_copy_count_fails():
    with pytest.raises(ValueError):
        split_copies(BANK.replace(" m=3", ""))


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


def test_copies_add_up_and_round_trip():
    text = FINGER.format(1) + " m=3\n" + FINGER.format(2) + "\n"
    merged = merge_copies(text)
    assert merged.splitlines() == [FINGER.format(1) + " m=4"]
    assert len(split_copies(merged).splitlines()) == 4


def test_merge_fails_on_a_bad_count():
    with pytest.raises(ValueError):
        merge_copies(FINGER.format(1) + " m=two\n")
