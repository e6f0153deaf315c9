"""Netlist edits for the corner benches."""

import re

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
COPIES = re.compile(r"(?<=\s)m=(\S+)")


def _mos_words(line):
    """The words of a MOS instance line, or None for any other line."""
    words = line.split()
    if not words or not words[0][:1].upper() == "X" or not any(model in words for model in MOS_MODELS):
        return None
    return words


def _copies(line):
    found = COPIES.findall(line)
    if len(found) > 1:
        raise ValueError(f"MOS instance with more than one m: {line.strip()!r}")
    try:
        copies = int(found[0]) if found else 1
    except ValueError:
        raise ValueError(f"MOS instance with a copy count that is not a whole number: {line.strip()!r}") from None
    if copies < 1:
        raise ValueError(f"MOS instance with {copies} copies: {line.strip()!r}")
    return copies


def merge_copies(text):
    """The netlist with identical parallel MOS instances of each subcircuit merged into one of m copies.

    An extraction lists every finger as its own instance. Instances with the same nets and the same
    parameters have the same Y-parameters together as one instance of their summed m, and they
    simulate many times faster so. The kit draws l and w once per instance, so the merged netlist
    is not fit for mismatch samples.
    """
    lines, groups = [], {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() in (".subckt", ".ends"):
            groups = {}
        if _mos_words(line) is None:
            lines.append(line)
            continue
        copies = _copies(line)
        key = " ".join(word for word in words[1:] if not word.startswith("m="))
        if key in groups:
            groups[key][2] += copies
            continue
        groups[key] = [words[0], key, copies]
        lines.append(groups[key])
    return "\n".join(line if isinstance(line, str) else f"{line[0]} {line[1]} m={line[2]}" for line in lines) + "\n"


def mos_count(text):
    """(instances, copies) of the MOS devices in a netlist, copies counting each instance m times."""
    instances = copies = 0
    for line in text.splitlines():
        if _mos_words(line) is not None:
            instances += 1
            copies += _copies(line)
    return instances, copies
