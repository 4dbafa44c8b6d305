"""Runs ngspice for the command benches, inside signoff or on its own (make sim)."""

import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LEAF_CELLS = ["kw_bias", "kw_mixer", "kw_ifamp", "kw_envdet", "kw_dco", "kw_div16"]
CORE_BLOCKS = ["kw_mixer", "kw_ifamp", "kw_envdet"]
MODELS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice")

CORNERS = {
    "tt": ("tt", "typ"),
    "ss": ("ss", "wcs"),
    "ff": ("ff", "bcs"),
}

# a node with no DC path shows as a singular matrix before gmin or source stepping hide it
FLOATING = re.compile(r"singular matrix", re.IGNORECASE)

# ngspice reports that void a run
FATAL = re.compile(r"(^|\s)(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                   r"singular matrix|no convergence|could not find", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def standalone_setup(workdir, process, temp, vdd, core_netlist=None):
    """Header and cell netlist for a run outside signoff, with the kit's models and OSDI devices.

    With core_netlist (an extracted kw_core, as `signoff extract` writes it) the netlist holds
    that kw_core in place of the schematic blocks kw_mixer, kw_ifamp and kw_envdet."""
    if process not in CORNERS:
        raise ValueError(f"unknown process corner {process}")
    mos, passive = CORNERS[process]
    models = os.path.join(MODELS, "models")
    header = os.path.join(workdir, "header.spice")
    with open(header, "w") as out:
        out.write(f"* {process}, {vdd} V, {temp} C\n")
        out.write(f".lib {models}/cornerMOSlv.lib mos_{mos}\n")
        out.write(f".lib {models}/cornerMOShv.lib mos_{mos}\n")
        out.write(f".lib {models}/cornerRES.lib res_{passive}\n")
        out.write(f".lib {models}/cornerCAP.lib cap_{passive}\n")
        out.write(f".lib {models}/cornerHBT.lib hbt_{passive}\n")
        out.write(f".lib {models}/cornerDIO.lib dio_{mos}\n")
        out.write(f".option itl1=1000\n.temp {temp}\n.param vdd={vdd}\n")
    netlist = os.path.join(workdir, "cells.spice")
    cells = [c for c in LEAF_CELLS if not (core_netlist and c in CORE_BLOCKS)]
    with open(netlist, "w") as out:
        for cell in cells:
            with open(os.path.join(ROOT, "cells", cell + ".spice")) as source:
                out.write(source.read() + "\n")
        if core_netlist:
            with open(core_netlist) as source:
                out.write(source.read() + "\n")
    init = os.path.join(workdir, ".spiceinit")
    with open(init, "w") as out:
        out.write("set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n")
        for device in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"):
            out.write(f"osdi {MODELS}/osdi/{device}.osdi\n")
        out.write(f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    os.environ["SPICE_USERINIT_DIR"] = workdir
    return header, netlist


def run(deck_path, workdir, log_name=None):
    """Runs one deck in batch mode; raises SimulationError on a failed run. Returns the log."""
    log_path = os.path.join(workdir, log_name or os.path.basename(deck_path) + ".log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path], cwd=workdir, stdout=log,
                                stderr=subprocess.STDOUT)
    with open(log_path) as log:
        text = log.read()
    bad = [line for line in text.splitlines() if FATAL.search(line) or FLOATING.search(line)]
    if result.returncode != 0 or bad:
        raise SimulationError(f"ngspice failed on {deck_path} (exit {result.returncode}): "
                              + "; ".join(bad[:3]))
    return text


def figure(text, name):
    """The value printed as 'name = number' in a log; raises if absent."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
    if not found:
        raise SimulationError(f"no figure {name} in the log")
    return float(found[-1])
