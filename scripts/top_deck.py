"""Fill and run the ngspice decks around mr_top: benches/capture.sp and benches/blocks.sp."""

import os
import re
import string
import subprocess
from typing import NamedTuple

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")
CLOCK_NS = 20.0
FIRST_EDGE_NS = 5.0
BRIDGE_DELAY_NS = 0.05
EDGE_NS = 0.1

KIT_CELLS = ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__and2_2",
             "sky130_fd_sc_hd__and3_2"]

# rails on their pattern, then ref_lo and ref_hi
CAPTURE_INPUTS = [0.8, 0.5, 0.25, 0.3214, 0.3929, 0.4643, 0.5357, 0.6071, 0.6786, 0.75, 0.2, 0.8]

CONTROLS = (["a_en", "wr", "pre", "go"] + [f"rd{k}" for k in range(12)]
            + [f"trim_dac{k}" for k in range(8)])

# enables the latch clock; the controller drives it from ramp_go
LATCH_ENABLE = "len"


class DeckError(Exception):
    pass


def edge_ns(cycle):
    """Time of rising clock edge number cycle."""
    return FIRST_EDGE_NS + CLOCK_NS * cycle


def kit_cells(names=KIT_CELLS):
    """The kit's SPICE of the interface cells, copied as they are."""
    path = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd",
                        "spice", "sky130_fd_sc_hd.spice")
    with open(path) as handle:
        text = handle.read()
    blocks = []
    for name in names:
        match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S)
        if not match:
            raise DeckError(f"{name} is not in {path}")
        blocks.append(match.group(0))
    return "\n\n".join(blocks) + "\n"


# reltol 1e-4: at the default of 1e-3 a ramp's crossing of 0.65 V moved by 25 ns
# (1.2 counts) with the time step, and by 0.2 ns at 1e-4. Gear integration: with
# trapezoidal steps the capture stopped at ff_hot 1.5 ns after the start, with its
# timestep too small at vccd, as the controller's first outputs arrived.
OPTIONS = "klu bypass=1 reltol=1e-4 method=gear"

# Source stepping where the first Newton solve of an operating point fails. At ff and
# -40 C the capture's first solve failed, dynamic gmin stepping failed, and true gmin
# stepping ended with every pin about half way to its source (vref_hi at 0.1 V behind
# 10 kOhm and 100 pF), which ngspice took as the operating point.
#
# The capture runs at reltol 5e-5 with chgtol 1e-13, 38 % fewer time points. Against
# runs at reltol 1e-5 it agreed on all 28 raw counts of tt, ss_cold and five seeds,
# where reltol 1e-4 alone agreed on 25 (the circuit of 1ba9eb7, extracted core).
# ngspice lowers trtol to 1 for a deck with XSPICE devices, and xtrtol=7 gives it back
# the value that the block runs have, which halves the capture's time points with
# the same agreement with the reference runs (doc/failures.rst).
CAPTURE_OPTIONS = "klu bypass=1 reltol=5e-5 chgtol=1e-13 method=gear gminsteps=0 xtrtol=7"


def includes(folder):
    """Kit models and corner, the blocks, and the SPICE levels above them."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise DeckError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    cells_path = os.path.join(folder, "kit_cells.spice")
    with open(cells_path, "w") as handle:
        handle.write(kit_cells())

    lines = [f".include {header}", f".include {netlist}", f".include {cells_path}"]
    if not core_is_drawn():
        lines.append(f".include {ROOT}/spice/mr_core.sp")
    lines.append(f".include {ROOT}/spice/mr_top.sp")
    return "\n".join(lines)


def deck_levels(text):
    """Levels of the rail and reference sources of a deck, in the order of CAPTURE_INPUTS."""
    found = dict(re.findall(r"^v_(in\d+|vref_lo|vref_hi) \S+ 0 (\S+)$", text, re.M))
    names = [f"in{k}" for k in range(10)] + ["vref_lo", "vref_hi"]
    missing = [name for name in names if name not in found]
    if missing:
        raise DeckError(f"no source for {', '.join(missing)}")
    try:
        return [float(found[name]) for name in names]
    except ValueError as error:
        raise DeckError(f"a source level is not a number: {error}") from None


def fill(template, values, path, benches=BENCHES):
    """Write benches/<template> to path with every ${name} of it set from values.

    A name that the deck has and values lacks, or the other way round, fails, and so
    do rail levels that differ from CAPTURE_INPUTS, which the model is given."""
    with open(os.path.join(benches, template)) as handle:
        text = handle.read()
    if deck_levels(text) != CAPTURE_INPUTS:
        raise DeckError(f"{template}: the rail levels are not those of CAPTURE_INPUTS")
    names = set(re.findall(r"\$\{(\w+)\}", text))
    missing = sorted(names - set(values))
    unused = sorted(set(values) - names)
    if missing or unused:
        raise DeckError(f"{template}: no value for {missing}, no place for {unused}")
    if re.search(r"\$(?!\{\w+\})", text):
        raise DeckError(f"{template}: a $ that is not a ${{name}}")
    with open(path, "w") as handle:
        handle.write(string.Template(text).substitute({name: str(value) for name, value in values.items()}))
    return path


def core_is_drawn():
    """Whether the netlist brings mr_core extracted, with its wiring."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise DeckError("SIGNOFF_NETLIST must be set")
    with open(netlist) as handle:
        return re.search(r"^\.subckt\s+mr_core\s", handle.read(), re.M | re.I) is not None


def storage_node(cell):
    """A cell's storage node inside mr_top; the extraction keeps its label flat."""
    return f"xtop.xcore.xc{cell}_s" if core_is_drawn() else f"xtop.xcore.xc{cell}.s"


class ReferenceSource(NamedTuple):
    """Reference pins as the system drives them: series resistance and decoupling at the pin."""
    resistance: float
    decoupling: float


PLAIN_REFERENCE = ReferenceSource(1e3, 0.0)


def reference_values(reference=PLAIN_REFERENCE):
    """The reference pins' series resistance and decoupling, as a deck takes them."""
    if not reference.resistance > 0 or reference.decoupling < 0:
        raise DeckError(f"reference source {reference} is not a resistance and a decoupling")
    values = {"reference_ohm": f"{reference.resistance:g}"}
    for name in ("lo", "hi"):
        values[f"decoupling_{name}"] = (f"c_vref_{name} vref_{name} 0 {reference.decoupling:g}"
                                        if reference.decoupling else "* no decoupling")
    return values


def held_levels(inputs=CAPTURE_INPUTS):
    """Initial levels of the nodes that power-down holds but a deck's first solve leaves
    floating: every storage node at its input and the bus at vref_lo.

    The controller's outputs start low in d_cosim, so at t = 0 wr and pre are open,
    the storage nodes and the bus float, and the operating point put them near 0.27 V.
    Once wr closed, ref_hi's cell pulled its pin 2.2 LSB low behind 10 kOhm and 100 pF,
    still 0.3 LSB at the sample. A .nodeset did not move them, a .ic (without uic)
    does."""
    if len(inputs) != 12:
        raise DeckError(f"{len(inputs)} input levels, not 12")
    levels = [(storage_node(k), level) for k, level in enumerate(inputs)] + [("xtop.bus", inputs[10])]
    return "".join(f".ic v({node})={level:g}\n" for node, level in levels)


def bias_current(netlist=None):
    """ngspice expression for the current that mr_bias sinks from mr_ramp (ib_ramp), summed
    over the devices that carry it. Device names differ between the schematic and an
    extraction, which may also split the device in fingers or list its source first."""
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise DeckError("SIGNOFF_NETLIST must be set")
    with open(netlist) as handle:
        text = handle.read().replace("\n+", " ")
    block = re.search(r"^\.subckt\s+mr_bias\s.*?^\.ends", text, re.M | re.S | re.I)
    if not block:
        raise DeckError(f"{netlist} has no mr_bias")
    terms = []
    for line in block.group(0).splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].lower().startswith("x") or "=" in fields[5]:
            continue
        name, drain, _, source, _, model = fields[:6]
        if "ib_ramp" not in (drain, source):
            continue
        if not model.startswith("sky130_fd_pr__nfet"):
            raise DeckError(f"{netlist}: {name} on ib_ramp is {model}, not an nfet")
        sign = "+" if drain == "ib_ramp" else "-"
        terms.append(f"{sign} @m.xtop.xbias.{name.lower()}.m{model.lower()}[id]")
    if not terms:
        raise DeckError(f"{netlist}: no device of mr_bias carries ib_ramp")
    return " ".join(terms).lstrip("+ ")


def run_ngspice(deck_path, log_path, timeout_s):
    """ngspice in batch mode, failing on an error, a crash or a time-out."""
    folder = os.path.dirname(deck_path)
    try:
        with open(log_path, "w") as log:
            result = subprocess.run(["ngspice", "-b", deck_path], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise DeckError(f"{deck_path}: time-out after {timeout_s} s") from None
    with open(log_path) as handle:
        text = handle.read()
    if result.returncode != 0:
        raise DeckError(f"{deck_path}: ngspice exit {result.returncode}, see {log_path}")
    for pattern in (r"^Error", r"simulation\(s\) aborted", r"Timestep too small",
                    r"doAnalyses: .*too small"):
        if re.search(pattern, text, re.M | re.I):
            raise DeckError(f"{deck_path}: '{pattern}' in {log_path}")
    return text
