"""Supply current of the whole rf_core with the clock stopped, asleep and awake, split by block."""
import math
import re

from rfmeas import bench, spice

SUPPLIES = ("VDD", "VDDA")
NODES = {"C": 2, "R": 2, "L": 2, "D": 2, "M": 4}  # node count of the plain elements that rf_core may hold


def logical_lines(text):
    """Lines with '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise ValueError("a continuation line comes before any line")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def element_nodes(tokens):
    """(first node index, node count, block) of an element line; the block is the subcircuit an X line calls
    and the element type otherwise."""
    kind = tokens[0][0].upper()
    if kind == "X":
        plain = [token for token in tokens[1:] if "=" not in token]
        if len(plain) < 2:
            raise ValueError(f"instance {tokens[0]} has no nodes")
        return 1, len(plain) - 1, plain[-1]
    if kind in NODES:
        if len(tokens) < NODES[kind] + 1:
            raise ValueError(f"element {tokens[0]} has too few nodes")
        return 1, NODES[kind], kind
    raise ValueError(f"element {tokens[0]} of a kind that the supply split does not know")


def split_supplies(text, name="rf_core", supplies=SUPPLIES):
    """The subcircuit name from text with every element that touches a supply fed from a port of its own, and
    the meters: (port, instance, block, supply) for each such connection.

    The new ports (SUPPLY_INSTANCE) follow the original ports, so a bench joins each to its supply through a
    zero-volt source and reads each element's current on its own. Other subcircuits in text are kept as they
    are."""
    lines = logical_lines(text)
    starts = [index for index, line in enumerate(lines) if re.match(rf"(?i)^\.subckt\s+{re.escape(name)}\s", line)]
    if len(starts) != 1:
        raise ValueError(f"{len(starts)} definitions of {name} found")
    start = starts[0]
    ends = [index for index in range(start + 1, len(lines)) if re.match(r"(?i)^\.ends\b", lines[index])]
    if not ends:
        raise ValueError(f"{name} has no .ends")
    end = ends[0]
    header = lines[start].split()
    ports = [port.upper() for port in header[2:] if "=" not in port]
    wanted = {supply.upper() for supply in supplies}
    missing = wanted - set(ports)
    if missing:
        raise ValueError(f"{name} has no port {', '.join(sorted(missing))}")

    meters, body = [], []
    for line in lines[start + 1:end]:
        tokens = line.split()
        if tokens[0].startswith("."):
            if tokens[0].lower() == ".subckt":
                raise ValueError(f"a subcircuit is defined inside {name}")
            body.append(line)
            continue
        first, count, block = element_nodes(tokens)
        for index in range(first, first + count):
            supply = tokens[index].upper()
            if supply in wanted:
                port = f"{supply}_{tokens[0].upper()}"
                if port not in [meter[0] for meter in meters]:
                    meters.append((port, tokens[0].upper(), block.lower(), supply))
                tokens[index] = port
        body.append(" ".join(tokens))
    if not meters:
        raise ValueError(f"no element of {name} touches {', '.join(supplies)}")
    new_header = " ".join(header + [meter[0] for meter in meters])
    rest = lines[:start] + lines[end + 1:]
    return "\n".join(rest + [new_header] + body + [lines[end]]) + "\n", meters


def meter_lines(meters, prefix="Vmeter"):
    """A zero-volt source from each supply to each split port, named after the port."""
    return [f"{prefix}_{port} {supply} {port} 0" for port, _, _, supply in meters]


def meter_vector(port, prefix="Vmeter"):
    return f"i({prefix}_{port})".lower()


def group_name(block, supply):
    return f"{block}_{supply}".lower()


def block_currents(values, meters, tag="", prefix="Vmeter"):
    """Current drawn by each block (subcircuit name and supply), summed over its instances, from the printed
    values {tag + port: amperes}; and by each instance. A missing or non-finite reading raises."""
    names = [f"{tag}{port}".lower() for port, _, _, _ in meters]
    readings = spice.finite(values, *names)
    groups, instances = {}, {}
    for (port, instance, block, supply), current in zip(meters, readings):
        key = group_name(block, supply)
        groups[key] = groups.get(key, 0.0) + current
        instances[(instance.lower(), supply.lower())] = current
    return groups, instances


def reading_lines(meters, tag, at, before, prefix="Vmeter"):
    """Measures of each meter's current at time at as tag + port, of both supplies at at, and of their sum at
    the earlier time before, for a check that the current has settled."""
    lines, printed = [], []
    for port, _, _, _ in meters:
        vector = f"{tag}{port}".lower()
        lines.append(f"meas tran {vector} find {meter_vector(port, prefix)} at={at:.6g}")
        printed.append(vector)
    lines += [f"meas tran {tag}vdd_total find drawn at={at:.6g}", f"meas tran {tag}vdda_total find drawn_array at={at:.6g}",
              f"meas tran {tag}vdd_before find supplied at={before:.6g}"]
    printed += [f"{tag}vdd_total", f"{tag}vdda_total", f"{tag}vdd_before"]
    return lines + ["print " + " ".join(printed[index:index + 8]) for index in range(0, len(printed), 8)]


def supply_lines():
    """The supplies' currents as vectors: drawn (VDD), drawn_array (VDDA) and supplied (both)."""
    return ["let drawn = -i(vsupply)", "let drawn_array = -i(vdda)", "let supplied = drawn + drawn_array"]


def summary(values, meters, tag="", tolerance=1e-3):
    """Total, VDDA and per-block currents from the printed values. The blocks must add up to the supplies."""
    groups, instances = block_currents(values, meters, tag)
    vdd, vdda, before = spice.finite(values, f"{tag}vdd_total", f"{tag}vdda_total", f"{tag}vdd_before")
    total = vdd + vdda
    summed = sum(groups.values())
    if not math.isclose(summed, total, rel_tol=tolerance, abs_tol=1e-15):
        raise spice.SimulationError(f"the blocks draw {summed:.4g} A and the supplies deliver {total:.4g} A")
    return {"total": total, "vdda": vdda, "before": before, "groups": groups, "instances": instances}


def core_text():
    return (bench.ROOT / "spice" / "rf_core.sp").read_text()


def written_lines(words, tag, bits=16):
    """The number of array bits still in their written state at the end, as tag_held."""
    lines = [f"let {tag}_held = 0"]
    for row, word in enumerate(words):
        for column in range(bits):
            high, low = (f"v({bench.cell_node(column, row, side, 'xcore.')})[length(time) - 1]" for side in ("q", "qb"))
            if not word >> column & 1:
                high, low = low, high
            lines.append(f"let {tag}_held = {tag}_held + ({high} gt {low})")
    return lines + [f"print {tag}_held"]


def state_currents(values, meters, name, end, rail=None, bits=256, tolerance=0.005):
    """The whole core's currents in one state (asleep or awake) from a run's printed values tagged name, with
    its blocks adding up to the supplies. The run must reach its end with every written bit held, and a run
    asleep must keep its rail within tolerance of the settled rail it started from."""
    held, stop, level = spice.finite(values, f"{name}_held", f"{name}_stop_time", f"{name}_rail")
    if stop < end * 0.999:
        raise spice.SimulationError(f"the {name} run stopped at {stop:.4g} s")
    if int(held) != bits:
        raise spice.SimulationError(f"the core {name} holds {int(held)} of the {bits} written bits")
    if rail is not None and abs(level - rail) > tolerance:
        raise spice.SimulationError(f"the sleep rail moved from {rail:.4f} V to {level:.4f} V")
    return summary(values, meters, f"{name}_") | {"rail": level}


def figures(found):
    """Bench figures in nA: the whole core asleep and awake, the array and replica from VDDA asleep, each block
    asleep, and each block awake."""
    asleep, awake = found["asleep"], found["awake"]
    if not awake["total"] > 0:
        raise spice.SimulationError(f"the core awake draws {awake['total']:g} A")
    result = {"core_asleep_na": asleep["total"] * 1e9, "core_awake_na": awake["total"] * 1e9,
              "asleep_over_awake_pct": asleep["total"] / awake["total"] * 100,
              "array_asleep_na": asleep["vdda"] * 1e9, "array_awake_na": awake["vdda"] * 1e9}
    result |= {f"{group}_na": current * 1e9 for group, current in sorted(asleep["groups"].items())}
    result |= {f"awake_{group}_na": current * 1e9 for group, current in sorted(awake["groups"].items())}
    return result


def table(found):
    """One line an instance, asleep and awake, in nA, for the bench's log."""
    lines = [f"{'instance':<10} {'supply':<6} {'asleep':>10} {'awake':>10}"]
    for key, current in found["asleep"]["instances"].items():
        lines.append(f"{key[0]:<10} {key[1]:<6} {current * 1e9:10.4g} {found['awake']['instances'][key] * 1e9:10.4g}")
    return "\n".join(lines)
