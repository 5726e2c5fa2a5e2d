from matplotlib.ticker import EngFormatter

from plots import figure
from plots.runs import CORNERS, RunError, bench_folders, corner_of, noise_density


def draw():
    parser = figure.arguments("output noise density, one curve per corner", runs=1)
    parser.add_argument("--untrusted", action="append", default=[], metavar="CORNER",
                        help="mark the curve of this corner as not trusted")
    arguments = parser.parse_args()

    curves = {}
    for name, folder in bench_folders(arguments.runs[0], "noise").items():
        corner = corner_of(name)
        if corner in curves:
            raise RunError(f"{arguments.runs[0]}: more than one noise simulation at {corner}")
        curves[corner] = noise_density(folder)

    plot, axes = figure.new()
    for corner in (corner for corner in CORNERS if corner in curves):
        frequency, density, integral = curves[corner]
        note = " (not trusted)" if corner in arguments.untrusted else ""
        axes.plot(frequency, density, label=f"{corner}{note}, {integral:.0f} µVrms")
    figure.frequency_axis(axes)
    axes.set_yscale("log")
    axes.yaxis.set_major_formatter(EngFormatter(unit="V/√Hz"))
    axes.set_ylabel("output noise density")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="upper right", title="10 Hz to 10 kHz", fontsize="small", title_fontsize="small")
    figure.save(plot, arguments.png)


if __name__ == "__main__":
    figure.run(draw)
