"""Parameter file, build and runs of the C++ loop model."""

import math
import subprocess

import common
from common import BenchError

CODES = 512
PHASES = ["ph0", "ph90", "ph180", "ph270", "ph360"]


def format_params(corner, table_ns, vernier_ps, offset_ps, gate_ps, duties, duty_input, duty_period_ps):
    """Parameter file of the loop model. Times in ps, the table as the 0 to 360 degree delay per code."""
    if sorted(table_ns) != list(range(CODES)):
        raise BenchError(f"the delay table holds {len(table_ns)} codes, not all {CODES}")
    values = [vernier_ps, offset_ps, gate_ps, duty_period_ps, duty_input] + list(table_ns.values())
    values += [duties[name] for name in PHASES]
    if not all(math.isfinite(value) for value in values):
        raise BenchError("a model parameter is not a finite number")
    lines = ["drover-model-params 1", f"corner {corner}", f"vernier_step_ps {vernier_ps:.4f}",
             f"offset_ps {offset_ps:.4f}", f"gate_delay_ps {gate_ps:.4f}", f"duty_period_ps {duty_period_ps:.4f}",
             f"duty_input {duty_input:.5f}"]
    for name in PHASES:
        widen = (duties[name] - duty_input) * duty_period_ps
        lines.append(f"tap {name[2:]} {duties[name]:.6f} {widen:.4f}")
    lines += [f"code {code} {table_ns[code] * 1e3:.4f}" for code in range(CODES)]
    lines.append("end")
    return "\n".join(lines) + "\n"


def lock_code(table_ns, period_ns):
    """Longest code whose line fits in one period."""
    fitting = [code for code in table_ns if table_ns[code] <= period_ns]
    if not fitting:
        raise BenchError(f"no code fits in {period_ns:.3f} ns")
    return max(fitting, key=lambda code: table_ns[code])


def build(binary_dir):
    proc = subprocess.run(["make", "--no-print-directory", "-s", "model-build", f"MODEL_BUILD={binary_dir}"],
                          cwd=common.ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if proc.returncode != 0:
        raise BenchError("model build failed:\n" + proc.stdout[-3000:])


def run(binary, args, log):
    proc = subprocess.run([str(binary)] + [str(arg) for arg in args], stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    with open(log, "a") as out:
        out.write(f"$ {binary} {' '.join(str(arg) for arg in args)}\n{proc.stdout}\n")
    return proc.returncode, proc.stdout
