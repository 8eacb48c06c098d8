"""LNA stability figures: Edwards-Sinsky mu and a Nyquist test at the interstage plane.

The stability bench writes its wrdata files into $SIGNOFF_DIR. One holds the
two-port S parameters of the LNA with its balun behind the bench's 100 pH supply
route, another the reflection coefficients looking both ways from the interstage
node with both ports terminated. The loop product of those two encircles 1 when the
interstage oscillates, even where mu of the whole two-port passes. The supply sweeps
write one S-parameter file per point and a list of the points they ran.
"""

import cmath
import math
import os
import pathlib
import sys

SPARAMS_FILE = "stability_sparams.txt"
LOOP_FILE = "stability_interstage.txt"
SPARAMS_COLUMNS = ["frequency", "s11_re", "s11_im", "s12_re", "s12_im",
                   "s21_re", "s21_im", "s22_re", "s22_im"]
LOOP_COLUMNS = ["frequency", "gamma1_re", "gamma1_im", "gamma2_re", "gamma2_im"]

# Each supply point is the route's inductance, then the wire to the stage-1 coil's
# decoupling, then the wire to the balun primary's, all in pH.
SUPPLY_POINTS_FILE = "stability_supply_points.txt"
SUPPLY_FILE = "stability_supply_{}_{}_{}.txt"

# The sweeps must reach their ends: the route from 0 to 1 nH with no wire, and at
# 100 pH of route the wires to 40 pH, together and each alone.
SUPPLY_ENDS = [(0, 0, 0), (1000, 0, 0), (100, 40, 40), (100, 40, 0), (100, 0, 40)]

# A Nyquist count needs a dense sweep, so a loop file this short is refused.
MIN_LOOP_ROWS = 16

# Largest phase step of (L - 1) between samples that we still trust to be
# unwrapped the short way round.
MAX_STEP_RAD = 0.75 * math.pi


class StabilityDataError(ValueError):
    pass


def read_table(path, columns, min_rows=2):
    """Read a wrdata file with wr_vecnames and wr_singlescale into column lists."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise StabilityDataError(f"missing stability data {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise StabilityDataError(f"{path} is empty")
    header = lines[0].split()
    if header != columns:
        raise StabilityDataError(f"{path}: header {header} is not {columns}")

    data = {name: [] for name in columns}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(columns):
            raise StabilityDataError(
                f"{path}:{number}: {len(fields)} fields where {len(columns)} are expected")
        for name, field in zip(columns, fields):
            try:
                value = float(field)
            except ValueError:
                raise StabilityDataError(f"{path}:{number}: {field!r} is not a number") from None
            if not math.isfinite(value):
                raise StabilityDataError(f"{path}:{number}: {name} is {field}")
            data[name].append(value)

    rows = len(data["frequency"])
    if rows < min_rows:
        raise StabilityDataError(f"{path}: {rows} data rows, at least {min_rows} needed")
    frequency = data["frequency"]
    if any(later <= earlier for earlier, later in zip(frequency, frequency[1:])):
        raise StabilityDataError(f"{path}: frequency does not rise monotonically")
    return data


def complex_column(data, name):
    return [complex(re, im) for re, im in zip(data[name + "_re"], data[name + "_im"])]


def mu(s11, s12, s21, s22):
    """Edwards-Sinsky mu at one frequency, the distance to the unstable region of the load plane."""
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * s11.conjugate()) + abs(s12 * s21))


def mu_min(data):
    values = [mu(*point) for point in zip(*(complex_column(data, name)
                                              for name in ("s11", "s12", "s21", "s22")))]
    index = min(range(len(values)), key=values.__getitem__)
    return values[index], data["frequency"][index]


def supply_points(path):
    """Read the sweep's list of points, three whole numbers of pH each."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise StabilityDataError(f"missing stability data {path}")
    fields = path.read_text().split()
    if not fields or len(fields) % 3:
        raise StabilityDataError(f"{path}: {len(fields)} numbers, not a whole number of points")
    try:
        values = [int(field) for field in fields]
    except ValueError:
        raise StabilityDataError(f"{path}: a point is not a whole number of pH") from None
    if any(value < 0 for value in values):
        raise StabilityDataError(f"{path}: negative inductance")
    points = [tuple(values[index:index + 3]) for index in range(0, len(values), 3)]
    if len(set(points)) != len(points):
        raise StabilityDataError(f"{path}: a point is listed twice")
    for end in SUPPLY_ENDS:
        if end not in points:
            raise StabilityDataError(f"{path}: the sweep does not reach {end} pH")
    return points


def supply_mu_min(folder):
    """Least mu over every supply point, with its frequency and the point itself."""
    folder = pathlib.Path(folder)
    worst = None
    for point in supply_points(folder / SUPPLY_POINTS_FILE):
        data = read_table(folder / SUPPLY_FILE.format(*point), SPARAMS_COLUMNS)
        least, where = mu_min(data)
        if worst is None or least < worst[0]:
            worst = (least, where, point)
    return worst


def encirclements(loop):
    """Net clockwise encirclements of 1 by the loop product over the whole Nyquist contour.

    The sweep covers positive frequencies only. For a real network L(-f) is the
    conjugate of L(f), so the contour runs the mirrored sweep from high to low
    frequency, then the sweep itself, and is closed by straight segments at both
    ends. Positive means clockwise, which with stable halves counts the zeros of
    1 - L in the right half plane. A complex pair of them counts 2.
    """
    shifted = [value - 1 for value in loop]
    if any(value == 0 for value in shifted):
        raise StabilityDataError("the loop product passes exactly through 1")
    contour = [value.conjugate() for value in reversed(shifted)] + shifted
    contour.append(contour[0])

    total = 0.0
    for index, (start, end) in enumerate(zip(contour, contour[1:])):
        step = cmath.phase(end / start)
        closing = index in (len(shifted) - 1, len(contour) - 2)
        if not closing and abs(step) > MAX_STEP_RAD:
            raise StabilityDataError("loop sweep too coarse to count encirclements")
        total += step
    return -round(total / (2 * math.pi))


def loop_product(data):
    gamma1 = complex_column(data, "gamma1")
    gamma2 = complex_column(data, "gamma2")
    return [first * second for first, second in zip(gamma1, gamma2)]


def margin(loop):
    return min(abs(value - 1) for value in loop)


def figures(folder):
    folder = pathlib.Path(folder)
    sparams = read_table(folder / SPARAMS_FILE, SPARAMS_COLUMNS)
    loop_data = read_table(folder / LOOP_FILE, LOOP_COLUMNS, MIN_LOOP_ROWS)
    loop = loop_product(loop_data)
    least, where = mu_min(sparams)
    supply_least, supply_where, (route, stage1, balun) = supply_mu_min(folder)
    return {
        "mu_min": least,
        "interstage_encirclements": abs(encirclements(loop)),
        "interstage_margin": margin(loop),
        "mu_min_ghz": where / 1e9,
        "mu_supply_min": supply_least,
        "mu_supply_min_ghz": supply_where / 1e9,
        "mu_supply_route_ph": route,
        "mu_supply_stage1_wire_ph": stage1,
        "mu_supply_balun_wire_ph": balun,
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    try:
        results = figures(folder)
    except StabilityDataError as error:
        print(f"stability: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
