"""SPICE netlist reading"""


class NetlistError(RuntimeError):
    """A netlist cannot be read."""


def logical_lines(text):
    """Lines with comments removed and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def split_parameters(words):
    """Positional words and name=value pairs of an instance or subcircuit line."""
    positional, parameters = [], {}
    for word in words:
        if "=" in word:
            name, value = word.split("=", 1)
            parameters[name.lower()] = value
        else:
            positional.append(word)
    return positional, parameters


def read_subcircuits(paths):
    """Subcircuit definitions: ports, default parameters and body lines."""
    subcircuits = {}
    for path in paths:
        current = None
        for line in logical_lines(path.read_text()):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                ports, defaults = split_parameters(words[2:])
                current = {"ports": ports, "defaults": defaults, "body": []}
                subcircuits[words[1].lower()] = current
            elif keyword == ".ends":
                current = None
            elif current is not None:
                current["body"].append(words)
    return subcircuits


def included_files(path, seen=None):
    """The netlist file and every file that it includes, in reading order."""
    seen = [] if seen is None else seen
    path = path.resolve()
    if path in seen:
        return seen
    if not path.is_file():
        raise NetlistError(f"{path} is missing")
    seen.append(path)
    for line in logical_lines(path.read_text()):
        words = line.split()
        if words[0].lower() == ".include" and len(words) > 1:
            included_files(path.parent / words[1].strip("\"'"), seen)
    return seen
