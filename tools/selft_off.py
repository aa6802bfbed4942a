#!/usr/bin/env python3
# ==============================================================================
# selft_off.py    extracted netlist with npn13G2 self-heating off
# ==============================================================================
"""Set selft=0 on every npn13G2 instance of an extracted netlist.

The kit's npn13G2 defaults to selft=1 and Magic writes no selft, so every
extracted unit would simulate with its thermal node, which stalls the solver
at zero current and in the cold. The schematic sets selft=0 on each unit.

    selft_off.py EXTRACTED OUTPUT     writes OUTPUT and checks it
    selft_off.py --check NETLIST      checks a netlist only
"""

import argparse
import sys
from pathlib import Path

MODEL = "npn13g2"


class NetlistError(Exception):
    pass


# ------------------------------------------------------------------------------
# Logical lines
# ------------------------------------------------------------------------------
def logical_lines(text):
    """Lines with '+' continuations joined onto the line they continue."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def model_of(tokens):
    """Subcircuit name of an X instance: its last token before the parameters."""
    names = [token for token in tokens[1:] if "=" not in token]
    return names[-1].lower() if len(names) >= 2 else None


def is_npn(tokens):
    return bool(tokens) and tokens[0][:1].lower() == "x" and model_of(tokens) == MODEL


def selft_of(tokens):
    values = [token.split("=", 1)[1] for token in tokens if token.lower().startswith("selft=")]
    return values


# ------------------------------------------------------------------------------
# Rewrite and check
# ------------------------------------------------------------------------------
def structure(lines):
    opened = [line for line in lines if line.lower().startswith(".subckt")]
    closed = [line for line in lines if line.lower().startswith(".ends")]
    if not opened:
        raise NetlistError("no .subckt in the netlist")
    if len(opened) != len(closed):
        raise NetlistError("%d .subckt lines against %d .ends lines" % (len(opened), len(closed)))


def selft_off(text):
    lines = logical_lines(text)
    structure(lines)
    out, count = [], 0
    for line in lines:
        tokens = line.split()
        if is_npn(tokens):
            kept = [token for token in tokens if not token.lower().startswith("selft=")]
            line = " ".join(kept + ["selft=0"])
            count += 1
        out.append(line)
    if count == 0:
        raise NetlistError("no npn13G2 instance in the netlist")
    return "\n".join(out) + "\n", count


def check(text):
    """Number of npn13G2 instances, each of which must carry selft=0 once."""
    lines = logical_lines(text)
    structure(lines)
    count = 0
    for number, line in enumerate(lines, 1):
        tokens = line.split()
        if not is_npn(tokens):
            continue
        nodes = [token for token in tokens[1:] if "=" not in token][:-1]
        if len(nodes) != 4:
            raise NetlistError("line %d: npn13G2 instance %s with %d nodes" % (number, tokens[0], len(nodes)))
        values = selft_of(tokens)
        if values != ["0"]:
            raise NetlistError("line %d: npn13G2 instance %s without selft=0" % (number, tokens[0]))
        count += 1
    if count == 0:
        raise NetlistError("no npn13G2 instance in the netlist")
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--check", action="store_true")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("output", type=Path, nargs="?")
    args = parser.parse_args(argv)
    try:
        text = args.netlist.read_text()
        if args.check:
            count = check(text)
        else:
            if args.output is None:
                parser.error("an output path is needed")
            written, count = selft_off(text)
            check(written)
            args.output.parent.mkdir(parents=True, exist_ok=True)
            args.output.write_text(written)
    except (OSError, NetlistError) as error:
        print("selft_off: %s: %s" % (args.netlist, error), file=sys.stderr)
        return 1
    print("selft_off: %d npn13G2 instances with selft=0 in %s" % (count, args.output or args.netlist))
    return 0


if __name__ == "__main__":
    sys.exit(main())
