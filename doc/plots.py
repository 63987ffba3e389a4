#!/usr/bin/env python3
import argparse
import csv
import math
import re
import sys
import tomllib
from functools import partial
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "lpf.limits.toml"
SIZE_INCHES = (6, 4)
DPI = 100
CAPS = ("bcs", "wcs")
CODES = range(32)
CODE_HEADER = ["code", "model_khz", "transistor_khz"]
RUN_NAME = re.compile(r"(?P<corner>.+?)(?:_temp_(?P<temp>-?\d+(?:\.\d*)?))?")


class PlotError(Exception):
    pass


# readers

def read_columns(path, names):
    """The columns of an ngspice wrdata file written with wr_vecnames, whose header must be exactly names."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != list(names):
        raise PlotError(f"{path}: the header is not '{' '.join(names)}'")

    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            values = []
        if len(values) != len(names) or not all(map(math.isfinite, values)):
            raise PlotError(f"{path}, line {number}: not {len(names)} finite numbers: {line.strip()!r}")
        for column, value in zip(columns, values):
            column.append(value)

    if len(columns[0]) < 2:
        raise PlotError(f"{path}: fewer than two points")
    if any(later <= earlier for earlier, later in zip(columns[0], columns[0][1:])):
        raise PlotError(f"{path}: the frequencies do not rise")
    return columns


def read_response(path):
    """Frequency, response relative to 10 Hz and the ideal Butterworth, from the shape bench's response.txt."""
    return read_columns(path, ("frequency", "relative", "real(ideal)"))


def read_spectrum(path):
    """Frequency and input-referred noise density in V/sqrt(Hz), from the noise deck's noise_spectrum.txt."""
    return read_columns(path, ("frequency", "inoise_spectrum"))


def read_figure(path, name):
    """The one value that a run printed as 'name = number'."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    found = re.findall(rf"(?m)^{re.escape(name)} = (.*)$", path.read_text())
    if len(found) != 1:
        raise PlotError(f"{path}: {len(found)} values of {name} printed, not one")
    try:
        value = float(found[0])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise PlotError(f"{path}: {name} is not a finite number: {found[0].strip()!r}")
    return value


def read_temperature(deck):
    """The temperature that signoff set in a run's deck."""
    deck = Path(deck)
    if not deck.is_file():
        raise PlotError(f"{deck}: no such file")
    found = re.findall(r"(?im)^\.temp\s+(\S+)\s*$", deck.read_text())
    if len(found) != 1:
        raise PlotError(f"{deck}: {len(found)} .temp lines, not one")
    try:
        return float(found[0])
    except ValueError:
        raise PlotError(f"{deck}: .temp {found[0]!r} is not a number") from None


def read_codes(path):
    """Rows (code, model_khz, transistor_khz) of a corner's codes.csv, by code; an empty field is None."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    with open(path, newline="") as file:
        rows = list(enumerate(csv.reader(file), start=1))
    if not rows or [field.strip() for field in rows[0][1]] != CODE_HEADER:
        raise PlotError(f"{path}: the header is not '{','.join(CODE_HEADER)}'")

    table = {}
    for number, row in rows[1:]:
        if not "".join(row).strip():
            continue
        fields = [field.strip() for field in row]
        try:
            if len(fields) != len(CODE_HEADER):
                raise ValueError
            code = int(fields[0])
            values = [float(field) if field else None for field in fields[1:]]
        except ValueError:
            raise PlotError(f"{path}, line {number}: cannot read {','.join(row)!r}") from None
        if code not in CODES:
            raise PlotError(f"{path}, line {number}: code {code} is outside 0 to 31")
        if code in table:
            raise PlotError(f"{path}, line {number}: code {code} is repeated")
        if any(value is not None and not (math.isfinite(value) and value > 0) for value in values):
            raise PlotError(f"{path}, line {number}: a corner frequency that is not a positive number")
        table[code] = values

    if not table:
        raise PlotError(f"{path}: no rows after the header")
    return [(code, *table[code]) for code in sorted(table)]


def read_limits(path=LIMITS):
    """The corner names in the specification's order, and the THD row's limit in dB."""
    try:
        limits = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"{path}: {error}") from None
    corners = [corner["name"] for corner in limits.get("corner", [])]
    thd = [row["max"] for row in limits.get("spec", []) if row.get("name") == "thd" and "max" in row]
    if not corners or len(thd) != 1:
        raise PlotError(f"{path}: no corners or no single thd row with a max")
    return corners, thd[0]


# run folders

def run_folders(root, bench):
    """The run folders that signoff sim --out ROOT left for one bench."""
    root = Path(root)
    if not root.is_dir():
        raise PlotError(f"{root}: no such folder")
    runs = root / "spec" / bench
    if not runs.is_dir():
        raise PlotError(f"{runs}: no such folder; is {root} the --out folder of signoff sim for {bench}?")
    folders = [folder for folder in runs.iterdir() if folder.is_dir()]
    if not folders:
        raise PlotError(f"{runs}: no run folders")
    return folders


def split_name(folder):
    """The corner of a run folder, and the temperature that --at put in its name, or None."""
    match = RUN_NAME.fullmatch(Path(folder).name)
    return match["corner"], None if match["temp"] is None else float(match["temp"])


def netlist_of(folders):
    """Whether the runs used the extracted core or its schematic; every run must agree."""
    kinds = set()
    for folder in folders:
        cells = Path(folder) / "cells.spice"
        if not cells.is_file():
            raise PlotError(f"{cells}: no such file")
        kinds.add("extracted core" if re.search(r"(?m)^\* rarray, extracted", cells.read_text()) else "schematic core")
    if len(kinds) != 1:
        raise PlotError(f"the runs under {Path(folders[0]).parent} mix the extracted core and its schematic")
    return kinds.pop()


def rank(name, order):
    return (order.index(name) if name in order else len(order), name)


def in_order(names, order):
    """Names in the specification's corner order, any others after them."""
    return sorted(names, key=lambda name: rank(name, order))


def run_title(bench, folders, order):
    corners = in_order(dict.fromkeys(split_name(folder)[0] for folder in folders), order)
    temps = sorted({split_name(folder)[1] for folder in folders} - {None})
    at = f" --at temp={','.join(f'{temp:g}' for temp in temps)}" if temps else ""
    return f"{bench} --corner {','.join(corners)}{at}, {netlist_of(folders)}"


def shape_runs(root, order):
    """The title and, for each corner, the response from the shape bench."""
    folders = run_folders(root, "shape")
    if any(split_name(folder)[1] is not None for folder in folders):
        raise PlotError(f"{root}: the shape runs were swept in temperature; run them at each corner's own conditions")
    runs = {split_name(folder)[0]: read_response(folder / "response.txt") for folder in folders}
    return run_title("shape", folders, order), [(corner, runs[corner]) for corner in in_order(runs, order)]


def thd_runs(root, order):
    """The title and, for each corner, (temperature, thd_db) points in rising temperature."""
    folders = run_folders(root, "thd")
    points = {}
    for folder in folders:
        corner, _ = split_name(folder)
        temp = read_temperature(folder / "run.sp")
        points.setdefault(corner, []).append((temp, read_figure(folder / "run.log", "thd_db")))
    for corner, found in points.items():
        temps = [temp for temp, _ in found]
        if len(set(temps)) != len(temps):
            raise PlotError(f"{root}: two thd runs of {corner} at the same temperature")
    return run_title("thd", folders, order), [(corner, sorted(points[corner])) for corner in in_order(points, order)]


def noise_runs(root, order):
    """The title and (corner, temperature, cap, spectrum) for each run and capacitor end of the noise bench."""
    folders = run_folders(root, "noise")
    curves = []
    for folder in sorted(folders, key=lambda folder: (rank(split_name(folder)[0], order), split_name(folder)[1] or 0)):
        corner, _ = split_name(folder)
        for cap in CAPS:
            run = folder / f"noise_{cap}"
            curves.append((corner, read_temperature(run / "run.sp"), cap, read_spectrum(run / "noise_spectrum.txt")))
    return run_title("noise", folders, order), curves


def code_records(root, order):
    """The title and, for each corner folder under root, its codes.csv rows."""
    root = Path(root)
    if not root.is_dir():
        raise PlotError(f"{root}: no such folder; the corner against code plot needs {root}/CORNER/codes.csv")
    folders = [folder for folder in root.iterdir() if folder.is_dir()]
    if not folders:
        raise PlotError(f"{root}: no corner folders")
    tables = {folder.name: read_codes(folder / "codes.csv") for folder in folders}
    for corner, rows in tables.items():
        if all(value is None for _, *values in rows for value in values):
            raise PlotError(f"{root / corner / 'codes.csv'}: no corner frequency in any row")
    corners = in_order(tables, order)
    title = f"make records ({root.name}), corners {','.join(corners)}: model, transistors at the held code"
    return title, [(corner, tables[corner]) for corner in corners]


# plots

def new_axes(title):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=SIZE_INCHES, dpi=DPI)
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="major", linewidth=0.5, alpha=0.5)
    return pyplot, figure, axes


def save(pyplot, figure, axes, path):
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    pyplot.close(figure)
    print(f"{path}: {Path(path).stat().st_size / 1000:.0f} kB")


def colour(corner, order):
    return f"C{order.index(corner) % 10}" if corner in order else None


def plot_response(title, runs, order, path):
    pyplot, figure, axes = new_axes(title)
    for corner, (frequency, relative, _) in runs:
        axes.semilogx(frequency, relative, color=colour(corner, order), linewidth=1, label=corner)
    for index, (corner, (frequency, _, ideal)) in enumerate(runs):
        axes.semilogx(frequency, ideal, color=colour(corner, order), linewidth=0.7, linestyle="--",
                      label="ideal Butterworth, same -3.01 dB point" if index == 0 else None)
    axes.set_xlim(10, 1e6)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain relative to 10 Hz (dB)")
    save(pyplot, figure, axes, path)


def plot_thd(title, runs, order, path, limit):
    pyplot, figure, axes = new_axes(title)
    for corner, points in runs:
        temps, values = zip(*points)
        axes.plot(temps, values, color=colour(corner, order), marker="o", markersize=3, linewidth=1, label=corner)
    axes.axhline(limit, color="black", linestyle="--", linewidth=1, label=f"limit {limit:g} dB")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("THD, 0.8 Vpp at 500 Hz (dB)")
    save(pyplot, figure, axes, path)


def plot_noise(title, curves, order, path):
    from matplotlib.ticker import FuncFormatter

    pyplot, figure, axes = new_axes(title)
    for corner, temp, cap, (frequency, density) in curves:
        axes.loglog(frequency, [value * 1e9 for value in density], color=colour(corner, order),
                    linestyle="-" if cap == CAPS[0] else "--", linewidth=1, label=f"{corner}, {temp:g} C, cap {cap}")
    plain = FuncFormatter(lambda value, _: f"{value:g}")
    axes.yaxis.set_major_formatter(plain)
    axes.yaxis.set_minor_formatter(plain)
    axes.set_xlim(10, 2e3)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (nV/\u221aHz)")
    save(pyplot, figure, axes, path)


def plot_codes(title, records, order, path):
    pyplot, figure, axes = new_axes(title)
    for corner, rows in records:
        for column, name, style, marker in ((2, "transistors", "-", "o"), (1, "model", "--", None)):
            points = [(row[0], row[column]) for row in rows if row[column] is not None]
            if not points:
                print(f"{corner}: no {name} figure in codes.csv, so no {name} curve", file=sys.stderr)
                continue
            codes, frequencies = zip(*points)
            axes.plot(codes, frequencies, color=colour(corner, order), linestyle=style, marker=marker, markersize=3,
                      linewidth=1, label=f"{corner}, {name}")
    axes.set_xlim(CODES[0], CODES[-1])
    axes.set_xlabel("trim code")
    axes.set_ylabel("-3 dB corner (kHz)")
    save(pyplot, figure, axes, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from the --out folders of signoff sim.")
    parser.add_argument("--shape", type=Path, help="signoff sim --out folder of the shape bench")
    parser.add_argument("--thd", type=Path, help="signoff sim --out folder of the thd bench")
    parser.add_argument("--noise", type=Path, help="signoff sim --out folder of the noise bench")
    parser.add_argument("--records", type=Path, help="folder of CORNER/codes.csv tables")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for the PNG files (default doc)")
    args = parser.parse_args(argv)
    if not any((args.shape, args.thd, args.noise, args.records)):
        parser.error("give at least one of --shape, --thd, --noise and --records")

    # read every input before writing any plot
    try:
        if not args.out.is_dir():
            raise PlotError(f"{args.out}: no such folder")
        order, limit = read_limits()
        plots = []
        if args.shape:
            plots.append((plot_response, *shape_runs(args.shape, order), "response.png"))
        if args.thd:
            plots.append((partial(plot_thd, limit=limit), *thd_runs(args.thd, order), "thd_temperature.png"))
        if args.noise:
            plots.append((plot_noise, *noise_runs(args.noise, order), "noise_spectrum.png"))
        if args.records:
            plots.append((plot_codes, *code_records(args.records, order), "corner_code.png"))
    except PlotError as error:
        sys.exit(f"plots: {error}")
    try:
        import matplotlib  # noqa: F401
    except ImportError:
        sys.exit(f"plots: {sys.executable} has no matplotlib (pip install matplotlib)")

    for plot, title, data, name in plots:
        plot(title, data, order, args.out / name)


if __name__ == "__main__":
    main()
