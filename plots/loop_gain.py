import numpy as np

from plots import figure
from plots.runs import RunError, bench_folders, corner_of, loop_gain, setting

BREAKS = {"loop": ("out1 break", "-"), "stage": ("gate break", "--")}


def draw():
    parser = figure.arguments("loop gain magnitude and phase at both breaks, one colour per load", runs=1)
    parser.add_argument("--corner", default="typical")
    arguments = parser.parse_args()

    curves = {}
    for name, folder in bench_folders(arguments.runs[0], "loop").items():
        if corner_of(name) == arguments.corner:
            curves[setting(folder, "cload")] = loop_gain(folder)
    if not curves:
        raise RunError(f"{arguments.runs[0]}: no loop simulations at the {arguments.corner} corner")

    plot, (magnitude, phase) = figure.new(2, 1, sharex=True, figsize=(6.4, 5.6))
    for colour, load in enumerate(sorted(curves)):
        frequency, breaks = curves[load]
        name = figure.engineering(load, "F") if load else "no load"
        for stem, (gain, margins) in breaks.items():
            where, style = BREAKS[stem]
            label = f"{where}, {name}: PM {margins.phase_deg:.0f}°, GM {margins.gain_db:.1f} dB"
            magnitude.plot(frequency, 20 * np.log10(np.abs(gain)), style, color=f"C{colour}", label=label)
            # phase folded into (-360, 0] for the out1 break and [0, 360) for the gate break,
            # so that -1 sits on one line for both
            folded = np.degrees(np.angle(gain)) % 360 - 360 * (stem == "loop")
            phase.plot(frequency, folded, style, color=f"C{colour}")
            # phase margin marked on the phase curve, gain margin on the magnitude curve
            at_phase = np.interp(np.log10(margins.phase_hz), np.log10(frequency), folded)
            phase.plot([margins.phase_hz], [at_phase], "o", color=f"C{colour}", markersize=4)
            if np.isfinite(margins.gain_hz):
                level = np.interp(np.log10(margins.gain_hz), np.log10(frequency),
                                  20 * np.log10(np.abs(gain)))
                magnitude.plot([margins.gain_hz], [level], "s", color=f"C{colour}", markersize=4)
    figure.frequency_axis(phase)
    magnitude.set_ylabel("|T| (dB)")
    phase.set_ylabel("phase of T (°)")
    magnitude.axhline(0, color="0.5", linewidth=0.8)
    magnitude.axhline(-10, color="0.5", linewidth=0.8, linestyle=":")
    magnitude.axhline(10, color="0.5", linewidth=0.8, linestyle=":")
    for level in (-180, 180):
        phase.axhline(level, color="0.5", linewidth=0.8)
    for axes in (magnitude, phase):
        axes.grid(True, which="both", alpha=0.3)
    magnitude.legend(fontsize=6)
    figure.save(plot, arguments.png)


if __name__ == "__main__":
    figure.run(draw)
