"""Inverter and inverter-pair delay tables against width, length and load at tt, ss and ff."""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import common  # noqa: E402

PERIOD = 4e-9
CORNER_NAMES = ["tt", "ss", "ff"]

# inverter rows: (length, nfet width, pfet width), each against every load
INVERTERS = [
    (0.15, 0.42, 0.84), (0.15, 0.42, 1.26), (0.15, 1.0, 3.0), (0.15, 2.0, 6.0),
    (0.3, 0.42, 1.26), (0.3, 0.42, 1.68), (0.3, 1.0, 4.0),
    (0.5, 0.42, 1.68),
]
LOADS_FF = [2, 5, 10, 20, 40]

# inverter-pair rows: (length, nfet width, pfet width), loaded by the next pair and an extra capacitor
PAIRS = [
    (0.15, 0.42, 0.84), (0.15, 0.42, 1.26), (0.15, 0.65, 1.95),
    (0.3, 0.42, 0.84), (0.3, 0.42, 1.26), (0.3, 0.42, 1.68), (0.3, 0.65, 1.95), (0.3, 0.65, 2.6),
    (0.5, 0.42, 1.68), (0.5, 0.65, 2.6),
]
PAIR_EXTRA_FF = [0, 3, 6]


def device(name, drain, gate, source, kind, width, length):
    area = width * 0.29
    perimeter = 2 * (width + 0.29)
    return (f"{name} {drain} {gate} {source} {source} sky130_fd_pr__{kind}_01v8 w={width} l={length} "
            f"as={area:.4f} ad={area:.4f} ps={perimeter:.4f} pd={perimeter:.4f}")


def inverter(prefix, node_in, node_out, length, width_n, width_p):
    return [device(f"xn{prefix}", node_out, node_in, "0", "nfet", width_n, length),
            device(f"xp{prefix}", node_out, node_in, "vdd", "pfet", width_p, length)]


def measures(tag, node_in, node_out, inverting):
    """Output rising (_r) and falling (_f) delays on the second input edges."""
    to_rise, to_fall = ("fall", "rise") if inverting else ("rise", "fall")
    return [
        f".meas tran {tag}_r trig v({node_in}) val='vdd/2' {to_rise}=2 targ v({node_out}) val='vdd/2' rise=2",
        f".meas tran {tag}_f trig v({node_in}) val='vdd/2' {to_fall}=2 targ v({node_out}) val='vdd/2' fall=2",
    ]


def deck(cor):
    lines = [f"delay tables {cor['name']}"]
    lines += common.header_lines(cor)
    lines += [".option method=trap", "vdd vdd 0 {vdd}",
              f"vin src 0 pulse(0 {{vdd}} 1n 100p 100p {PERIOD / 2 - 100e-12} {PERIOD})"]
    tags = []

    for index, (length, width_n, width_p) in enumerate(INVERTERS):
        for load in LOADS_FF:
            tag = f"inv{index}_{load}"
            # shaping pair at the same size gives the table's input slew
            lines += inverter(f"{tag}s1", "src", f"{tag}s", 0.15, 0.42, 1.26)
            lines += inverter(f"{tag}s2", f"{tag}s", f"{tag}i", length, width_n, width_p)
            lines += inverter(f"{tag}d", f"{tag}i", f"{tag}o", length, width_n, width_p)
            lines.append(f"c{tag} {tag}o 0 {load}f")
            lines += measures(tag, f"{tag}i", f"{tag}o", True)
            tags.append((tag, "inv", length, width_n, width_p, load))

    for index, (length, width_n, width_p) in enumerate(PAIRS):
        for extra in PAIR_EXTRA_FF:
            tag = f"pair{index}_{extra}"
            # four pairs in a row, each tap with the extra load, the third one measured
            lines += inverter(f"{tag}s1", "src", f"{tag}t0", 0.15, 0.42, 1.26)
            for cell in range(4):
                lines += inverter(f"{tag}c{cell}a", f"{tag}t{cell}", f"{tag}m{cell}", length, width_n, width_p)
                lines += inverter(f"{tag}c{cell}b", f"{tag}m{cell}", f"{tag}t{cell + 1}", length, width_n,
                                  width_p)
                if extra:
                    lines.append(f"c{tag}x{cell} {tag}t{cell + 1} 0 {extra}f")
            lines += measures(tag, f"{tag}t2", f"{tag}t3", False)
            tags.append((tag, "pair", length, width_n, width_p, extra))

    lines += [".tran 4p 10n", ".control", "set num_threads=1", "run", ".endc", ".end"]
    return "\n".join(lines) + "\n", tags


MEASURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s+targ=", re.M)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default=str(common.ROOT / "build" / "sizing" / "run"))
    parser.add_argument("--out", default=str(common.ROOT / "build" / "sizing"))
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    results = {}
    for name in CORNER_NAMES:
        cor = dict(common.CORNERS[name], name=name)
        folder = Path(args.run) / f"delay_{name}"
        folder.mkdir(parents=True, exist_ok=True)
        text, tags = deck(cor)
        found = {key: float(value) for key, value in MEASURE.findall(common.run_ngspice(text, folder, "delay"))}
        for tag, kind, length, width_n, width_p, load in tags:
            try:
                rise, fall = found[f"{tag}_r"], found[f"{tag}_f"]
            except KeyError as missing:
                raise common.BenchError(f"measure {missing} missing at {name}") from None
            results.setdefault((tag, kind, length, width_n, width_p, load), {})[name] = (rise, fall)

    with open(out / "delay.csv", "w") as table:
        table.write("kind,l_um,wn_um,wp_um,load_ff,corner,t_rise_ps,t_fall_ps,t_mean_ps\n")
        for (tag, kind, length, width_n, width_p, load), by_corner in results.items():
            for name in CORNER_NAMES:
                rise, fall = by_corner[name]
                table.write(f"{kind},{length},{width_n},{width_p},{load},{name},"
                            f"{rise * 1e12:.1f},{fall * 1e12:.1f},{(rise + fall) * 0.5e12:.1f}\n")
    with open(out / "delay_ratio.csv", "w") as table:
        table.write("kind,l_um,wn_um,wp_um,load_ff,tt_ps,ss_ps,ff_ps,k_ss_ff\n")
        for (tag, kind, length, width_n, width_p, load), by_corner in results.items():
            mean = {name: sum(by_corner[name]) * 0.5e12 for name in CORNER_NAMES}
            table.write(f"{kind},{length},{width_n},{width_p},{load},{mean['tt']:.1f},{mean['ss']:.1f},"
                        f"{mean['ff']:.1f},{mean['ss'] / mean['ff']:.2f}\n")
    print(f"wrote {out / 'delay.csv'} and {out / 'delay_ratio.csv'}")


if __name__ == "__main__":
    main()
