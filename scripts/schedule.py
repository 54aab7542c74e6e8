"""The controller's analog sequence as timed levels, for runs without the controller."""

from top_deck import BRIDGE_DELAY_NS, CLOCK_NS, CONTROLS, EDGE_NS, LATCH_ENABLE, DeckError, edge_ns

# controller timing, in cycles
T_WAKE = 50
T_PRE = 5
T_SETTLE = 15
T_TRACK = 25

# pd falls 5 ns before edge RELEASE_EDGE, capture rises in the middle of the next cycle
RELEASE_EDGE = 50
RELEASE_NS = edge_ns(RELEASE_EDGE) - 5.0
CAPTURE_NS = edge_ns(RELEASE_EDGE + 1) + 5.0
START_EDGE = RELEASE_EDGE + 2

SCHEDULED = CONTROLS + [LATCH_ENABLE]


class Schedule:
    """Levels of the controller outputs, changed at rising clock edges."""

    def __init__(self):
        self.levels = {name: [(0.0, 0)] for name in SCHEDULED}
        self.set_now("wr", 1)
        self.set_now("pre", 1)
        self.trim = 0x80
        self.set_trim_now(self.trim)
        self.marks = []
        self.clock_edges = []

    def set_now(self, name, level):
        self.levels[name][0] = (0.0, level)

    def set_trim_now(self, code):
        for bit in range(8):
            self.set_now(f"trim_dac{bit}", (code >> bit) & 1)

    def set(self, cycle, name, level, time_ns=None):
        when = edge_ns(cycle) + BRIDGE_DELAY_NS if time_ns is None else time_ns
        changes = self.levels[name]
        if when < changes[-1][0]:
            raise DeckError(f"{name}: change at {when} ns before {changes[-1][0]} ns")
        if changes[-1][1] != level:
            changes.append((when, level))

    def set_trim(self, cycle, code):
        self.trim = code
        for bit in range(8):
            self.set(cycle, f"trim_dac{bit}", (code >> bit) & 1)

    def pwl(self, name, high="{vddd}"):
        points = []
        previous = None
        for when, level in self.levels[name]:
            value = high if level else "0"
            if previous is None:
                points.append(f"0 {value}")
            else:
                points.append(f"{when:.3f}n {previous}")
                points.append(f"{when + EDGE_NS:.3f}n {value}")
            previous = value
        return "pwl(" + " ".join(points) + ")"

    def clock(self, high="{vddd}"):
        """Clock pulses only at the edges listed, as the bench's clock source shapes them."""
        points = ["0 0"]
        for cycle in sorted(set(self.clock_edges)):
            rise = edge_ns(cycle)
            points += [f"{rise:.3f}n 0", f"{rise + EDGE_NS:.3f}n {high}",
                       f"{rise + 10:.3f}n {high}", f"{rise + 10 + EDGE_NS:.3f}n 0"]
        return "pwl(" + " ".join(points) + ")"

    def sources(self):
        return "\n".join(f"v_{name} {name}_o 0 {self.pwl(name)}" for name in SCHEDULED) + "\n"


def wake(schedule):
    """pd released and every cell sampled, as a capture starts. Returns the sampling edge."""
    schedule.set(0, "a_en", 1, time_ns=RELEASE_NS + BRIDGE_DELAY_NS)
    sample = START_EDGE + T_WAKE
    schedule.set(sample, "wr", 0)
    return sample


def convert(schedule, cycle, cell, counts, trim=None, shift_ns=0.0, clocked=None):
    """Precharge, read and a ramp of a fixed number of counts from edge cycle.

    Returns the edge of the ramp's release and the edge at which the next step may start.
    With counts 0 the cell is only read, for T_SETTLE cycles. shift_ns delays the
    release after its clock edge, and the latch is clocked at the edges of the ramp
    given by clocked, a range of counts, through the clock and the latch enable."""
    if trim is not None:
        schedule.set_trim(cycle, trim)
    settle = cycle + T_PRE
    schedule.set(settle, "pre", 0)
    schedule.set(settle, f"rd{cell}", 1)
    release = settle + T_SETTLE
    end = release + counts
    if counts:
        schedule.set(release, "go", 1, time_ns=edge_ns(release) + BRIDGE_DELAY_NS + shift_ns)
        schedule.set(end, "go", 0)
        if clocked:
            if list(clocked) != list(range(clocked[0], clocked[-1] + 1)):
                raise DeckError(f"clocked counts {clocked} are not consecutive")
            if not (0 < clocked[0] and clocked[-1] < counts):
                raise DeckError(f"clocked counts {clocked[0]} to {clocked[-1]} leave the ramp of {counts}")

            # the enable changes while the clock is low, so every clocked edge is whole
            schedule.set(release, LATCH_ENABLE, 1,
                         time_ns=edge_ns(release + clocked[0]) - CLOCK_NS / 4)
            schedule.set(release, LATCH_ENABLE, 0,
                         time_ns=edge_ns(release + clocked[-1]) + CLOCK_NS * 3 / 4)
            schedule.clock_edges += [release + count for count in clocked]
    schedule.set(end, f"rd{cell}", 0)
    schedule.set(end, "pre", 1)
    schedule.marks.append({"cell": cell, "trim": schedule.trim, "read": settle, "release": release,
                           "end": end, "counts": counts, "shift_ns": shift_ns,
                           "clocked": clocked})
    return release, end + 1
