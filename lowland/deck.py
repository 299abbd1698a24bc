"""Counts of an ngspice deck and of the sessions that ran it."""

import re

FET = re.compile(r"sky130_fd_pr__(special_)?[np]fet_\w+$", re.I)
KIT = re.compile(r"sky130_fd_pr__\w+$", re.I)
RUSAGE = {
    "iterations": re.compile(r"^Total iterations = (\d+)\s*$", re.M),
    "tran_iterations": re.compile(r"^Transient iterations = (\d+)\s*$", re.M),
    "timepoints": re.compile(r"^Transient timepoints = (\d+)\s*$", re.M),
}


def logical_lines(text):
    """Deck lines with continuations joined, comments and control blocks dropped."""
    lines, control = [], False
    for raw in text.splitlines():
        line = raw.split(" $ ")[0].split("\t$ ")[0].rstrip()
        word = line.split()[0].lower() if line.split() else ""
        if word == ".control":
            control = True
            continue
        if word == ".endc":
            control = False
            continue
        if control or not word or word.startswith("*"):
            continue
        if word.startswith("+"):
            if not lines:
                raise ValueError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line)
    return lines


def transistor_count(text):
    """MOS transistors in the deck's top level, with every subcircuit expanded.

    A kit device that is not a transistor (capacitor, resistor, diode) counts
    nothing; an instance of a subcircuit that the deck does not define is an error.
    """
    subckts, top, name = {}, [], None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if name is not None:
                raise ValueError(f"subcircuit {words[1]} opens inside {name}")
            name = words[1].lower()
            subckts[name] = []
        elif head == ".ends":
            if name is None:
                raise ValueError(".ends without .subckt")
            name = None
        elif name is not None:
            subckts[name].append(words)
        else:
            top.append(words)
    if name is not None:
        raise ValueError(f"subcircuit {name} has no .ends")

    counted = {}

    def count(lines, path):
        total = 0
        for words in lines:
            kind = words[0][0].lower()
            if kind == "m":
                total += 1
            elif kind == "x":
                nodes = [word for word in words[1:] if "=" not in word]
                if not nodes:
                    raise ValueError(f"instance {words[0]} names no subcircuit")
                cell = nodes[-1].lower()
                if FET.match(cell):
                    total += 1
                elif KIT.match(cell):
                    continue
                elif cell in subckts:
                    if cell in path:
                        raise ValueError(f"subcircuit {cell} instantiates itself")
                    if cell not in counted:
                        counted[cell] = count(subckts[cell], path | {cell})
                    total += counted[cell]
                else:
                    raise ValueError(f"instance {words[0]} of unknown subcircuit {cell}")
        return total

    return count(top, frozenset())


def session_counts(log_text):
    """Newton iterations (operating points included), transient iterations and time
    points of one ngspice session, from the last `rusage all` in its output."""
    counts = {}
    for key, pattern in RUSAGE.items():
        found = pattern.findall(log_text)
        label = pattern.pattern.split(" = ")[0]
        if not found or len(found) != len(re.findall(label + " =", log_text, re.M)):
            raise ValueError(f"no readable '{label[1:]}' in the session's output")
        counts[key] = int(found[-1])
    if counts["tran_iterations"] > counts["iterations"]:
        raise ValueError("more transient iterations than iterations in all")
    return counts
