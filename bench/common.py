"""Shared deck plumbing for the benches: corner, models, cells and ngspice runs."""

import contextlib
import fcntl
import os
import re
import subprocess
import tempfile
import threading
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
COMBINED = PDK_ROOT / "sky130A" / "libs.tech" / "combined"

# corners of signoff/drover.limits.toml, for runs outside signoff
CORNERS = {
    "tt": {"process": "tt", "vdd": 1.8, "temp": 25, "rescap": "res_typical__cap_typical",
           "res": "nom", "cap": "nom"},
    "ss": {"process": "ss", "vdd": 1.71, "temp": 110, "rescap": "res_high__cap_high",
           "res": "high", "cap": "high"},
    "ff": {"process": "ff", "vdd": 1.89, "temp": 25, "rescap": "res_low__cap_low",
           "res": "low", "cap": "low"},
}

LEAF_CELLS = ["inbuf", "lgate", "stage", "pbuf", "saff", "hcheck", "cgate", "div8", "codecap"]


class BenchError(RuntimeError):
    pass


# passives of an RC override: the res and cap parameter files and the rescap corner file
PASSIVES = {"low": ("low", "low", "res_low__cap_low"), "typical": ("nom", "nom", "res_typical__cap_typical"),
            "high": ("high", "high", "res_high__cap_high")}


def corner():
    """The corner of this run: signoff's environment first, then CORNER, then tt. Outside signoff,
    VDD, TEMP and RC (low, typical or high passives) move a corner off its definition, for the
    crossings of the ranges; such a corner is named after what moved (ff_110c_1.71v, ss_rclow), and
    a bench that keys an estimate on the name takes its slowest one."""
    name = os.environ.get("SIGNOFF_CORNER") or os.environ.get("CORNER") or "tt"
    if name not in CORNERS and not os.environ.get("SIGNOFF_VDD"):
        raise BenchError(f"unknown corner {name!r}")
    base = dict(CORNERS.get(name, CORNERS["tt"]))
    base["name"] = name
    if os.environ.get("SIGNOFF_VDD"):
        base["vdd"] = float(os.environ["SIGNOFF_VDD"])
    if os.environ.get("SIGNOFF_TEMP"):
        base["temp"] = float(os.environ["SIGNOFF_TEMP"])
    if os.environ.get("SIGNOFF_CORNER"):
        return base
    moved = []
    if os.environ.get("TEMP"):
        base["temp"] = float(os.environ["TEMP"])
        moved.append(f"{base['temp']:g}c")
    if os.environ.get("VDD"):
        base["vdd"] = float(os.environ["VDD"])
        moved.append(f"{base['vdd']:g}v")
    if os.environ.get("RC"):
        if os.environ["RC"] not in PASSIVES:
            raise BenchError(f"unknown passives {os.environ['RC']!r}: low, typical or high")
        base["res"], base["cap"], base["rescap"] = PASSIVES[os.environ["RC"]]
        moved.append(f"rc{os.environ['RC']}")
    if moved:
        base["name"] = "_".join([name] + moved)
    return base


def workdir(default_name):
    """signoff's run folder, else build/<name>/<corner>."""
    if os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"])
    else:
        path = ROOT / "build" / default_name / corner()["name"]
    path.mkdir(parents=True, exist_ok=True)
    return path


def spice_options():
    """The [spice] options of signoff/drover.toml, which signoff writes into its header."""
    with open(ROOT / "signoff" / "drover.toml", "rb") as config:
        options = tomllib.load(config).get("spice", {}).get("options")
    if not options:
        raise BenchError("signoff/drover.toml has no [spice] options")
    return options


def header_lines(cor=None):
    """Model and corner lines, the same set that signoff writes."""
    if os.environ.get("SIGNOFF_HEADER"):
        return [f".include {os.environ['SIGNOFF_HEADER']}"]
    cor = cor or corner()
    proc = cor["process"]
    cont = COMBINED / "continuous"
    lines = [
        f"* {cor['name']}",
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {cont}/parameters_fet_{proc}.spice",
        f".include {cont}/parameters_res_{cor['res']}.spice",
        f".include {cont}/parameters_cap_{cor['cap']}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {cont}/models_{part}.spice")
    lines += [
        f".include {COMBINED}/corners/{proc}.spice",
        f".include {COMBINED}/corners/{proc}/specialized_cells.spice",
        f".include {COMBINED}/rescap/{cor['rescap']}.spice",
        f".include {COMBINED}/rescap/{cor['rescap']}__lin.spice",
        f".option seed=1 {spice_options()}",
        f".temp {cor['temp']}",
        f".param vdd={cor['vdd']}",
    ]
    return lines


def netlist_lines(cells=LEAF_CELLS):
    """The leaf cells: signoff's netlist, else the schematics under spice/."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return [f".include {os.environ['SIGNOFF_NETLIST']}"]
    return [f".include {ROOT / 'spice' / (cell + '.spice')}" for cell in cells]


def parent_lines(parents):
    return [f".include {ROOT / 'spice' / (name + '.spice')}" for name in parents]


FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


# the ngspice runs of one top-level run share a pool of slots; the largest run of the sign-off held 2.3 GB, and a
# pool smaller than signoff's one bench a core would make a bench's time-out count its wait for a slot
SLOT_GB = 2.5
SLOT_POLL_S = 2


def slot_count():
    """ngspice runs allowed at once: NGSPICE_SLOTS, else one a core that this process may use (as
    taskset limits it), within memory."""
    if os.environ.get("NGSPICE_SLOTS"):
        return max(1, int(os.environ["NGSPICE_SLOTS"]))
    with open("/proc/meminfo") as info:
        total_kb = next(int(line.split()[1]) for line in info if line.startswith("MemTotal:"))
    return max(1, min(len(os.sched_getaffinity(0)), int(total_kb / 1024 ** 2 // SLOT_GB)))


POOL_LOCK = threading.Lock()


def slot_folder():
    """The pool's folder: NGSPICE_SLOT_DIR, else a new one for this top-level run, named in the
    environment so that the run's threads and subprocesses share it and runs started apart do not
    wait for each other's slots (DR69)."""
    with POOL_LOCK:
        if not os.environ.get("NGSPICE_SLOT_DIR"):
            os.environ["NGSPICE_SLOT_DIR"] = tempfile.mkdtemp(prefix="drover-ngspice-slots-")
        folder = Path(os.environ["NGSPICE_SLOT_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    return folder


@contextlib.contextmanager
def ngspice_slot():
    """Hold one slot of this run's pool for the length of a run, waiting for one if all are taken."""
    folder = slot_folder()
    count = slot_count()
    handles = [open(folder / f"slot{index}", "a") for index in range(count)]
    try:
        # try every slot in turn until one is free, so that a waiting run takes the first slot that
        # any run releases rather than queueing behind one long run
        while not any(try_lock(handle) for handle in handles):
            time.sleep(SLOT_POLL_S)
        yield
    finally:
        for handle in handles:
            handle.close()


def try_lock(handle):
    try:
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        return True
    except BlockingIOError:
        return False


def run_ngspice(deck_text, folder, name):
    """Write and run one deck in batch mode; any ngspice error fails the run."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    # ngspice's HSPICE-compatible front end expands the kit's device subcircuits about six times
    # faster than the default one; the solved waveforms are the same to the last printed digit
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    with ngspice_slot():
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(proc.stdout)
    # a recovered operating point ('Warning: Dynamic gmin stepping failed', then true gmin stepping
    # completed) is no failure; errors, failed measures and step failures are
    bad = [line for line in proc.stdout.splitlines()
           if re.search(r"(?i)\berror\b|singular matrix|timestep too small", line)
           or (re.search(r"(?i)failed", line) and not line.lstrip().startswith("Warning:"))]
    if proc.returncode != 0 or bad:
        raise BenchError(f"ngspice run {name} failed (exit {proc.returncode}): "
                         + "; ".join(bad[:5]) + f" (log {log})")
    return proc.stdout


def figures(text):
    """Every 'name = number' line of an ngspice log, the last value of each name."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found
