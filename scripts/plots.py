import argparse
import pathlib
import sys

import numpy

FULL_SCALE_NA = 1000.0
WORD_FULL_SCALE = 4096
CLOCK_HZ = 8e6
BAND_HZ = 62.5e3
WAKE_COLUMNS = ["time", "y1", "vcal", "code", "data", "enable_level", "valid_level", "strobe_level"]


class RecordError(Exception):
    pass


def numbers(path, columns):
    """Rows of a whitespace table whose first line names its columns; every named column must be there."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RecordError(f"cannot read {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.lstrip().startswith("#")]
    if len(lines) < 2:
        raise RecordError(f"{path} holds no rows")
    header = lines[0].split()
    for name in columns:
        if name not in header:
            raise RecordError(f"{path} has no column {name}")
    rows = []
    for line in lines[1:]:
        fields = line.split()
        if len(fields) != len(header):
            raise RecordError(f"{path} has a row of {len(fields)} fields against {len(header)}: {line}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise RecordError(f"{path} has a row that is not numbers: {line}") from None
    table = numpy.array(rows)
    if not numpy.all(numpy.isfinite(table)):
        raise RecordError(f"{path} holds a value that is not finite")
    return {name: table[:, header.index(name)] for name in columns}


def bits(path):
    """Decisions of a model record, one 0 or 1 a clock period."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RecordError(f"cannot read {path}")
    values = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        if line not in ("0", "1"):
            raise RecordError(f"{path} line {number} is not a decision: {line}")
        values.append(int(line))
    if len(values) < 256:
        raise RecordError(f"{path} holds {len(values)} decisions, fewer than 256")
    return numpy.array(values, dtype=float)


def spectrum(sequence):
    """Frequencies and a Hann-windowed spectrum in dB of full scale, where full scale is a sine from 0 to 1."""
    count = len(sequence)
    window = numpy.hanning(count)
    amplitude = numpy.abs(numpy.fft.rfft((sequence - numpy.mean(sequence)) * window)) * 2 / numpy.sum(window)
    frequency = numpy.fft.rfftfreq(count, 1 / CLOCK_HZ)
    with numpy.errstate(divide="ignore"):
        level = 20 * numpy.log10(amplitude / 0.5)
    return frequency[1:], level[1:]


def transfer_error(record):
    """Input in nA and the first word's error from it in % of full scale, for each corner of the
    model transfer record (corner,input_ua,word,... with a header line)."""
    path = pathlib.Path(record)
    if not path.is_file():
        raise RecordError(f"cannot read {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise RecordError(f"{path} holds no rows")
    header = lines[0].split(",")
    for name in ("corner", "input_ua", "word"):
        if name not in header:
            raise RecordError(f"{path} has no column {name}")
    corners = {}
    for line in lines[1:]:
        fields = line.split(",")
        if len(fields) != len(header):
            raise RecordError(f"{path} has a row of {len(fields)} fields against {len(header)}: {line}")
        row = dict(zip(header, fields))
        try:
            current = float(row["input_ua"]) * 1000
            word = float(row["word"])
        except ValueError:
            raise RecordError(f"{path} has a row that is not numbers: {line}") from None
        if not (numpy.isfinite(current) and numpy.isfinite(word)):
            raise RecordError(f"{path} holds a value that is not finite")
        error = (word / WORD_FULL_SCALE * FULL_SCALE_NA - current) / FULL_SCALE_NA * 100
        corners.setdefault(row["corner"], []).append((current, error))
    return {corner: (numpy.array([point[0] for point in points]), numpy.array([point[1] for point in points]))
            for corner, points in corners.items()}


def wake_events(wake):
    """Times and values that the wake plot marks: enable, valid, the code at valid and the first word."""
    half = 0.5 * numpy.max(wake["enable_level"])
    time = wake["time"]

    def first_rise(level):
        above = numpy.nonzero(level > half)[0]
        if len(above) == 0:
            raise RecordError("a level never rises")
        return above[0]

    enable = first_rise(wake["enable_level"])
    valid = first_rise(wake["valid_level"])
    strobe = first_rise(wake["strobe_level"])
    # the word is read 20 ns after the strobe, as the bench reads it
    read = min(numpy.searchsorted(time, time[strobe] + 20e-9), len(time) - 1)
    return {
        "t_enable": time[enable],
        "t_valid": time[valid],
        "t_word": time[strobe],
        "code": int(round(wake["code"][valid])),
        "word": int(round(wake["data"][read])),
    }


def plot_wake(folder, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    wake = numbers(pathlib.Path(folder) / "wake.txt", WAKE_COLUMNS)
    events = wake_events(wake)
    time_us = wake["time"] * 1e6
    figure, axes = pyplot.subplots(4, 1, sharex=True, figsize=(7, 6), gridspec_kw={"height_ratios": [3, 1, 1, 1]})
    axes[0].plot(time_us, wake["y1"], linewidth=0.6, label="y1")
    axes[0].plot(time_us, wake["vcal"], linewidth=0.8, label="vcal")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="upper right", fontsize=8)
    axes[1].step(time_us, wake["code"], where="post", linewidth=0.8)
    axes[1].set_ylabel("trim")
    axes[2].plot(time_us, wake["enable_level"], linewidth=0.8, label="enable")
    axes[2].plot(time_us, wake["valid_level"], linewidth=0.8, label="valid")
    axes[2].set_ylabel("V")
    axes[2].legend(loc="center right", fontsize=8)
    axes[3].plot(time_us, wake["strobe_level"], linewidth=0.8, label="data_strobe")
    axes[3].set_ylabel("V")
    axes[3].annotate(f"first word {events['word']}", (events["t_word"] * 1e6, 0.5 * max(wake["strobe_level"])),
                     xytext=(-90, 0), textcoords="offset points", fontsize=8)
    axes[3].set_xlabel("time (us)")
    axes[0].set_title(f"wake at 500 nA: valid {(events['t_valid'] - events['t_enable']) * 1e6:.2f} us after enable, "
                      f"trim code {events['code']}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=100)
    return events


def plot_spectrum(record, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    frequency, level = spectrum(bits(record))
    figure, axis = pyplot.subplots(figsize=(7, 4))
    axis.semilogx(frequency, level, linewidth=0.5)
    axis.axvline(BAND_HZ, color="gray", linestyle=":", linewidth=0.8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("dBFS")
    axis.set_ylim(-160, 10)
    axis.set_title("model output spectrum at -6 dBFS, slow corner parameters", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def plot_transfer(record, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    curves = transfer_error(record)
    figure, axis = pyplot.subplots(figsize=(7, 3.5))
    for corner, (current, error) in curves.items():
        axis.plot(current, error, marker=".", linewidth=0.8, label=corner)
    axis.legend(fontsize=8)
    axis.axhline(0, color="gray", linewidth=0.5)
    axis.set_xlabel("input current (nA)")
    axis.set_ylabel("error (% of full scale)")
    axis.set_title("model transfer error, first 128-cycle sinc2 word", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def main(arguments):
    parser = argparse.ArgumentParser(prog="scripts/plots.py")
    commands = parser.add_subparsers(dest="plot", required=True)
    for name in ("wake", "spectrum", "transfer"):
        command = commands.add_parser(name)
        command.add_argument("source")
        command.add_argument("output")
    options = parser.parse_args(arguments)
    try:
        if options.plot == "wake":
            events = plot_wake(options.source, options.output)
            print(" ".join(f"{name} = {value}" for name, value in events.items()))
        elif options.plot == "spectrum":
            plot_spectrum(options.source, options.output)
        else:
            plot_transfer(options.source, options.output)
    except RecordError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
