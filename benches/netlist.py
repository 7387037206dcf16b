"""Subcircuit definitions and the closure of the subcircuits that a deck reaches."""


def logical_lines(text):
    """Lines with '+' continuations joined; comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def definitions(text):
    """Subcircuits by lower-case name (the first definition wins, as in ngspice) and the lines outside them."""
    found, outside = {}, []
    name, body = None, []
    for line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            name, body = line.split()[1].lower(), [line]
        elif word == ".ends" and name is not None:
            body.append(line)
            found.setdefault(name, "\n".join(body))
            name = None
        elif name is not None:
            body.append(line)
        else:
            outside.append(line)
    return found, outside


def instances(lines):
    """Subcircuit names instantiated by x lines."""
    names = set()
    for line in lines:
        if not line[0] in "xX":
            continue
        words = line.split()
        if "params:" in (word.lower() for word in words):
            words = words[:[word.lower() for word in words].index("params:")]
        words = [word for word in words[1:] if "=" not in word]
        if words:
            names.add(words[-1].lower())
    return names


def reached(body, subcircuits):
    """Names of the subcircuits that body instantiates, directly or through other subcircuits."""
    found, pending = set(), instances(logical_lines(body))
    while pending:
        name = pending.pop()
        if name in found or name not in subcircuits:
            continue
        found.add(name)
        pending |= instances(logical_lines(subcircuits[name]))
    return found
