"""Delay and edges of cupel_ctrl's routed output stage at a corner, from a transistor run.

The co-simulated logic changes its outputs at the clock edge. The benches that
drive cupel's pins from it delay each output by what the clock tree and the
register take at the run's own corner and sample, give it the register output's
edge, and drive the pin through the kit port buffer on transistors.
"""

import pathlib
from dataclasses import dataclass

import numpy

from cupel import dacpath, testmode
from cupel.data import DataError, read_columns

BODY = pathlib.Path(__file__).resolve().parent.parent / "benches" / "ctrl_stage.sp"
# the clock's adc_bridge and the d_cosim instance each add 1 ps
LOGIC_LATENCY = 2e-12
# the bridge ramps over its whole swing, the register's edge is taken from 10 to 90 percent
EDGE_SHARE = 0.8


@dataclass
class Stage:
    rise_s: float
    fall_s: float
    rise_ramp_s: float
    fall_ramp_s: float


def edge_time(times, values, low, high, start, rising):
    """The register output's 50 percent crossing after start, and its full-swing ramp time."""
    swing = high - low
    marks = []
    for share in (0.1, 0.5, 0.9):
        found = [t for t in dacpath.crossings(times, values, low + share * swing, rising) if t >= start]
        if not found:
            raise DataError(f"the register output never crosses {share:.0%} of its swing after {start:g} s")
        marks.append(found[0])
    low_mark, half, high_mark = marks if rising else marks[::-1]
    if not low_mark <= half <= high_mark:
        raise DataError("the register output's edge is not monotonic")
    return half, (high_mark - low_mark) / EDGE_SHARE


def measure(times, clk, register):
    """Delay from each of the first two clock edges to the register output, and the output's ramps.

    The register takes a one at the first edge and a zero at the second.
    """
    times = numpy.asarray(times, dtype=float)
    clk = numpy.asarray(clk, dtype=float)
    register = numpy.asarray(register, dtype=float)
    edges = dacpath.crossings(times, clk, dacpath.midpoint(clk), True)
    if len(edges) < 2:
        raise DataError(f"{len(edges)} clock edges, expected two")
    low, high = float(register.min()), float(register.max())
    if high - low < 0.5 * (float(clk.max()) - float(clk.min())):
        raise DataError("the register output does not swing")
    rise, rise_ramp = edge_time(times, register, low, high, edges[0], True)
    if rise >= edges[1]:
        raise DataError("the register output rises after the second clock edge")
    fall, fall_ramp = edge_time(times, register, low, high, edges[1], False)
    return Stage(rise - edges[0], fall - edges[1], rise_ramp, fall_ramp)


def params(stage):
    """The .param line of the benches' logic delays and edges (ctrl_cosim.inc, dacpath.sp).

    stage_rise and stage_fall leave out the bridges' latency and half the edge, so
    that an output's midpoint comes the measured delay after the clock pin's.
    """
    rise = stage.rise_s - LOGIC_LATENCY - stage.rise_ramp_s / 2
    fall = stage.fall_s - LOGIC_LATENCY - stage.fall_ramp_s / 2
    if rise <= 0 or fall <= 0:
        raise DataError(f"register delays {stage.rise_s:g} s and {stage.fall_s:g} s are shorter than their edges")
    return (f".param stage_rise={rise:.4g} stage_fall={fall:.4g} stage_latency={LOGIC_LATENCY:.4g} "
            f"stage_rise_ramp={stage.rise_ramp_s:.4g} stage_fall_ramp={stage.fall_ramp_s:.4g}")


def run(folder, header, netlist, stdcells):
    """Simulate the output stage at the corner of the header and return its delays and ramps."""
    folder = pathlib.Path(folder)
    deck = testmode.inline(BODY.read_text())
    title, rest = deck.split("\n", 1)
    testmode.simulate(folder, "ctrl_stage", f"{title}\n.include {header}\n.include {netlist}\n"
                      f".include {stdcells}\n{rest}\n")
    rows = numpy.array(read_columns(folder / "ctrl_stage.dat", 4, min_rows=100))
    if not numpy.array_equal(rows[:, 0], rows[:, 2]):
        raise DataError("ctrl_stage.dat: the time columns differ")
    return measure(rows[:, 0], rows[:, 1], rows[:, 3])


def describe(stage):
    return (f"# logic output stage: register output {stage.rise_s * 1e9:.3f} ns rising and "
            f"{stage.fall_s * 1e9:.3f} ns falling after the clock pin's edge, "
            f"edges {stage.rise_ramp_s * 1e12:.0f} and {stage.fall_ramp_s * 1e12:.0f} ps")
