"""ngspice decks around mr_top for the capture, block and calibration runs."""

import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CLOCK_NS = 20.0
FIRST_EDGE_NS = 5.0
BRIDGE_DELAY_NS = 0.05
EDGE_NS = 0.1

KIT_CELLS = ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__and2_2"]

# rails on their pattern, then ref_lo and ref_hi
CAPTURE_INPUTS = [0.8, 0.5, 0.25, 0.3214, 0.3929, 0.4643, 0.5357, 0.6071, 0.6786, 0.75, 0.2, 0.8]

CONTROLS = (["a_en", "wr", "pre", "go"] + [f"rd{k}" for k in range(12)]
            + [f"trim_dac{k}" for k in range(8)])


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


def prologue(title, folder, options=OPTIONS):
    """Title, kit models, corner, blocks, and the SPICE levels above them."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise DeckError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    cells_path = os.path.join(folder, "kit_cells.spice")
    with open(cells_path, "w") as handle:
        handle.write(kit_cells())

    lines = [title, f".include {header}", f".include {netlist}", f".include {cells_path}"]
    if not core_is_drawn():
        lines.append(f".include {ROOT}/spice/mr_core.sp")
    lines.append(f".include {ROOT}/spice/mr_top.sp")
    if options:
        lines.append(f".options {options}")
    return "\n".join(lines) + "\n"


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


# Reference pins as the system drives them: series resistance and decoupling at the
# pin (none, or the largest source impedance that the datasheet allows).
REFERENCE_SOURCE = {"resistance": 1e3, "decoupling": 0.0}


def use_reference_source(resistance, decoupling):
    REFERENCE_SOURCE.update(resistance=resistance, decoupling=decoupling)


def sources(inputs=CAPTURE_INPUTS, vdda="{vdd}", vccd="{vddd}", clock=True):
    """Supplies, and the rails, references and clock through their source impedance."""
    if len(inputs) != 12:
        raise DeckError(f"{len(inputs)} input levels, not 12")
    names = [f"in{k}" for k in range(10)] + ["vref_lo", "vref_hi"]
    lines = [f"vdda vdda 0 {vdda}", f"vccd vccd 0 {vccd}", ""]
    for name, level in zip(names, inputs):
        lines.append(f"v_{name} {name}_src 0 {level}")
        if name.startswith("vref"):
            lines.append(f"r_{name} {name}_src {name} {REFERENCE_SOURCE['resistance']:g}")
            if REFERENCE_SOURCE["decoupling"]:
                lines.append(f"c_{name} {name} 0 {REFERENCE_SOURCE['decoupling']:g}")
        else:
            lines.append(f"r_{name} {name}_src {name} 1k")
    wave = clock if isinstance(clock, str) else "pulse(0 {vddd} 5n 100p 100p 9.9n 20n)" if clock else "0"
    lines += ["", f"vclk clk_src 0 {wave}", "rclk clk_src clk 200"]
    return "\n".join(lines) + "\n"


def control_resistors():
    """Controller outputs reach the macro's interface drivers through 500 ohm."""
    return "\n".join(f"r_{name} {name}_o {name}_i 500" for name in CONTROLS) + "\n"


def top_instance():
    """mr_top, the one instance with devices in every deck that shares a mismatch draw."""
    pins = ([f"in{k}" for k in range(10)] + ["vref_lo", "vref_hi", "clk", "a_en_i", "wr_i"]
            + [f"rd{k}_i" for k in range(12)] + ["pre_i", "go_i"]
            + [f"trim_dac{k}_i" for k in range(8)] + ["cmp", "vdda", "0", "vccd", "0"])
    return "xtop " + " ".join(pins) + " mr_top\n"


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
