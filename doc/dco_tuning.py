import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

OUTPUT = pathlib.Path(__file__).with_name("dco_tuning.png")
FINE_TOP = 255
WINDOW_GHZ = (4.90, 5.10)
USAGE = ("usage: python3 doc/dco_tuning.py CORNER=FOLDER ... [--note TEXT]\n"
         "FOLDER is the dco bench's run folder at CORNER, which holds dco_table.csv")


def table(folder):
    path = pathlib.Path(folder) / "dco_table.csv"
    if not path.is_file():
        sys.exit(f"table missing: {path}")
    bands = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            bands.setdefault(int(row["coarse"]), {})[int(row["fine"])] = float(row["frequency_hz"]) / 1e9
    codes = sorted(bands)
    if not codes or any({0, FINE_TOP} - set(bands[c]) for c in codes):
        sys.exit(f"table without fine 0 and {FINE_TOP} for every coarse code: {path}")
    return codes, [bands[c][0] for c in codes], [bands[c][FINE_TOP] for c in codes]


def arguments(argv):
    note = ""
    if "--note" in argv:
        at = argv.index("--note")
        if at + 1 >= len(argv):
            sys.exit(USAGE)
        note = argv[at + 1]
        argv = argv[:at] + argv[at + 2:]
    runs = [argument.split("=", 1) for argument in argv]
    if not runs or any(len(pair) != 2 for pair in runs):
        sys.exit(USAGE)
    return runs, note


def main():
    runs, note = arguments(sys.argv[1:])
    figure, axis = plt.subplots(figsize=(8, 4.2))
    width = 0.8 / len(runs)

    # ONE BAR A COARSE BAND
    for index, (corner, folder) in enumerate(runs):
        codes, low, high = table(folder)
        shift = (index - (len(runs) - 1) / 2) * width
        axis.bar([c + shift for c in codes], [abs(h - l) for l, h in zip(low, high)],
                 bottom=[min(l, h) for l, h in zip(low, high)], width=width, label=corner, alpha=0.85)

    axis.axhspan(*WINDOW_GHZ, color="0.85", zorder=0, label="4.90 to 5.10 GHz")
    axis.grid(alpha=0.3)
    axis.set_xlabel("coarse code (each bar spans fine 0 to 255)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title("DCO tuning bands, coil Q = 10 (schematic)", fontsize=10)
    axis.legend(fontsize=8, loc="upper left")
    footer = "dco bench tables (dco_table.csv) at " + ", ".join(corner for corner, _ in runs)
    if note:
        footer += "; " + note
    figure.text(0.01, 0.01, footer, fontsize=6, color="0.3")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(OUTPUT, dpi=110)
    print(f"wrote {OUTPUT}")


if __name__ == "__main__":
    main()
