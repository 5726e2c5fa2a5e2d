import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
from matplotlib.ticker import EngFormatter

SIZE = (6.4, 4.2)
DPI = 100
LIMIT_BYTES = 150_000


def new(rows=1, columns=1, **keywords):
    keywords.setdefault("figsize", SIZE)
    return plt.subplots(rows, columns, dpi=DPI, **keywords)


def frequency_axis(axes, label=True):
    axes.set_xscale("log")
    axes.xaxis.set_major_formatter(EngFormatter(unit="Hz"))
    if label:
        axes.set_xlabel("frequency")


def engineering(value, unit, places=None):
    return EngFormatter(unit=unit, places=places, sep=" ")(value)


def save(figure, path):
    path = Path(path)
    figure.tight_layout()
    # no software tag, so that a redraw with the same data gives the same file
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    size = path.stat().st_size
    if size >= LIMIT_BYTES:
        raise ValueError(f"{path} is {size} bytes, over the {LIMIT_BYTES} byte limit")
    print(f"{path}: {size / 1000:.1f} kB")


def arguments(description, runs="+"):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("runs", nargs=runs, type=Path, metavar="RUN", help="signoff sim output folder")
    parser.add_argument("png", type=Path, metavar="PNG", help="picture to write")
    return parser


def run(draw):
    """Calls `draw` and turns a bad or missing input into a message and exit status 1."""
    try:
        draw()
    except (OSError, ValueError) as error:
        print(f"{Path(sys.argv[0]).stem}: {error}", file=sys.stderr)
        sys.exit(1)
