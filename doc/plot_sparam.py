"""S-parameter plot for the datasheet"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402


def main(argv):
    if len(argv) != 2:
        print("usage: plot_sparam.py SPARAM_TXT OUTPUT_PNG", file=sys.stderr)
        return 2

    # read the sweep
    table = measure.read_table(argv[0])
    frequency = measure.vector(table, "frequency").real / 1e9
    print(f"plotting {frequency.size} points from {argv[0]}")

    # draw magnitudes
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for name, label in (("s_2_1", "S21"), ("s_1_1", "S11"), ("s_2_2", "S22")):
        axis.semilogx(frequency, measure.db(measure.vector(table, name)), label=label)
    axis.axvspan(0.5, 12, color="0.92")
    axis.set_xlim(0.1, 60)
    axis.set_ylim(-40, 15)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("dB")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(loc="lower left")
    axis.set_title("sage-ladder, schematic, typical corner")
    figure.text(0.99, 0.01, "made by doc/plot_sparam.py", ha="right", fontsize=6, color="0.5")
    figure.tight_layout()
    figure.savefig(argv[1])
    print(f"wrote {argv[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
