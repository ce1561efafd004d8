"""Deck pieces shared by the peripheral benches."""

import os
from pathlib import Path

import common
import periph_wave as wave

STD_CELLS = (common.PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice"
             / "sky130_fd_sc_hd.spice")


def run_folder(bench):
    """signoff's folder, else RUN_ROOT/<bench>/<corner>, else build/periph/<bench>/<corner>."""
    if os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / bench
    else:
        root = Path(os.environ.get("RUN_ROOT") or common.ROOT / "build" / "periph")
        path = root / bench / common.corner()["name"]
    path.mkdir(parents=True, exist_ok=True)
    return path


def clock_source(name, node, period, delay, vdd_name="vdd", high=None):
    """Pulse source with 100 ps edges behind 50 ohm, 50 % duty."""
    high = high or period / 2 - 100e-12
    return [f"v{name} {name}_src 0 pulse(0 {{{vdd_name}}} {delay:.6e} 100p 100p {high:.6e} {period:.6e})",
            f"r{name} {name}_src {node} 50"]


def supply(name, vdd_param="vdd"):
    return f"v{name} {name} 0 {{{vdd_param}}}"


def transient(step, stop, vectors, table, start=0.0, extra=(), tmax=None):
    """Control block: trap transient, then the vectors written to table."""
    tmax = tmax or step
    lines = [".option method=trap", ".control", "set num_threads=1",
             "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
             f"tran {step:.4e} {stop:.6e} {start:.6e} {tmax:.4e}"]
    lines += list(extra)
    lines += [f"wrdata {table} " + " ".join(vectors), ".endc", ".end"]
    return lines


def deck(title, cells, body, control, std_cells=False, cor=None):
    lines = [title] + common.header_lines(cor) + common.netlist_lines(cells)
    if "saff" in cells:
        lines += common.parent_lines(["vref"])
    if std_cells:
        lines.append(f".include {STD_CELLS}")
    return "\n".join(lines + body + control) + "\n"


def simulate(text, folder, name, vectors):
    common.run_ngspice(text, folder, name)
    return wave.read_table(Path(folder) / f"{name}.txt", vectors)
