"""npn13G2 fT and fmax table: CSV and plot from the raw ngspice data of tables/ft.sp."""

import csv
import math
import pathlib

COLUMNS = ["nx", "vbe", "ic", "ft", "fmax"]

# current density the LNA devices are biased at, mA per Nx
LNA_DENSITY_MA = 1.1


def read_raw(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no fT data at {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise ValueError(f"{path} is empty")

    # wrdata with wr_singlescale repeats the scale (nx) as the first column
    header = lines[0].split()
    if header[-len(COLUMNS):] != COLUMNS:
        raise ValueError(f"{path}: unexpected header {header}")
    offset = len(header) - len(COLUMNS)

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: expected {len(header)} fields, got {len(fields)}")
        try:
            values = [float(field) for field in fields[offset:]]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: non-finite value in {line!r}")
        rows.append(dict(zip(COLUMNS, values)))
    if not rows:
        raise ValueError(f"{path} has no data rows")
    return rows


def write_csv(rows, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["nx", "vbe_v", "ic_ma", "ic_per_nx_ma", "ft_ghz", "fmax_ghz"])
        for row in rows:
            writer.writerow([
                int(row["nx"]),
                f"{row['vbe']:.3f}",
                f"{row['ic'] * 1e3:.5g}",
                f"{row['ic'] * 1e3 / row['nx']:.5g}",
                f"{row['ft'] / 1e9:.4g}",
                f"{row['fmax'] / 1e9:.4g}",
            ])


def plot(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    for nx in sorted({int(row["nx"]) for row in rows}):
        # the h21 extrapolation is meaningless below about 50 uA per Nx
        chosen = [row for row in rows if int(row["nx"]) == nx and row["ic"] / nx > 50e-6]
        density = [row["ic"] * 1e3 / nx for row in chosen]
        axes.plot(density, [row["ft"] / 1e9 for row in chosen], label=f"fT, Nx={nx}")
        axes.plot(density, [row["fmax"] / 1e9 for row in chosen], "--", label=f"fmax, Nx={nx}")
    axes.axvline(LNA_DENSITY_MA, color="grey", linewidth=0.8)
    axes.set_xscale("log")
    axes.set_xlabel("Ic / Nx (mA)")
    axes.set_ylabel("GHz")
    axes.set_title("npn13G2, Vce 1.2 V, typical, 27 C", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def post(work_dir, plot_dir):
    work_dir = pathlib.Path(work_dir)
    rows = read_raw(work_dir / "ft_raw.txt")
    write_csv(rows, work_dir / "ft.csv")
    plot(rows, pathlib.Path(plot_dir) / "ft_vs_ic.png")
