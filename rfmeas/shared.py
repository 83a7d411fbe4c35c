"""Results that several benches at one corner compute alike, made once and kept for the others."""
import fcntl
import hashlib
import os
import pickle
import re
from pathlib import Path

from rfmeas import bench, spice

SOURCES = ("rfmeas/*.py", "spice/*.sp")


def folder():
    return Path(os.environ.get("RF_SHARED") or bench.ROOT / "build/shared")


def subcircuits(text):
    """Each subcircuit's definition by name, the first where a name is defined twice, as ngspice takes it,
    and the lines outside any subcircuit. Comments and blank lines are dropped."""
    blocks, outside, current = {}, [], None
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            if current is not None:
                raise ValueError(f"subcircuit {current[0]} is not closed before {words[1]}")
            if len(words) < 2:
                raise ValueError("a .subckt line names no subcircuit")
            current = (words[1].lower(), [line])
        elif words[0].lower() == ".ends":
            if current is None:
                raise ValueError("an .ends line closes no subcircuit")
            current[1].append(line)
            blocks.setdefault(current[0], "\n".join(current[1]))
            current = None
        elif current is not None:
            current[1].append(line)
        else:
            outside.append(line)
    if current is not None:
        raise ValueError(f"subcircuit {current[0]} is never closed")
    return blocks, outside


def called(block):
    """Names of the subcircuits that X lines of a definition call."""
    names = set()
    for line in block.splitlines()[1:]:
        words = [word for word in line.split() if "=" not in word]
        if words and words[0][0].upper() == "X" and len(words) > 1:
            names.add(words[-1].lower())
    return names


def netlist_part(text, tops):
    """The definitions that the subcircuits tops reach, in a fixed order, with the lines outside them. A
    bench whose netlist holds other blocks as well gives the same part."""
    blocks, outside = subcircuits(text)
    missing = [name for name in tops if name.lower() not in blocks]
    if missing:
        raise ValueError(f"the netlist defines no {', '.join(missing)}")
    seen, todo = set(), [name.lower() for name in tops]
    while todo:
        name = todo.pop()
        if name in seen or name not in blocks:
            continue
        seen.add(name)
        todo += sorted(called(blocks[name]))
    return "\n".join(outside + [blocks[name] for name in sorted(seen)])


def digest(*parts):
    hashed = hashlib.sha256()
    for part in parts:
        data = part if isinstance(part, bytes) else repr(part).encode()
        hashed.update(len(data).to_bytes(8, "little") + data)
    return hashed.hexdigest()


def source_digest(root=None):
    """The project's measurement code and circuits, so that a change to either makes a new key."""
    root = bench.ROOT if root is None else Path(root)
    files = sorted(path for pattern in SOURCES for path in root.glob(pattern))
    return digest(*[(str(path.relative_to(root)), path.read_bytes()) for path in files])


def netlist_text():
    given = os.environ.get("SIGNOFF_NETLIST")
    return Path(given).read_text() if given else ""


def cached(name, key, make):
    """make()'s value, made by the first bench to ask for key and read back by the others. A bench that
    asks while another makes it waits for it; one that finds no value after that makes its own."""
    where = folder()
    where.mkdir(parents=True, exist_ok=True)
    path = where / f"{name}_{key[:32]}.pickle"
    with open(where / f"{name}_{key[:32]}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if path.is_file():
            with open(path, "rb") as handle:
                stored = pickle.load(handle)
            if stored.get("key") != key:
                raise spice.SimulationError(f"{path} holds another key")
            print(f"{name}: taken from the run in {stored['made_in']}")
            return stored["value"]
        value = make()
        part = path.with_suffix(".part")
        with open(part, "wb") as handle:
            pickle.dump({"key": key, "made_in": str(bench.folder()), "value": value}, handle)
        part.replace(path)
        return value
