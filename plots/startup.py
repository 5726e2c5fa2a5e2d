from plots import figure
from plots.runs import RunError, bench_folders, corner_of, settings, startup_wave


def draw():
    parser = figure.arguments("VREF and the supply at power-up with and without a load, one panel per ramp time", runs=1)
    parser.add_argument("--corner", default="typical")
    arguments = parser.parse_args()

    waves = {}
    for name, folder in bench_folders(arguments.runs[0], "startup").items():
        if corner_of(name) != arguments.corner:
            continue
        values = settings(folder)
        if "ramp" not in values:
            raise RunError(f"{folder}/run.sp: no ramp parameter")
        # the startup bench's default of 1e15 ohm stands for no load
        load = values.get("rload", 0.0)
        if load >= 1e12:
            load = 0.0
        waves.setdefault(values["ramp"], {})[(values["temp"], load)] = startup_wave(folder)
    if not waves:
        raise RunError(f"{arguments.runs[0]}: no startup simulations at the {arguments.corner} corner")

    plot, panels = figure.new(1, len(waves), sharey=True, squeeze=False)
    for axes, ramp in zip(panels[0], sorted(waves)):
        by_temperature = waves[ramp]
        # the ramp and the 200 us that the start-up may take after it
        end = min(ramp + 200e-6, max(time[-1] for time, _, _ in by_temperature.values()))
        scale, unit = (1e3, "ms") if end > 2e-3 else (1e6, "µs")
        time, _, supply = by_temperature[min(by_temperature)]
        axes.plot(time * scale, supply, color="0.6", label="supply")
        for temperature, load in sorted(by_temperature):
            time, vref, _ = by_temperature[(temperature, load)]
            if load:
                axes.plot(time * scale, vref, linestyle="--",
                          label=f"VREF, {temperature:g} °C, {figure.engineering(load, 'Ω')} load")
            else:
                axes.plot(time * scale, vref, label=f"VREF, {temperature:g} °C")
        axes.set_title(f"{figure.engineering(ramp, 's')} ramp")
        axes.set_xlabel(f"time ({unit})")
        axes.set_xlim(0, end * scale)
        axes.grid(True, alpha=0.3)
    panels[0][0].set_ylabel("voltage (V)")
    # the first panel has room between VREF and the supply once the start-up is over
    panels[0][0].legend(loc="center right", fontsize=7)
    figure.save(plot, arguments.png)


if __name__ == "__main__":
    figure.run(draw)
