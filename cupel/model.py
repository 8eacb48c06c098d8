"""Model bench: block runs, the Verilog-A model's fit, its 16 states and test mode against the transistors."""

import cmath
import math
import pathlib
import re
import resource
import subprocess
import sys

from cupel import model_fit, recover, states, testmode
from cupel.data import DataError, print_figure, read_columns

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
SOURCE = ROOT / "model" / "cupel.va"
CODETABLE = BENCHES / "codetable.inc"
CENTRE_HZ = model_fit.CENTRE_HZ
BAND_POINTS = 11
RLOAD_OHM = 100.0
ROUT_OHM = 100.0
REFERENCE_CODE = 5
BITS = ("i_mag2", "i_mag1", "i_mag0", "i_neg", "q_mag2", "q_mag1", "q_mag0", "q_neg")
TABLE_LINE = re.compile(r"^set table_(\w+) = \(([\s01]+)\)\s*$", re.M)

# test mode of the model: two settling periods, the zero-code reading, 16 states and
# a last zero-code reading, 2 ns each, read over the last 0.4 ns
PERIOD_S = 2e-9
WINDOW_S = 0.4e-9
START_S = 4e-9
READINGS = 18
EDGE_S = 30e-12
# The trapezoidal rule moves the model's resonances with the step: at 0.25 ps its
# transient sees 94 GHz as about 94.2 GHz of its AC transfers.
TRAN_STEP = "0.25p"
EMF_V = 5e-3

# detector block run: no tone, the lower and the upper level, each read over its last 0.4 ns
DETECTOR_WINDOWS = ((0.6e-9, 1e-9), (1.6e-9, 2e-9), (2.6e-9, 3e-9))


def code_table(text):
    """Each DAC bit's level in the 16 states, from the generated code table."""
    table = {name: [int(value) for value in values.split()] for name, values in TABLE_LINE.findall(text)}
    for bit in BITS:
        if len(table.get(bit, [])) != states.STATES:
            raise DataError(f"{CODETABLE.name}: no 16-state row for {bit}")
    return table


def block_deck(body, header, netlist, stdcells):
    """A block deck with the corner's models and cells after its title, the project's includes read in place."""
    title, rest = body.split("\n", 1)
    return f"{title}\n.include {header}\n.include {netlist}\n.include {stdcells}\n{testmode.inline(rest)}\n"


def transistor_deck(body, header, netlist, stdcells):
    """The states deck at 94 GHz only, each state's S21 and S11 written as transistor_K.dat."""
    replacements = (
        ("set thermal_analysis = ( ac lin 11 90e9 100e9 )", "set thermal_analysis = ( ac lin 1 94e9 94e9 )"),
        ('set name = "states_{$&k}.dat"', 'set name = "transistor_{$&k}.dat"'),
    )
    for old, new in replacements:
        if body.count(old) != 1:
            raise DataError(f"states.sp: '{old}' found {body.count(old)} times, expected once")
        body = body.replace(old, new)
    return block_deck(body, header, netlist, stdcells)


def read_points(path, vectors, rows=BAND_POINTS):
    """Frequencies and complex vectors of a wrdata file of `vectors` complex columns."""
    data = read_columns(path, 3 * vectors, min_rows=rows)
    if len(data) != rows:
        raise DataError(f"{path}: {len(data)} points, expected {rows}")
    freqs = [row[0] for row in data]
    for row in data:
        if any(row[3 * v] != row[0] for v in range(vectors)):
            raise DataError(f"{path}: frequencies differ between columns")
    return freqs, [[complex(row[3 * v + 1], row[3 * v + 2]) for row in data] for v in range(vectors)]


def centre_index(freqs):
    index = [i for i, f in enumerate(freqs) if abs(f - CENTRE_HZ) < 1]
    if not index:
        raise DataError("no point at 94 GHz")
    return index[0]


def echoed(path, name):
    """The value of one `name = number` line that a deck echoed into a file."""
    if not path.is_file():
        raise DataError(f"{path}: missing")
    values = re.findall(rf"^{name} = (\S+)\s*$", path.read_text(), re.M)
    if len(values) != 1:
        raise DataError(f"{path}: {len(values)} '{name} =' lines, expected one")
    try:
        value = float(values[0])
    except ValueError:
        raise DataError(f"{path}: {name} is not a number: {values[0]!r}") from None
    if not math.isfinite(value):
        raise DataError(f"{path}: {name} is not finite")
    return value


def fit(folder):
    """Every model parameter from the block runs, and the fits' worst errors."""
    params = {}
    errors = {}

    # input and front end at code 5, and each code's loading of its tap
    front = {}
    for code in range(8):
        freqs, front[code] = read_points(folder / f"model_frontend_{code}.dat", 3)
        if code and freqs != front_freqs:
            raise DataError(f"model_frontend_{code}.dat: frequencies differ from code 0's")
        front_freqs = freqs
    s11, vi, vq = front[REFERENCE_CODE]
    centre = centre_index(freqs)
    params["rin"], params["lin"], params["cin"] = model_fit.input_impedance(freqs, s11)
    denominator, (numerator_i, numerator_q) = model_fit.fit_rational(freqs, [vi, vq], 3, 4)
    params["fa1"], params["fa2"], params["fa3"], params["fa4"] = denominator
    for n in range(4):
        params[f"hi{n}"] = numerator_i[n]
        params[f"hq{n}"] = numerator_q[n]
    errors["fit_frontend_err_pct"] = model_fit.worst_error_pct(denominator, [numerator_i, numerator_q], freqs, [vi, vq])
    for code in range(8):
        for axis, column in (("i", 1), ("q", 2)):
            loading = front[code][column][centre] / front[REFERENCE_CODE][column][centre]
            params[f"l{axis}{code}_re"] = loading.real
            params[f"l{axis}{code}_im"] = loading.imag

    # quads and reference cells: output voltage per volt at the driven tap, over the
    # 100 ohm load in parallel with the model's own rout
    load = RLOAD_OHM * ROUT_OHM / (RLOAD_OHM + ROUT_OHM)
    names, responses = [], []
    for axis, column in (("i", 0), ("q", 1)):
        for sign, letter in ((0, "p"), (1, "n")):
            for code in range(8):
                quad_freqs, vectors = read_points(folder / f"model_quad_{axis}_{sign}_{code}.dat", 3)
                if quad_freqs != freqs:
                    raise DataError(f"model_quad_{axis}_{sign}_{code}.dat: frequencies differ from the front end's")
                names.append(f"{axis}{letter}{code}")
                responses.append([out / (tap * load) for out, tap in zip(vectors[2], vectors[column])])
    for axis, column in (("i", 0), ("q", 1)):
        _, off = read_points(folder / f"model_reference_{axis}_0.dat", 3)
        _, on = read_points(folder / f"model_reference_{axis}_1.dat", 3)
        names.append(f"r{axis}")
        responses.append([(out_on / tap_on - out_off / tap_off) / load
                          for out_on, tap_on, out_off, tap_off in zip(on[2], on[column], off[2], off[column])])
    denominator, numerators = model_fit.fit_rational(freqs, responses, 1)
    params["oa1"], params["oa2"] = denominator
    for name, response in zip(names, responses):
        params[f"{name}_re"] = response[centre].real
        params[f"{name}_im"] = response[centre].imag
    errors["fit_quad_err_pct"] = model_fit.worst_error_pct(denominator, numerators[:-2], freqs, responses[:-2])
    errors["fit_reference_err_pct"] = model_fit.worst_error_pct(denominator, numerators[-2:], freqs, responses[-2:])

    # compression knees, code 0 taking code 1's
    for code in range(1, 8):
        rows = read_columns(folder / f"model_compression_{code}.dat", 2, min_rows=5)
        params[f"knee{code}"], _ = model_fit.knee([row[0] for row in rows], [row[1] for row in rows])
    params["knee0"] = params["knee1"]

    # detector
    params["taudet"] = echoed(folder / "model_detector_tau.txt", "filter_tau")
    if not 0 < params["taudet"] < 1e-9:
        raise DataError(f"detector filter time constant {params['taudet']:g} s is out of range")
    rows = read_columns(folder / "model_detector_tran.dat", 4, min_rows=100)
    times = [row[0] for row in rows]
    params["kdet"], params["voffdet"], errors["detector_law_pct"] = model_fit.detector(
        times, [row[1] for row in rows], [row[3] for row in rows], DETECTOR_WINDOWS)
    params["rout"] = ROUT_OHM
    return params, errors


def parameter_include(params):
    lines = ["* Generated by cupel/model.py from this run's block simulations; do not edit.",
             ".model cupel_fit cupel vddd={vddd}"]
    lines += [f"+ {name}={value:.9e}" for name, value in params.items()]
    return "\n".join(lines) + "\n"


MODEL_INSTANCE = """ncupel rfin outp outn detp detn i_mag2 i_mag1 i_mag0 i_neg q_mag2 q_mag1 q_mag0 q_neg
+ refsel1 refsel0 det_en 0 cupel_fit
vsource source 0 dc 0 ac 1 {transient}
rsource source rfin 50
rload outp outn 100
"""

MODEL_STATES = """Cupel model: S21 and S11 of the 16 states from 90 to 100 GHz
{corner}
.include model_fit.inc
{codetable}
.param state=0
{controls}
vrefsel1 refsel1 0 0
vrefsel0 refsel0 0 0
vdet_en det_en 0 0
{instance}
.control
pre_osdi cupel.osdi
set num_threads=1
{optran}let k = 0
while k < 16
  alterparam state = $&k
  reset
  {optran}  destroy all
  save rfin outp outn
  ac lin 11 90e9 100e9
  let s21 = 2*sqrt(0.5)*(v(outp) - v(outn))
  let s11 = 2*v(rfin) - 1
  set name = "model_states_{{$&k}}.dat"
  wrdata $name s21 s11
  let k = k + 1
end
.endc
.end
"""

MODEL_TESTMODE = """Cupel model: test-mode detector readings of the 16 states, for each reference
{corner}
.include model_fit.inc
.param ref_setting=0
{controls}
vrefsel0 refsel0 0 {{vddd*(ref_setting == 1)}}
vrefsel1 refsel1 0 {{vddd*(ref_setting == 2)}}
vdet_en det_en 0 {{vddd}}
{instance}
.control
pre_osdi cupel.osdi
set num_threads=1
{optran}foreach setting 0 1 2
  alterparam ref_setting = $setting
  reset
  {optran}  destroy all
  save detp detn
  tran {step} {stop} 0 {step}
  let detector = v(detp) - v(detn)
  set name = "model_testmode_{{$setting}}.dat"
  wrdata $name detector
end
.endc
.end
"""


def state_controls(table):
    lines = []
    for bit in BITS:
        lines.append(f"v{bit} {bit}_source 0 {{vddd*bit_{bit}(state)}}")
        lines.append(f"r{bit} {bit}_source {bit} 1k")
    return "\n".join(lines)


def sequence_controls(table):
    """PWL code sources through 1 kohm: zero codes, the 16 states, zero codes, with 30 ps edges."""
    lines = []
    for bit in BITS:
        levels = [0] + table[bit] + [0]
        points = ["0 0"]
        previous = 0
        for n, level in enumerate(levels):
            if level != previous:
                edge = START_S + n * PERIOD_S
                points.append(f"{edge:.6e} {{{previous}*vddd}}")
                points.append(f"{edge + EDGE_S:.6e} {{{level}*vddd}}")
                previous = level
        lines.append(f"v{bit} {bit}_source 0 pwl({' '.join(points)})")
        lines.append(f"r{bit} {bit}_source {bit} 1k")
    return "\n".join(lines)


def corner_lines(header):
    """The corner's temperature and parameters from its header, without the kit's models.

    The model decks hold no kit device, and the kit's MOS models need its OSDI
    libraries, which only signoff's own .spiceinit loads.
    """
    path = pathlib.Path(header)
    if not path.is_file():
        raise DataError(f"{path}: missing")
    lines = [line for line in path.read_text().splitlines() if re.match(r"^\.(param|temp)\s", line)]
    if not any(re.match(r"^\.param\s+vddd\s*=", line) for line in lines):
        raise DataError(f"{path}: no '.param vddd=' line")
    return "\n".join(lines)


def model_decks(header, table):
    codetable = CODETABLE.read_text()
    corner = corner_lines(header)
    ac_deck = MODEL_STATES.format(
        corner=corner, codetable=codetable, controls=state_controls(table), optran=testmode.OPTRAN_OFF,
        instance=MODEL_INSTANCE.format(transient=""))
    stop = START_S + READINGS * PERIOD_S
    tran_deck = MODEL_TESTMODE.format(
        corner=corner, controls=sequence_controls(table), optran=testmode.OPTRAN_OFF, step=TRAN_STEP,
        stop=f"{stop:.6e}", instance=MODEL_INSTANCE.format(transient=f"sin(0 {EMF_V:g} {CENTRE_HZ:g})"))
    return ac_deck, tran_deck


def read_band(folder, prefix):
    """16 states of S21 and S11 as cupel.states keeps them."""
    result = []
    for k in range(states.STATES):
        rows = read_columns(folder / f"{prefix}_{k}.dat", 6, min_rows=1)
        result.append([(row[0], complex(row[1], row[2]), complex(row[4], row[5])) for row in rows])
    return result


def centre_gains(band):
    index = [i for i, point in enumerate(band[0]) if abs(point[0] - CENTRE_HZ) < 1]
    if not index:
        raise DataError("no point at 94 GHz")
    return [points[index[0]][1] for points in band]


def testmode_rms(folder, ac_gains):
    """Recovered phases of the model's 16 states against its own AC phases at 94 GHz."""
    series = []
    for setting in range(3):
        rows = read_columns(folder / f"model_testmode_{setting}.dat", 2, min_rows=1000)
        series.append(recover.readings([row[0] for row in rows], [row[1] for row in rows],
                                       START_S, PERIOD_S, WINDOW_S, READINGS))
    recovered, *_ = recover.recover(*series)
    rms, _ = recover.phase_rms(recovered, ac_gains)
    return rms


def table_lines(model_gains, transistor_gains):
    model_errors = states.phase_errors(model_gains)
    transistor_errors = states.phase_errors(transistor_gains)
    lines = ["# state  model gain dB  phase deg  error deg   transistors gain dB  phase deg  error deg"]
    for k in range(states.STATES):
        model_phase = states.wrap_deg(math.degrees(cmath.phase(model_gains[k] / model_gains[0])))
        transistor_phase = states.wrap_deg(math.degrees(cmath.phase(transistor_gains[k] / transistor_gains[0])))
        lines.append(f"# {k:5d}  {20 * math.log10(abs(model_gains[k])):13.2f}  {model_phase:9.2f}  "
                     f"{model_errors[k]:9.2f}   {20 * math.log10(abs(transistor_gains[k])):19.2f}  "
                     f"{transistor_phase:9.2f}  {transistor_errors[k]:9.2f}")
    return lines


BLOCKS = ("model_frontend", "model_quads", "model_compression", "model_detector")


def run_blocks(folder, header, netlist, stdcells):
    """The block runs and the transistors at 94 GHz; the number of KLU retries."""
    retries = 0
    for name in BLOCKS:
        body = (BENCHES / f"{name}.sp").read_text()
        retries += testmode.simulate(folder, name, block_deck(body, header, netlist, stdcells))
    body = (BENCHES / "states.sp").read_text()
    retries += testmode.simulate(folder, "model_transistors", transistor_deck(body, header, netlist, stdcells))
    return retries


def hottest_rise(folder):
    """The largest HBT rise that the block and transistor runs' electrothermal points printed."""
    return max(echoed(folder / f"{name}.log", "thermal_rise_max_k") for name in (*BLOCKS, "model_transistors"))


def run_model(folder, header, table):
    """Fit, compile and run the model; the fits' errors and the number of KLU retries."""
    params, errors = fit(folder)
    (folder / "model_fit.inc").write_text(parameter_include(params))
    compiled = subprocess.run(["openvaf", str(SOURCE), "-o", str(folder / "cupel.osdi")],
                              capture_output=True, text=True)
    (folder / "openvaf.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not (folder / "cupel.osdi").is_file():
        raise DataError(f"OpenVAF failed on {SOURCE.name}; see {folder / 'openvaf.log'}")
    ac_deck, tran_deck = model_decks(header, table)
    retries = testmode.simulate(folder, "model_states", ac_deck)
    retries += testmode.simulate(folder, "model_testmode", tran_deck)
    return errors, retries


def results(folder):
    """The figures in print order, and the table of the states at 94 GHz."""
    model_band = read_band(folder, "model_states")
    model_figures = states.figures(model_band)
    model_gains = centre_gains(model_band)
    transistor_gains = centre_gains(read_band(folder, "transistor"))
    model_rms = states.rms_phase_error(model_gains)
    transistor_rms = states.rms_phase_error(transistor_gains)
    figures = {
        "agreement_deg": abs(model_rms - transistor_rms),
        "rms_phase_deg": model_figures["rms_phase_deg"],
        "rms_gain_db": model_figures["rms_gain_db"],
        "mean_gain_db": model_figures["mean_gain_db"],
        "s11_db": model_figures["s11_db"],
        "rms_phase_94_deg": model_rms,
        "transistor_rms_phase_deg": transistor_rms,
        "transistor_rms_gain_94_db": states.rms_gain_error(transistor_gains),
        "transistor_mean_gain_db": sum(20 * math.log10(abs(g)) for g in transistor_gains) / states.STATES,
        "testmode_rms_deg": testmode_rms(folder, model_gains),
    }
    return figures, table_lines(model_gains, transistor_gains)


def main():
    try:
        folder, header, netlist, stdcells = testmode.signoff_paths()
    except KeyError as missing:
        sys.exit(f"model: {missing} is not set")

    try:
        table = code_table(CODETABLE.read_text())
        retries = run_blocks(folder, header, netlist, stdcells)
        errors, model_retries = run_model(folder, header, table)
        figures, lines = results(folder)
        rise = hottest_rise(folder)
    except DataError as error:
        sys.exit(f"model: {error}")

    print("# thermal: static electrothermal point in every transistor run")
    print_figure("thermal_rise_max_k", rise)
    for name, value in {**figures, **errors}.items():
        print_figure(name, value)
    for line in lines:
        print(line)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print_figure("op_klu_runs", retries + model_retries, unit_digits=0)
    print_figure("ngspice_cpu_s", usage.ru_utime + usage.ru_stime, unit_digits=1)


if __name__ == "__main__":
    main()
