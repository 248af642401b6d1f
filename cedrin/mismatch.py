# ============================================================================
# mismatch.py  Threshold mismatch on every FinFET, from fixed seeds
# ============================================================================

import os
import re

import numpy as np

from cedrin.loop_bench import folded

SIGMA_V = 0.015
SEEDS   = (1, 2, 3, 4, 5, 6, 7, 8, 9, 10)

FINFET = re.compile(r"(?i)^[np]mos_(lvt|rvt|slvt|sram)$")


class MismatchError(ValueError):
    pass


def seeds():
    """The fixed seeds: 1 to 10, or with CEDRIN_SEEDS set, 1 to N ("100") or
    A to B ("41-60", one slice of a longer sweep run in parallel)."""
    text = os.environ.get("CEDRIN_SEEDS", "").strip()
    if not text:
        return SEEDS
    parts = text.split("-")
    if len(parts) > 2 or not all(part.isdigit() for part in parts):
        raise MismatchError(f"CEDRIN_SEEDS must be N or A-B, not {text!r}")
    first, last = (1, int(parts[0])) if len(parts) == 1 else (int(parts[0]), int(parts[1]))
    if not 1 <= first <= last <= 1000:
        raise MismatchError(f"CEDRIN_SEEDS must lie within 1 to 1000 and run upwards, not {text!r}")
    return tuple(range(first, last + 1))


def _definitions(text):
    """{lower-case name: (header, body lines)} of every .subckt."""
    found, name = {}, None
    for line in folded(text):
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt":
            if len(words) < 2:
                raise MismatchError(f"a .subckt line has no name: {line!r}")
            name = words[1].lower()
            found[name] = (words, [])
        elif key == ".ends":
            name = None
        elif name is not None and not key.startswith("*"):
            found[name][1].append(line)
    return found


def _uncommented(line):
    return line.split("$", 1)[0].rstrip()


def _instance_cell(words):
    cells = [word for word in words[1:] if "=" not in word and word.lower() != "params:"]
    if not cells:
        raise MismatchError(f"an instance line names no subcircuit: {' '.join(words)!r}")
    return cells[-1]


def apply(text, top, seed, sigma=SIGMA_V):
    """Copies of `top` and every subcircuit below it, each instance its own
    copy, with delvtrand drawn for each FinFET. Returns the netlist with the
    copies added, the copy of `top` to instantiate and the FinFET count.
    A positive delvtrand lowers the threshold."""
    definitions = _definitions(text)
    if top.lower() not in definitions:
        raise MismatchError(f"no subcircuit {top} in the netlist")
    random = np.random.default_rng(seed)
    copies, count = [], 0

    def copy(name):
        nonlocal count
        header, body = definitions[name]
        unique = f"{header[1]}__mm{seed}_{len(copies)}"
        copies.append(None)
        slot = len(copies) - 1
        lines = [" ".join([".subckt", unique, *header[2:]])]
        for line in body:
            line = _uncommented(line)
            words = line.split()
            if not words:
                continue
            kind = words[0][0].lower()
            if kind == "n" and any(FINFET.match(word) for word in words[1:]):
                if any(word.lower().startswith("delvtrand=") for word in words):
                    raise MismatchError(f"{words[0]} in {header[1]} already sets delvtrand")
                lines.append(f"{line} delvtrand={random.normal(0.0, sigma):.6e}")
                count += 1
            elif kind == "x":
                cell = _instance_cell(words)
                if cell.lower() not in definitions:
                    raise MismatchError(f"{words[0]} in {header[1]} uses {cell}, which the netlist does not define")
                child = copy(cell.lower())
                position = len(words) - 1 - words[::-1].index(cell)
                words[position] = child
                lines.append(" ".join(words))
            else:
                lines.append(line)
        lines.append(f".ends {unique}")
        copies[slot] = "\n".join(lines)
        return unique

    name = copy(top.lower())
    return text.rstrip("\n") + "\n\n* mismatch copies, seed " + str(seed) + "\n" + "\n".join(copies) + "\n", name, count
