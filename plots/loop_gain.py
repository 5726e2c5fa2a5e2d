import numpy as np

from plots import figure
from plots.runs import RunError, bench_folders, corner_of, loop_gain, setting


def draw():
    parser = figure.arguments("loop gain magnitude and phase, one curve per load", runs=1)
    parser.add_argument("--corner", default="typical")
    arguments = parser.parse_args()

    curves = {}
    for name, folder in bench_folders(arguments.runs[0], "loop").items():
        if corner_of(name) == arguments.corner:
            curves[setting(folder, "cload")] = loop_gain(folder)
    if not curves:
        raise RunError(f"{arguments.runs[0]}: no loop simulations at the {arguments.corner} corner")

    plot, (magnitude, phase) = figure.new(2, 1, sharex=True)
    for load in sorted(curves):
        frequency, gain, margin = curves[load]
        label = f"{figure.engineering(load, 'F') if load else 'no load'}, margin {margin:.1f}°"
        magnitude.plot(frequency, 20 * np.log10(np.abs(gain)), label=label)
        phase.plot(frequency, np.degrees(np.unwrap(np.angle(gain))), label=label)
    figure.frequency_axis(phase)
    magnitude.set_ylabel("|T| (dB)")
    phase.set_ylabel("phase of T (°)")
    magnitude.axhline(0, color="0.5", linewidth=0.8)
    phase.axhline(-180, color="0.5", linewidth=0.8)
    for axes in (magnitude, phase):
        axes.grid(True, which="both", alpha=0.3)
    magnitude.legend()
    figure.save(plot, arguments.png)


if __name__ == "__main__":
    figure.run(draw)
