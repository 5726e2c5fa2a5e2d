from pigvolt.measure import box_tc_ppm
from plots import figure
from plots.runs import trim_corners


def draw():
    arguments = figure.arguments("VREF against temperature at the trimmed code of each corner").parse_args()
    curves = trim_corners(arguments.runs)

    plot, axes = figure.new()
    for corner, (code, temperatures, vref) in curves.items():
        tc = box_tc_ppm(temperatures, vref)
        axes.plot(temperatures, vref, marker=".", label=f"{corner}, code {code}, {tc:.1f} ppm/°C")
    axes.set_xlabel("temperature (°C)")
    axes.set_ylabel("VREF (V)")
    axes.set_xlim(-40, 85)
    axes.grid(True, alpha=0.3)
    # headroom above the curves for the legend
    bottom, top = axes.get_ylim()
    axes.set_ylim(bottom, top + 0.35 * (top - bottom))
    axes.legend(loc="upper left")
    figure.save(plot, arguments.png)


if __name__ == "__main__":
    figure.run(draw)
