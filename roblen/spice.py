"""Reading SPICE netlists."""

import re


def logical_lines(text):
    """Lines with comments dropped and continuations joined; raises ValueError on a stray '+'."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue

        # inline comments, as ngspice and Magic write them (";" and " $ ")
        line = re.split(r";| \$ ", line, maxsplit=1)[0].strip()
        if line.startswith("+"):
            if not lines:
                raise ValueError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        elif line:
            lines.append(line)
    return lines
