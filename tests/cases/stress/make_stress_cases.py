from pathlib import Path

HERE = Path(__file__).resolve().parent

# known answers of the ok case
# vgs_max 2.9 V in xdut.xsecond.xmp at 2 us (gate below source),
# vgd_max 2.7 V in xdut.xfirst.xmn at 1 us,
# vce_max 1.0 V in xdut.xq1 at 3 us (xdut.xq2 swings to -2.5 V),
# overshoot_pct 9.6178, a 1.32 V peak over the 1.204181 V mean of the last 100 us.

TIME = [0.0, 1e-6, 2e-6, 3e-6, 601e-6]
VOLTAGES = {
    "v(vdd)": [0.0, 3.0, 3.3, 3.3, 3.3],
    "v(out)": [0.0, 1.1, 3.1, 1.9, 1.7],
    "v(xdut.mid)": [0.0, 0.3, 1.8, 1.2, 1.5],
    "v(xdut.bias)": [0.0, 1.0, 0.2, 1.6, 1.4],
    "v(xdut.xfirst.inner)": [0.0, 1.2, 1.5, 0.9, 1.0],
    "v(xdut.xsecond.inner)": [0.0, 0.4, 1.6, 1.4, 0.6],
    "v(xdut.tail)": [0.0, 0.9, 2.7, 0.9, 0.8],
    "v(vref)": [0.0, 0.5, 1.32, 1.25, 1.2],
}
PARAMS = "ramp = 1e-06\ncode = 31\nsupply = 3.3\n"


def write_case(name, columns=None, time=TIME, params=PARAMS, waveforms=True, replace=None):
    folder = HERE / name
    folder.mkdir(exist_ok=True)
    for stale in ("stress.txt", "stress_params.txt"):
        (folder / stale).unlink(missing_ok=True)
    columns = dict(VOLTAGES if columns is None else columns)
    if waveforms:
        rows = [[f"{value:.8e}" for value in row]
                for row in zip(time, *(values[:len(time)] for values in columns.values()))]
        if replace:
            row, column, text = replace
            rows[row][column] = text
        lines = ["".join(f" {name:<22}" for name in ["time", *columns])]
        lines += ["".join(f" {field:<22}" for field in row) for row in rows]
        (folder / "stress.txt").write_text("\n".join(lines) + "\n")
    if params is not None:
        (folder / "stress_params.txt").write_text(params)


def main():
    write_case("ok")
    write_case("missing_column", {name: values for name, values in VOLTAGES.items()
                                  if name != "v(xdut.xsecond.inner)"})
    write_case("nan", replace=(2, 3, "nan"))
    write_case("garbled_data", replace=(3, 4, "1.2.3"))
    write_case("truncated", time=TIME[:4])
    write_case("backwards", time=[0.0, 1e-6, 3e-6, 2e-6, 601e-6])
    write_case("no_params", params=None)
    write_case("garbled_params", params="ramp 1e-06\ncode = 31\nsupply = 3.3\n")
    write_case("no_waveforms", waveforms=False)


if __name__ == "__main__":
    main()
