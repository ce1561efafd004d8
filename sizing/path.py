"""Delay of each element of the stage path (leaf gate, restoring inverter, root gate, fine driver)
and the fine node's edge, in stage 2 of a line, at a few codes and corners."""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import common  # noqa: E402
import decks  # noqa: E402

CORNER_NAMES = ["tt", "ss", "ff"]
# (code, vernier): the minimum, fine 31 with the vernier unit, and the first code of band 1
CODES = [(0, 0), (31, 15), (32, 0)]
NODES = {"in": "xline.o1", "group": "xline.xs2.xmux.g{group}", "restored": "xline.xs2.xmux.r{group}",
         "mux": "xline.xs2.mout", "out": "xline.o2"}


def group_of(code):
    return decks.gray(code // decks.FINE_CODES) >> 2


def deck(cor, code, vernier):
    vdd = cor["vdd"]
    group = group_of(code)
    nodes = {key: value.format(group=group) for key, value in NODES.items()}
    lines = [f"stage path {cor['name']} code {code}"] + common.header_lines(cor)
    lines += common.netlist_lines(["inbuf", "stage", "pbuf"]) + common.parent_lines(["line"])
    lines += [".option method=trap klu", "vsup vdd 0 {vdd}",
              f"vsrc src 0 pulse({vdd} 0 0.2n 100p 100p 2.5n 20n)", "rsrc src ref 50",
              "xin ref clk vdd 0 inbuf", "cclk clk 0 60f",
              "xline clk ph0 ph90 ph180 ph270 ph360 " + " ".join(f"c{bit}" for bit in range(13)) + " vdd 0 line"]
    lines += [f"cph{phase} ph{phase} 0 46f" for phase in decks.PHASES]
    lines += [f"vc{bit} c{bit} 0 dc {level * vdd}" for bit, level in enumerate(decks.code_bits(code, vernier))]
    lines += decks.high_input_nodesets(vdd)
    for key, node in nodes.items():
        for direction in ("rise", "fall"):
            lines.append(f".meas tran {key}_{direction} when v({node})={vdd / 2:.4f} {direction}=1")
    for direction, low, high in (("rise", 0.1, 0.9), ("fall", 0.9, 0.1)):
        lines.append(f".meas tran edge_{direction} trig v({nodes['out']}) val={low * vdd:.4f} {direction}=1 "
                     f"targ v({nodes['out']}) val={high * vdd:.4f} {direction}=1")
    lines += [".tran 1p 8n 0 5p", ".control", "set num_threads=1", "run", ".endc", ".end"]
    return "\n".join(lines) + "\n"


MEASURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)", re.M)


def path_delays(found):
    """Element delays (ps) of the rising input edge and of the falling one."""
    try:
        row = {}
        for edge, other in (("rise", "fall"), ("fall", "rise")):
            row[f"leaf_{edge}"] = found[f"group_{edge}"] - found[f"in_{edge}"]
            row[f"restore_{edge}"] = found[f"restored_{other}"] - found[f"group_{edge}"]
            row[f"root_{edge}"] = found[f"mux_{other}"] - found[f"restored_{other}"]
            row[f"driver_{edge}"] = found[f"out_{edge}"] - found[f"mux_{other}"]
            row[f"stage_{edge}"] = found[f"out_{edge}"] - found[f"in_{edge}"]
            row[f"edge_{edge}"] = found[f"edge_{edge}"]
    except KeyError as missing:
        raise common.BenchError(f"measure {missing} missing") from None
    return {key: value * 1e12 for key, value in row.items()}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default=str(common.ROOT / "build" / "sizing" / "run"))
    parser.add_argument("--out", default=str(common.ROOT / "build" / "sizing"))
    parser.add_argument("--corners", default=",".join(CORNER_NAMES))
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    rows = []
    for name in args.corners.split(","):
        cor = dict(common.CORNERS[name], name=name)
        for code, vernier in CODES:
            folder = Path(args.run) / f"path_{name}_{code}_{vernier}"
            folder.mkdir(parents=True, exist_ok=True)
            text = common.run_ngspice(deck(cor, code, vernier), folder, "path")
            found = {key: float(value) for key, value in MEASURE.findall(text)}
            rows.append((name, code, vernier, path_delays(found)))

    keys = list(rows[0][3])
    with open(out / "path.csv", "w") as table:
        table.write("corner,code,vernier," + ",".join(f"{key}_ps" for key in keys) + "\n")
        for name, code, vernier, row in rows:
            table.write(f"{name},{code},{vernier}," + ",".join(f"{row[key]:.1f}" for key in keys) + "\n")
    print(f"wrote {out / 'path.csv'}")


if __name__ == "__main__":
    main()
