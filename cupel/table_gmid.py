"""gm/ID table of the sg13_hv devices from the ngspice sweep in tables/gmid.sp."""

import csv
import math
import pathlib

COLUMNS = ["vgs", "l_um", "id_n", "gm_n", "gds_n", "id_p", "gm_p", "gds_p"]
WIDTH_UM = 10.0
FLOOR_A = 1e-9


def read_sweep(path):
    path = pathlib.Path(path)
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if len(header) != len(COLUMNS) or header[1] != "l_um":
        raise ValueError(f"{path.name}: unexpected columns {header}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(header):
            raise ValueError(f"{path.name}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path.name}:{number}: not a number in {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path.name}:{number}: non-finite value in {line!r}")
        rows.append(dict(zip(COLUMNS, values)))
    if not rows:
        raise ValueError(f"{path.name}: no data")
    return rows


def tabulate(rows):
    """Per device type: gm/ID, ID/W (uA/um) and gm/gds where the device conducts."""
    table = []
    for row in rows:
        for kind in ("n", "p"):
            current = row[f"id_{kind}"]
            if current < FLOOR_A:
                continue
            table.append({
                "device": f"sg13_hv_{kind}mos",
                "l_um": row["l_um"],
                "vgs": row["vgs"],
                "gm_id": row[f"gm_{kind}"] / current,
                "id_w_ua_um": current / WIDTH_UM * 1e6,
                "gm_gds": row[f"gm_{kind}"] / row[f"gds_{kind}"] if row[f"gds_{kind}"] > 0 else float("inf"),
            })
    return table


def post(work_dir, plot_dir):
    work_dir = pathlib.Path(work_dir)
    sweeps = sorted(work_dir.glob("table_l*"))
    if not sweeps:
        raise FileNotFoundError(f"no table_l* sweeps in {work_dir}")
    table = []
    for sweep in sweeps:
        table += tabulate(read_sweep(sweep))

    with open(work_dir / "gmid.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(table[0]))
        writer.writeheader()
        writer.writerows(table)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), dpi=80)
    for device, style in (("sg13_hv_nmos", "-"), ("sg13_hv_pmos", "--")):
        for length in sorted({row["l_um"] for row in table}):
            points = [row for row in table if row["device"] == device and row["l_um"] == length
                      and 2 < row["gm_id"] < 30]
            label = f"{device[-4:]} L={length:g}"
            axes[0].semilogy([p["gm_id"] for p in points], [p["id_w_ua_um"] for p in points], style, label=label)
            axes[1].plot([p["gm_id"] for p in points], [p["gm_gds"] for p in points], style, label=label)
    axes[0].set_xlabel("gm/ID (1/V)")
    axes[0].set_ylabel("ID/W (uA/um)")
    axes[1].set_xlabel("gm/ID (1/V)")
    axes[1].set_ylabel("gm/gds")
    axes[1].set_ylim(0, 200)
    axes[0].legend(fontsize=6)
    for axis in axes:
        axis.grid(True, alpha=0.3)
    figure.suptitle("sg13_hv, vds 0.6 V, typical, 27 C", fontsize=9)
    figure.tight_layout()
    plot_dir = pathlib.Path(plot_dir)
    plot_dir.mkdir(parents=True, exist_ok=True)
    figure.savefig(plot_dir / "gmid.png")
    plt.close(figure)
