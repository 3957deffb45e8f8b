# ============================================================================
# netlist_count.py             MOSFETs under a subcircuit, expanded
# ============================================================================

import re

KIT_MOSFET = re.compile(r"^sky130_fd_pr__[np]fet_", re.IGNORECASE)
KIT_DEVICE = re.compile(r"^sky130_fd_pr__", re.IGNORECASE)


class CountError(ValueError):
    pass


def subcircuits(text):
    """Map each subcircuit name to the model or subcircuit names it instantiates."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)

    bodies = {}
    current = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise CountError(f"subcircuit {words[1]} opens inside {current}")
            current = words[1].lower()
            bodies[current] = []
        elif keyword == ".ends":
            if current is None:
                raise CountError("an .ends without its .subckt")
            current = None
        elif current is not None and keyword.startswith("x"):
            targets = [word for word in words[1:] if "=" not in word]
            if not targets:
                raise CountError(f"instance with no subcircuit name: {line}")
            bodies[current].append(targets[-1].lower())
    if current is not None:
        raise CountError(f"subcircuit {current} has no .ends")
    return bodies


def mosfets(text, top):
    """Kit MOSFETs under subcircuit top, every level expanded."""
    bodies = subcircuits(text)
    memo = {}

    def count(name, path):
        if KIT_MOSFET.match(name):
            return 1
        if KIT_DEVICE.match(name):
            return 0
        if name in path:
            raise CountError(f"subcircuit {name} instantiates itself")
        if name not in bodies:
            raise CountError(f"subcircuit {name} is not defined")
        if name not in memo:
            memo[name] = sum(count(child, path | {name}) for child in bodies[name])
        return memo[name]

    return count(top.lower(), frozenset())
