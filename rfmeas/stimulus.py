"""Piecewise-linear pin waveforms with real edges, for the benches' sources."""

EDGE = 50e-12


def pwl(events, vdd, edge=EDGE):
    """PWL points of a logic pin from (time, level) events; each change ramps over one edge after its time."""
    if not events:
        raise ValueError("a pin needs at least its level at time 0")
    events = sorted(events)
    if events[0][0] != 0:
        raise ValueError("the first event of a pin must be at time 0")
    points = [(0.0, events[0][1] * vdd)]
    level = events[0][1]
    for time, new in events[1:]:
        if new not in (0, 1):
            raise ValueError(f"logic level {new!r} is neither 0 nor 1")
        if time < points[-1][0] + edge:
            raise ValueError(f"event at {time:g} s comes within one edge of the last")
        if new != level:
            points += [(time, level * vdd), (time + edge, new * vdd)]
            level = new
    return points


def source_line(name, node, points):
    body = " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points)
    return f"V{name} {node} 0 PWL({body})"


class Pins:
    """Logic levels of every bench pin over time."""

    def __init__(self, names):
        self.events = {name: [(0.0, 0)] for name in names}

    def set(self, name, time, level):
        if name not in self.events:
            raise KeyError(name)
        if time == 0:
            self.events[name][0] = (0.0, level)
        else:
            self.events[name].append((time, level))

    def set_bus(self, name, width, time, value):
        for bit in range(width):
            self.set(f"{name}{bit}", time, value >> bit & 1)

    def lines(self, vdd, buffered, clock_pin="CLK", unbuffered=()):
        """A PWL source for each pin, driving the macro pin through a kit buffer (sg13g2_buf_4 for the clock).
        A pin in unbuffered gets its source node src_NAME alone.

        The buffers run from the bench's own supply VBENCH, so that the macro's supply current is its own.
        """
        unknown = set(unbuffered) - set(self.events)
        if unknown:
            raise KeyError(", ".join(sorted(unknown)))
        out = []
        for name, events in self.events.items():
            out.append(source_line(f"src_{name}", f"src_{name}", pwl(events, vdd)))
            if name in unbuffered:
                continue
            cell = "sg13g2_buf_4" if name == clock_pin else "sg13g2_buf_1"
            out.append(f"Xbuf_{name} {buffered(name)} src_{name} VBENCH VSS {cell}")
        return out
