import pytest

from rfmeas.netlist import split_copies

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
