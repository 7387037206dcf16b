"""Reuse of an ngspice run whose deck simulates exactly what an earlier run in this build did."""
import fcntl
import hashlib
import os
import pathlib
import re
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
STORE = ROOT / "build/runcache"

_version = None


def ngspice_version():
    global _version
    if _version is None:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
        if result.returncode != 0 or "ngspice" not in result.stdout:
            raise RuntimeError("ngspice -v gave no version")
        _version = result.stdout.strip()
    return _version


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


def expand_includes(text, seen=None):
    """text with each .include replaced by the file it names, so a changed file changes the key."""
    seen = set() if seen is None else seen
    parts = []
    for line in text.splitlines():
        match = re.match(r"\s*\.include\s+['\"]?([^'\"\s]+)", line, re.I)
        if not match:
            parts.append(line)
            continue
        path = pathlib.Path(match.group(1))
        if not path.is_absolute():
            raise ValueError(f"relative .include {path} cannot be keyed")
        if path in seen:
            continue
        seen.add(path)
        parts.append(expand_includes(path.read_text(), seen))
    return "\n".join(parts)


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


def library_stamps(header):
    """Size and time of each model library that the header names, so a changed kit changes the key."""
    stamps = []
    for match in re.finditer(r"^\s*\.lib\s+['\"]?([^'\"\s]+)", header, re.I | re.M):
        stat = pathlib.Path(match.group(1)).stat()
        stamps.append(f"{match.group(1)} {stat.st_size} {stat.st_mtime_ns}")
    return "\n".join(stamps)


def key(header, netlist, levels, body, spiceinit):
    """A digest of all that a run simulates: header, the subcircuits that the body reaches, the body."""
    subcircuits, outside = definitions(expand_includes(netlist) + "\n" + levels)
    digest = hashlib.sha256()
    for part in [ngspice_version(), spiceinit, expand_includes(header), library_stamps(header),
                 "\n".join(outside)]:
        digest.update(part.encode() + b"\0")
    for name in sorted(reached(body, subcircuits)):
        digest.update(subcircuits[name].encode() + b"\0")
    digest.update(body.encode())
    return digest.hexdigest()


def snapshot(folder):
    return {path.name: (path.stat().st_mtime_ns, path.stat().st_size) for path in folder.iterdir() if path.is_file()}


def run(folder, name, digest, simulate):
    """simulate() once for each digest in this build; a later caller gets its files and output.

    Two benches that reach the same deck at once take turns on a lock, so the second waits for the
    first run and copies it. A run that fails stores nothing."""
    STORE.mkdir(parents=True, exist_ok=True)
    entry = STORE / digest
    with open(STORE / f"{digest}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (entry / "stdout").is_file():
            for path in sorted((entry / "files").iterdir()):
                shutil.copy2(path, folder / path.name)
            print(f"# {name}: the same deck already ran in this build, its results are reused")
            return (entry / "stdout").read_text()

        before = snapshot(folder)
        stdout = simulate()
        after = snapshot(folder)
        written = [file for file, stamp in after.items()
                   if before.get(file) != stamp and file.startswith(name) and file != f"{name}.sp"]

        staging = STORE / f"{digest}.partial"
        shutil.rmtree(staging, ignore_errors=True)
        (staging / "files").mkdir(parents=True)
        for file in written:
            shutil.copy2(folder / file, staging / "files" / file)
        (staging / "stdout").write_text(stdout)
        os.replace(staging, entry)
        return stdout
