# Unit HBTs merged where no mismatch is drawn
"""The extracted core and the schematic buffers build every HBT pair from npn13G2 unit instances, so that the
mismatch of a side averages over its units. At a corner without mismatch models, the units of one set that share
all four nets are one device repeated, and ngspice gives the same results for one instance with m = the set's size:
a 16-unit set against one m = 16 instance agreed to 1e-9 in a DC sweep at 125 C with self-heating and in .noise from
1 kHz to 1 GHz, and a doubler deck gave the same ring frequency to 1e-5 (doc/layout.rst). The merge leaves every net and every parasitic as it was, and a run with mismatch
models keeps every unit."""

import re

# A unit instance on one line: name, collector, base, emitter, substrate, the cell and Nx=1, and nothing else
UNIT = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+npn13g2\s+nx=1\s*$", re.I)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I)

# The cells whose pairs carry the clock. The bias cell keeps its units: its operating point sets the pump's disabled
# groups, whose nodes are held only by leakage, and with its units merged the model bench's charge fit at the fast
# corner moved by 5 fC a cycle and the whole chip found no operating point at typical (doc/design_notes.rst).
CELLS = ("ring_core", "fwd_buffer", "quad_buffer", "cml_div2", "cml_div2_light")
ENDS = re.compile(r"^\s*\.ends\b", re.I)
MISMATCH = re.compile(r"^\s*\.lib\s+\S+\s+\w+_mismatch\s*$", re.I | re.M)


def has_mismatch(header_text):
    """True when the header draws mismatch: any of its model sections is a _mismatch one."""
    return bool(MISMATCH.search(header_text))


def merge(text, cells=CELLS):
    """(text, units, instances): text with each set of npn13G2 unit instances inside one subcircuit named in cells
    that share all four nets written as the set's first instance with m = the set's size, in the place of that first
    instance.

    A unit line followed by a continuation line is left as it is.
    """
    lines = text.split("\n")
    cells = {cell.lower() for cell in cells}

    # Count each set, subcircuit by subcircuit, and note where its first instance stands
    first, count, member, scope, inside = {}, {}, {}, 0, False
    for index, line in enumerate(lines):
        opened = SUBCKT.match(line)
        if opened or ENDS.match(line):
            scope += 1
            inside = bool(opened) and opened[1].lower() in cells
            continue
        following = lines[index + 1] if index + 1 < len(lines) else ""
        match = UNIT.match(line) if inside else None
        if not match or following.lstrip().startswith("+"):
            continue
        key = (scope, tuple(net.lower() for net in match.groups()[1:]))
        first.setdefault(key, index)
        count[key] = count.get(key, 0) + 1
        member[index] = key

    # Write each set once, at its first instance
    out = []
    for index, line in enumerate(lines):
        key = member.get(index)
        if key is None:
            out.append(line)
        elif first[key] == index:
            out.append(f"{UNIT.match(line)[1]} {' '.join(key[1])} npn13G2 Nx=1 m={count[key]}")
    return "\n".join(out), len(member), len(first)
