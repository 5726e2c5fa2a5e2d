from plots import figure
from plots.runs import CORNERS, RunError, bench_folders, corner_of, psrr_point


def draw():
    parser = figure.arguments("supply rejection against tone frequency, one curve per corner", runs=1)
    parser.add_argument("--tones", required=True, metavar="F1,F2,...",
                        type=lambda text: sorted(float(value) for value in text.split(",")),
                        help="tone frequencies in Hz that every corner must have")
    arguments = parser.parse_args()

    points = {}
    for name, folder in bench_folders(arguments.runs[0], "psrr").items():
        frequency, rejection = psrr_point(folder)
        points.setdefault(corner_of(name), {})[frequency] = rejection
    for corner, curve in points.items():
        if sorted(curve) != arguments.tones:
            found = ", ".join(f"{frequency:g}" for frequency in sorted(curve))
            raise RunError(f"{arguments.runs[0]}: {corner} has tones at {found} Hz only")

    plot, axes = figure.new()
    for corner in (corner for corner in CORNERS if corner in points):
        frequencies = sorted(points[corner])
        axes.plot(frequencies, [points[corner][frequency] for frequency in frequencies],
                  marker="o", label=corner)
    figure.frequency_axis(axes)
    axes.set_ylabel("PSRR (dB)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.save(plot, arguments.png)


if __name__ == "__main__":
    figure.run(draw)
