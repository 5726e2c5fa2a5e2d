import tomllib
from pathlib import Path

import numpy as np

from pigvolt.mismatch import read_samples
from plots import figure
from plots.runs import RunError

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "pigvolt.limits.toml"


def trimmed_limits():
    rows = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}
    row = rows.get("vref_trimmed_mismatch")
    if row is None or "min" not in row or "max" not in row:
        raise RunError(f"{LIMITS}: no vref_trimmed_mismatch row with min and max")
    return row["min"], row["max"]


def draw():
    parser = figure.arguments("histograms of VREF before and after trim over the mismatch samples",
                              runs=1)
    parser.add_argument("--samples", type=int, metavar="N", default=300, help="samples that the run must hold")
    arguments = parser.parse_args()
    samples = [sample for sample in read_samples(arguments.runs[0], arguments.samples) if isinstance(sample, dict)]
    untrimmed = np.array([sample["vref_untrimmed"] for sample in samples])
    trimmed = np.array([sample["vref_trimmed"] for sample in samples])
    low, high = trimmed_limits()

    plot, (before, after) = figure.new(1, 2, sharey=True)
    for axes, values, title in ((before, untrimmed, "before trim"), (after, trimmed, "after trim")):
        axes.hist(values * 1e3, bins="auto", color="tab:blue", edgecolor="white", label="samples")
        mean = figure.engineering(values.mean(), "V", 4)
        sigma = figure.engineering(values.std(ddof=1), "V", 2)
        axes.set_title(f"{title}: mean {mean}, σ {sigma}", fontsize="medium")
        axes.set_xlabel("VREF (mV)")
        axes.grid(True, alpha=0.3)
    for limit in (low, high):
        after.axvline(limit * 1e3, color="tab:red", linestyle="--",
                      label="limits" if limit == low else None)
    after.legend(loc="upper right", fontsize="small")
    before.set_ylabel(f"samples ({len(trimmed)} of {arguments.samples} measured)")
    figure.save(plot, arguments.png)


if __name__ == "__main__":
    figure.run(draw)
