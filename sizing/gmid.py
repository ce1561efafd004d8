"""gm/ID and ID/W of nfet_01v8 and pfet_01v8 against VGS at the typical corner."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import common  # noqa: E402

LENGTHS = [0.15, 0.3, 0.5]
WIDTH = 2.0
STEP = 0.025


def deck(device, length, vdd):
    area = WIDTH * 0.29
    perimeter = 2 * (WIDTH + 0.29)
    sign = 1 if device == "nfet" else -1
    lines = [f"{device} gm/id sweep l={length}"]
    lines += common.header_lines(common.CORNERS["tt"] | {"name": "tt"})
    lines += [
        ".option method=trap",
        f"vd d 0 {sign * vdd / 2}",
        "vg g 0 0",
        f"x1 d g 0 0 sky130_fd_pr__{device}_01v8 w={WIDTH} l={length} "
        f"as={area:.3f} ad={area:.3f} ps={perimeter:.3f} pd={perimeter:.3f}",
        ".control",
        "set num_threads=1",
        f"dc vg 0 {sign * vdd} {sign * STEP}",
        "wrdata sweep.txt i(vd)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_sweep(path):
    rows = []
    for line in Path(path).read_text().split("\n"):
        parts = line.split()
        if len(parts) >= 2:
            rows.append((abs(float(parts[0])), abs(float(parts[1]))))
    if len(rows) < 10:
        raise common.BenchError(f"short sweep in {path}")
    return rows


def gmid_table(rows):
    """gm/ID by central difference of ID over VGS, one row a bias point."""
    table = []
    for index in range(1, len(rows) - 1):
        vgs, current = rows[index]
        gm = (rows[index + 1][1] - rows[index - 1][1]) / (rows[index + 1][0] - rows[index - 1][0])
        if current <= 0:
            raise common.BenchError(f"no drain current at vgs={vgs}")
        table.append((vgs, gm / current, current / WIDTH, gm / WIDTH))
    return table


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default=str(common.ROOT / "build" / "sizing" / "run"))
    parser.add_argument("--out", default=str(common.ROOT / "build" / "sizing"))
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    vdd = common.CORNERS["tt"]["vdd"]

    with open(out / "gmid.csv", "w") as table_file:
        table_file.write("device,l_um,vgs_v,gm_id_per_v,id_w_ua_um,gm_w_us_um\n")
        for device in ("nfet", "pfet"):
            for length in LENGTHS:
                folder = Path(args.run) / f"gmid_{device}_{length}"
                folder.mkdir(parents=True, exist_ok=True)
                common.run_ngspice(deck(device, length, vdd), folder, "gmid")
                for vgs, gmid, idw, gmw in gmid_table(read_sweep(folder / "sweep.txt")):
                    table_file.write(f"{device},{length},{vgs:.3f},{gmid:.3f},"
                                     f"{idw * 1e6:.3f},{gmw * 1e6:.3f}\n")
    print(f"wrote {out / 'gmid.csv'}")


if __name__ == "__main__":
    main()
