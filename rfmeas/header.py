"""Sign-off header rewritten for the state-table search at 1.2 V and 27 C."""

import re

SEARCH_TEMPERATURE = 27
SEARCH_SUPPLY = 1.2

TEMP_LINE = re.compile(r"^(\s*)\.temp\b.*$", re.IGNORECASE)
VDD_PARAM = re.compile(r"^(\s*\.param\b.*?\bvdd\s*=\s*)(\{[^}]*\}|'[^']*'|\S+)(.*)$", re.IGNORECASE)
OPTION_TEMP = re.compile(r"^\s*\.options?\b.*\btemp\s*=", re.IGNORECASE)
LIB_LINE = re.compile(r"^(\s*\.lib\s+)(\S+)(\s+)(\S+)(\s*)$", re.IGNORECASE)
MISMATCH_SUFFIX = "_mismatch"

CONDITION_LIBRARIES = {
    "cornermoslv.lib": "process",
    "cornerres.lib": "res",
    "cornercap.lib": "cap",
}


def _split_ending(line):
    body = line.rstrip("\r\n")
    return body, line[len(body):]


def _single(lines, pattern, what):
    found = [k for k, line in enumerate(lines) if pattern.match(_split_ending(line)[0])]
    if not found:
        raise ValueError(f"header has no {what} line")
    if len(found) > 1:
        raise ValueError(f"header has {len(found)} {what} lines, expected one")
    return found[0]


def with_temperature(text, temp):
    """The header with its one .temp line set to temp and every other line kept."""
    lines = text.splitlines(keepends=True)

    # A temperature set through .option would survive the rewrite, so we refuse it.
    for line in lines:
        if OPTION_TEMP.match(line):
            raise ValueError(f"header sets the temperature in an option line: {line.strip()!r}")

    index = _single(lines, TEMP_LINE, ".temp")
    body, ending = _split_ending(lines[index])
    lines[index] = TEMP_LINE.match(body).group(1) + f".temp {temp}" + ending
    return "".join(lines)


def search_header(text, nominal=False):
    """The header with .temp 27 and vdd=1.2 written over the corner's and every other line
    kept. With nominal set, the _mismatch library sections become their plain ones."""
    lines = with_temperature(text, SEARCH_TEMPERATURE).splitlines(keepends=True)

    # supply
    index = _single(lines, VDD_PARAM, "vdd")
    body, ending = _split_ending(lines[index])
    lines[index] = VDD_PARAM.sub(lambda match: f"{match.group(1)}{SEARCH_SUPPLY}{match.group(3)}", body) + ending

    # nominal devices
    if nominal:
        for k, line in enumerate(lines):
            body, ending = _split_ending(line)
            match = LIB_LINE.match(body)
            if match and match.group(4).lower().endswith(MISMATCH_SUFFIX):
                section = match.group(4)[: -len(MISMATCH_SUFFIX)]
                lines[k] = body[: match.start(4)] + section + body[match.end(4) :] + ending

    return "".join(lines)


def search_conditions(text):
    """Process, res and cap sections, temperature and vdd that a header sets, as a dict."""
    lines = text.splitlines()
    conditions = {}

    # library sections
    for line in lines:
        match = LIB_LINE.match(line)
        if not match:
            continue
        library = match.group(2).strip("'\"").replace("\\", "/").rsplit("/", 1)[-1].lower()
        key = CONDITION_LIBRARIES.get(library)
        if key is None:
            continue
        if key in conditions:
            raise ValueError(f"header loads {library} twice")
        conditions[key] = match.group(4)
    for library, key in CONDITION_LIBRARIES.items():
        if key not in conditions:
            raise ValueError(f"header does not load {library}")

    # temperature and supply
    temp_line = lines[_single(lines, TEMP_LINE, ".temp")].split()
    vdd_value = VDD_PARAM.match(lines[_single(lines, VDD_PARAM, "vdd")]).group(2)
    try:
        conditions["temp"] = float(temp_line[1])
        conditions["vdd"] = float(vdd_value)
    except (IndexError, ValueError):
        raise ValueError(f"header temperature or vdd is not a plain number: {temp_line!r}, {vdd_value!r}") from None

    return {key: conditions[key] for key in ("process", "res", "cap", "temp", "vdd")}
