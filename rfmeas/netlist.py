"""Netlist edits for the mismatch bench."""

import re

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
COPIES = re.compile(r"(?<=\s)m=(\S+)")


def split_copies(text):
    """The netlist with every MOS instance of m copies written as m instances of one.

    The kit draws mismatch once per instance and m copies share that draw, while the layout
    draws each copy as its own cell. Reading them apart gives each cell its own draw.
    """
    lines = []
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0][:1].upper() == "X" or not any(model in words for model in MOS_MODELS):
            lines.append(line)
            continue
        found = COPIES.findall(line)
        if len(found) != 1:
            raise ValueError(f"MOS instance without exactly one m: {line.strip()!r}")
        try:
            copies = int(found[0])
        except ValueError:
            raise ValueError(f"MOS instance with a copy count that is not a whole number: {line.strip()!r}") from None
        if copies < 1:
            raise ValueError(f"MOS instance with {copies} copies: {line.strip()!r}")
        if copies == 1:
            lines.append(line)
            continue
        single = COPIES.sub("m=1", line)
        name = words[0]
        lines += [single.replace(name, f"{name}_{copy}", 1) for copy in range(copies)]
    return "\n".join(lines) + "\n"
