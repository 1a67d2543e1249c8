# HATBA bench measurements

import argparse
import math
import re
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


Crossover = namedtuple("Crossover", "frequency phase_margin_deg crossings")
GainMargin = namedtuple("GainMargin", "margin_db frequency bound crossings")
Rise = namedtuple("Rise", "rise_db frequency trough_frequency")
Distortion = namedtuple("Distortion", "fundamental hd2_dbc hd3_dbc")
Intermodulation = namedtuple("Intermodulation", "tone1 tone2 low high im3_dbc")
Levels = namedtuple("Levels", "input_vppd output_vppd gain")
Compression = namedtuple("Compression", "output_vppd input_vppd small_signal_gain below above fraction drops_db")
GainRange = namedtuple("GainRange", "low high low_open high_open low_steps high_steps")
Instance = namedtuple("Instance", "name nets cell where")
Subcircuit = namedtuple("Subcircuit", "ports instances where")
Resistor = namedtuple("Resistor", "path ends")

POLY_RESISTOR = "sky130_fd_pr__res_high_po"


# Input checks

def _vector(name, values, kind=float):
    try:
        array = np.asarray(values, dtype=kind)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{name} is empty or not a 1-D vector")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds NaN or infinite values")
    return array


def _same_length(**vectors):
    lengths = {name: len(vector) for name, vector in vectors.items()}
    if len(set(lengths.values())) != 1:
        raise MeasureError(f"vector lengths differ: {lengths}")


def _record(t, v):
    t = _vector("time", t)
    v = _vector("signal", v)
    _same_length(time=t, signal=v)
    if t.size < 2:
        raise MeasureError("record has fewer than 2 points")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time is not strictly increasing")
    return t, v


def _sweep(freq, x, name):
    freq = _vector("frequency", freq)
    x = _vector(name, x, complex)
    _same_length(frequency=freq, **{name: x})
    if freq.size < 2:
        raise MeasureError("sweep has fewer than 2 points")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency is not positive and strictly increasing")
    return freq, x


# ngspice wrdata files

def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path, names=None):
    # Read a file written by wrdata with wr_singlescale and wr_vecnames set. ngspice 45 writes
    # one header line of vector names, then one row per point, and gives a complex vector two
    # adjacent columns under the same name (real part, then imaginary part). Names are matched
    # in lower case, as ngspice stores them.
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read: {error}") from None

    # find header and data rows
    numbered = [(number, line.split()) for number, line in enumerate(lines, 1)]
    filled = [(number, fields) for number, fields in numbered if fields]
    if not filled:
        raise MeasureError(f"{path}: empty file")
    header_line, header = filled[0]
    if any(_is_number(field) for field in header):
        raise MeasureError(f"{path}:{header_line}: no header of vector names (set wr_vecnames)")
    rows = filled[1:]
    if not rows:
        raise MeasureError(f"{path}: header but no data rows")
    if rows[-1][0] - header_line != len(rows):
        blank = next(number for number, fields in numbered
                     if number > header_line and not fields)
        raise MeasureError(f"{path}:{blank}: blank line inside the data (more than one block)")

    # group columns into vectors
    header = [name.lower() for name in header]
    groups = []
    column = 0
    while column < len(header):
        name = header[column]
        if column + 1 < len(header) and header[column + 1] == name:
            groups.append((name, column, True))
            column += 2
        else:
            groups.append((name, column, False))
            column += 1
    seen = set()
    for name, _, _ in groups:
        if name in seen:
            raise MeasureError(f"{path}: vector {name} appears more than once")
        seen.add(name)

    # parse numbers
    table = np.empty((len(rows), len(header)))
    for row, (number, fields) in enumerate(rows):
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, "
                               f"the header names {len(header)}")
        try:
            table[row] = [float(field) for field in fields]
        except ValueError:
            bad = next(field for field in fields if not _is_number(field))
            raise MeasureError(f"{path}:{number}: not a number: {bad!r}") from None
        if not np.all(np.isfinite(table[row])):
            raise MeasureError(f"{path}:{number}: NaN or infinite value")

    vectors = {}
    for name, column, is_complex in groups:
        if is_complex:
            vectors[name] = table[:, column] + 1j * table[:, column + 1]
        else:
            vectors[name] = table[:, column].copy()
    if names is None:
        return vectors

    # pick requested vectors
    picked = {}
    for name in names:
        key = name.lower()
        if key not in vectors:
            raise MeasureError(f"{path}: no vector {name}, the file holds "
                               f"{', '.join(vectors)}")
        picked[name] = vectors[key]
    return picked


# SPICE netlists

def _logical_lines(path):
    # join continuations, drop comments and control blocks
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read: {error}") from None
    joined = []
    in_control = False
    for number, line in enumerate(lines, 1):
        line = re.sub(r";.*|\s\$\s.*", "", line).strip()
        if not line or line.startswith("*"):
            continue
        if in_control:
            in_control = line.lower() != ".endc"
            continue
        if line.lower() == ".control":
            in_control = True
        elif line.startswith("+"):
            if not joined:
                raise MeasureError(f"{path}:{number}: continuation with no line before it")
            joined[-1][1] += " " + line[1:]
        else:
            joined.append([f"{path}:{number}", line])
    if in_control:
        raise MeasureError(f"{path}: .control has no .endc")
    return joined


def _instance(where, line):
    # keep the fields before the first parameter
    fields = line.split()
    fields = [field for field in fields if field != "params:"]
    bare = next((k for k, field in enumerate(fields) if "=" in field), len(fields))
    if bare < 3:
        raise MeasureError(f"{where}: cannot read the instance {line!r}")
    return Instance(fields[0], fields[1:bare - 1], fields[bare - 1], where)


def read_netlist(path):
    # Read a run's deck and the files it includes from its own folder. The kit's model files
    # lie outside that folder and are skipped, because poly resistors are known by their cell
    # name and never looked for inside the models.
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    folder = path.resolve().parent
    subcircuits = {}
    top = []
    pending = [path]
    read = set()
    while pending:
        current = pending.pop(0)
        if current.resolve() in read:
            continue
        read.add(current.resolve())
        inside = None
        for where, text in _logical_lines(current):
            line = re.sub(r"\s*=\s*", "=", text.lower())
            fields = line.split()
            keyword = fields[0]

            # follow includes within the run folder
            if keyword in (".include", ".inc"):
                if len(fields) != 2:
                    raise MeasureError(f"{where}: cannot read the include {text!r}")
                target = Path(text.split()[1].strip("'\""))
                if not target.is_absolute():
                    target = current.parent / target
                if folder not in target.resolve().parents:
                    continue
                if not target.is_file():
                    raise MeasureError(f"{where}: included file {target} does not exist")
                pending.append(target)

            # open and close subcircuits
            elif keyword == ".subckt":
                if inside is not None:
                    raise MeasureError(f"{where}: .subckt inside {inside}")
                if len(fields) < 2:
                    raise MeasureError(f"{where}: .subckt with no name")
                inside = fields[1]
                if inside in subcircuits:
                    raise MeasureError(f"{where}: {inside} is defined twice")
                ports = [field for field in fields[2:] if "=" not in field and field != "params:"]
                subcircuits[inside] = Subcircuit(ports, [], where)
            elif keyword == ".ends":
                if inside is None:
                    raise MeasureError(f"{where}: .ends with no .subckt")
                inside = None

            # keep subcircuit instances
            elif keyword.startswith("x"):
                instance = _instance(where, line)
                (subcircuits[inside].instances if inside else top).append(instance)
        if inside is not None:
            raise MeasureError(f"{current}: {inside} has no .ends")
    return subcircuits, top


def _is_poly_resistor(cell):
    return cell == POLY_RESISTOR or cell.startswith(POLY_RESISTOR + "_")


def _connect(instance, subcircuits):
    ports = subcircuits[instance.cell].ports
    if len(ports) != len(instance.nets):
        raise MeasureError(f"{instance.where}: {instance.name} has {len(instance.nets)} nets, "
                           f"{instance.cell} has {len(ports)} ports")
    return dict(zip(ports, instance.nets))


def _core_paths(subcircuits, instances, core, prefix=()):
    for instance in instances:
        path = prefix + (instance.name,)
        if instance.cell == core:
            yield ".".join(path)
        elif instance.cell in subcircuits:
            yield from _core_paths(subcircuits, subcircuits[instance.cell].instances, core, path)


def core_resistors(subcircuits, top, core="hatba_core", whole="hatba", instance="xcore"):
    # Name every net at the core level as the extracted netlist does, where a net n inside
    # instance x1 becomes x1_n, so that one list of nets serves both netlists.
    if core not in subcircuits:
        if whole not in subcircuits:
            raise MeasureError(f"the netlist defines neither {core} nor {whole}")
        return _whole_resistors(subcircuits, top, whole, instance, core)
    paths = list(_core_paths(subcircuits, top, core))
    if len(paths) != 1:
        raise MeasureError(f"the circuit holds {len(paths)} instances of {core}, not one")

    # walk down from the core
    resistors = []
    stack = [(core, paths[0], {port: port for port in subcircuits[core].ports}, "")]
    while stack:
        cell, path, names, prefix = stack.pop()
        for instance in subcircuits[cell].instances:
            nets = [names.get(net, net if net == "0" else prefix + net) for net in instance.nets]
            if _is_poly_resistor(instance.cell):
                if len(nets) != 3:
                    raise MeasureError(f"{instance.where}: {instance.name} has {len(nets)} nets, "
                                       "a poly resistor has 3")
                resistors.append(Resistor(f"{path}.{instance.name}", tuple(nets[:2])))
            elif instance.cell in subcircuits:
                ports = _connect(instance, subcircuits)
                inner = {port: nets[k] for k, port in enumerate(ports)}
                stack.append((instance.cell, f"{path}.{instance.name}", inner,
                              f"{prefix}{instance.name}_"))
    return sorted(resistors)


def _whole_resistors(subcircuits, top, whole, instance, core):
    # A flat extraction of the whole IP names the core's inner nets xcore_n and its ports by
    # the IP's own, so strip the prefix to reach the core's names.
    paths = list(_core_paths(subcircuits, top, whole))
    if len(paths) != 1:
        raise MeasureError(f"the circuit holds {len(paths)} instances of {whole}, not one")
    prefix = instance + "_"
    resistors = []
    for item in subcircuits[whole].instances:
        if item.cell == core:
            raise MeasureError(f"{item.where}: {whole} places {core}, but the netlist defines no {core}")
        if item.cell in subcircuits:
            raise MeasureError(f"{item.where}: {whole} holds the subcircuit {item.cell}, "
                               f"so it is not a flat extraction")
        if not _is_poly_resistor(item.cell):
            continue
        if len(item.nets) != 3:
            raise MeasureError(f"{item.where}: {item.name} has {len(item.nets)} nets, a poly resistor has 3")
        ends = tuple(net[len(prefix):] if net.startswith(prefix) else net for net in item.nets[:2])
        resistors.append(Resistor(f"{paths[0]}.{item.name}", ends))
    return sorted(resistors)


def feedback_resistors(resistors, nets):
    # A resistor with one end on the network and one off it means a net is misnamed, so it
    # fails rather than leave part of the network out. Shorted dummies are left out.
    nets = set(nets)
    picked = []
    for resistor in resistors:
        on = [end in nets for end in resistor.ends]
        if all(on) and resistor.ends[0] != resistor.ends[1]:
            picked.append(resistor)
        elif any(on) and not all(on):
            raise MeasureError(f"{resistor.path} joins {' and '.join(resistor.ends)}, "
                               "only one of them a feedback net")
    if not picked:
        raise MeasureError(f"no {POLY_RESISTOR} joins two of {', '.join(sorted(nets))}")
    untouched = nets - {end for resistor in picked for end in resistor.ends}
    if untouched:
        raise MeasureError(f"no feedback resistor ends on {', '.join(sorted(untouched))}")
    return picked


# Loop gain

def loop_gain_tian(v_run1, i_run1, v_run2, i_run2, v_amp=1.0, i_amp=1.0):
    # The probe on each side of the loop, in ngspice syntax:
    #     vinj drv out dc 0 ac <v_amp in run 1, 0 in run 2>
    #     iinj 0 drv dc 0 ac <0 in run 1, i_amp in run 2>
    # vinj has its + node on the follower output (drv) and its - node on the loaded output (out).
    # iinj pushes its current from ground into drv. Both runs record v(drv) and i(vinj), which
    # ngspice counts positive from drv through vinj into out, that is toward the load.
    #
    # With the rest of the circuit written as a two-port at drv and out (currents into the
    # circuit i_d = y11 v_d + y12 v_o, i_o = y21 v_d + y22 v_o, S = y11 + y12 + y21 + y22),
    # the normalised runs give v1 = (y12 + y22)/S, i1 = (y12 y21 - y11 y22)/S, v2 = 1/S and
    # i2 = (y21 + y22)/S. Tian counts the forward (y12) and reverse (y21) transmission through
    # the break as the loop, T = (y12 + y21)/(y11 + y22), which is X/(1 - X) with
    # X = v1 + i2 + 2 (i1 v2 - v1 i2). For a unilateral loop (y21 = 0) this is Middlebrook's
    # (Tv Ti - 1)/(Tv + Ti + 2) with Tv = v1/(1 - v1) and Ti = (1 - i2)/i2. T is positive at DC
    # for negative feedback.
    v1 = _vector("voltage-run probe voltage", v_run1, complex) / v_amp
    i1 = _vector("voltage-run probe current", i_run1, complex) / v_amp
    v2 = _vector("current-run probe voltage", v_run2, complex) / i_amp
    i2 = _vector("current-run probe current", i_run2, complex) / i_amp
    _same_length(v1=v1, i1=i1, v2=v2, i2=i2)

    x = v1 + i2 + 2 * (i1 * v2 - v1 * i2)
    if np.any(x == 1):
        raise MeasureError("Tian's formula divides by zero, check the probe runs")
    return x / (1 - x)


def combine_sides(p, n, mode):
    # take half the difference (dm) or half the sum (cm) of the p and n side quantities
    p = np.asarray(p)
    n = np.asarray(n)
    if mode == "dm":
        return (p - n) / 2
    if mode == "cm":
        return (p + n) / 2
    raise MeasureError(f"mode must be dm or cm, not {mode!r}")


def loop_gain_fd(mode, v_run1, i_run1, v_run2, i_run2, v_amp=1.0, i_amp=1.0):
    # Each run argument is a (p side, n side) pair of vectors. The dm runs drive the p and n
    # probes in opposite phase, the cm runs in phase, each at v_amp or i_amp per side.
    quantities = [combine_sides(p, n, mode) for p, n in (v_run1, i_run1, v_run2, i_run2)]
    return loop_gain_tian(*quantities, v_amp=v_amp, i_amp=i_amp)


def _loop_sweep(freq, T):
    # check a loop gain's sweep and find where |T| crosses 1, in log frequency
    freq, T = _sweep(freq, T, "loop gain")
    magnitude = np.abs(T)

    # check low-frequency gain and sign
    if magnitude[0] <= 1:
        raise MeasureError(f"|T| is {magnitude[0]:.3g} at {freq[0]:.4g} Hz, no loop gain to cross")
    if T[0].real <= 0:
        raise MeasureError(f"T has phase {np.degrees(np.angle(T[0])):.1f} deg at {freq[0]:.4g} Hz, "
                           "not a negative-feedback loop (check the probe orientation)")
    if np.any(magnitude == 0):
        raise MeasureError(f"|T| is zero at {freq[np.argmin(magnitude)]:.4g} Hz")

    # find unity crossings in log frequency
    log_freq = np.log(freq)
    log_magnitude = np.log(magnitude)
    above = log_magnitude >= 0
    edges = np.flatnonzero(above[:-1] != above[1:])
    if edges.size == 0:
        raise MeasureError(f"|T| stays above 1 up to {freq[-1]:.4g} Hz")
    crossings = []
    for k in edges:
        fraction = -log_magnitude[k] / (log_magnitude[k + 1] - log_magnitude[k])
        crossings.append(math.exp(log_freq[k] + fraction * (log_freq[k + 1] - log_freq[k])))
    return freq, T, log_freq, log_magnitude, edges, crossings


def crossover_and_margin(freq, T):
    freq, T, log_freq, _, edges, crossings = _loop_sweep(freq, T)

    # read phase at the first crossing
    phase = np.unwrap(np.angle(T))
    k = edges[0]
    fraction = (math.log(crossings[0]) - log_freq[k]) / (log_freq[k + 1] - log_freq[k])
    phase_at = phase[k] + fraction * (phase[k + 1] - phase[k])
    return Crossover(crossings[0], 180 + math.degrees(phase_at), crossings)


def gain_margin(freq, T):
    # Gain margin in dB, -20 log10 |T| where the unwrapped phase of T passes an odd multiple of
    # 180 deg (-180, -540, and so on, where T is negative real) above the first unity crossing,
    # the smallest of them, with the phase and log |T| interpolated in log frequency. T is
    # positive real at the first frequency. Where the phase passes no such level inside the
    # sweep, the margin is a bound: -20 log10 of the largest |T| sampled beyond the crossing.
    freq, T, log_freq, log_magnitude, edges, crossings = _loop_sweep(freq, T)
    unity = crossings[0]
    first = edges[0] + 1
    phase = np.degrees(np.unwrap(np.angle(T)))

    # find every phase crossing above the unity crossing
    found = []
    beyond = phase[edges[0]:]
    lowest = math.floor((beyond.min() - 180) / 360)
    highest = math.ceil((beyond.max() - 180) / 360)
    for turn in range(lowest, highest + 1):
        level = 180 + 360 * turn
        offset = phase - level
        for k in range(edges[0], freq.size):
            if offset[k] == 0:
                fraction = 0.0
            elif k + 1 < freq.size and offset[k] * offset[k + 1] < 0:
                fraction = offset[k] / (offset[k] - offset[k + 1])
            else:
                continue
            after = min(k + 1, freq.size - 1)
            at = math.exp(log_freq[k] + fraction * (log_freq[after] - log_freq[k]))
            if at <= unity:
                continue
            log_at = log_magnitude[k] + fraction * (log_magnitude[after] - log_magnitude[k])
            found.append((at, float(-20 * log_at / math.log(10))))
    found.sort()
    if found:
        at, margin = min(found, key=lambda crossing: crossing[1])
        return GainMargin(margin, at, False, found)

    # bound the margin by the largest |T| beyond the crossing
    k = first + int(np.argmax(log_magnitude[first:]))
    return GainMargin(float(-20 * log_magnitude[k] / math.log(10)), float(freq[k]), True, [])


def closed_loop_rise(freq, H, f_max=1e9):
    # Largest climb of |H| in dB above its running minimum, the least |H| at any lower
    # frequency, over the sampled frequencies up to f_max, with the frequency of the climb's top
    # and of the trough it climbs from. A response that never climbs gives 0 at the first frequency.
    freq, H = _sweep(freq, H, "response")
    if not f_max >= freq[0]:
        raise MeasureError(f"f_max {f_max:.4g} Hz is below the sweep's start at {freq[0]:.4g} Hz")
    kept = freq <= f_max
    freq, magnitude = freq[kept], np.abs(H[kept])
    if freq.size < 2:
        raise MeasureError(f"fewer than 2 points up to {f_max:.4g} Hz")
    if np.any(magnitude == 0):
        raise MeasureError(f"|H| is zero at {freq[np.argmin(magnitude)]:.4g} Hz")

    # climb above the running minimum
    level = 20 * np.log10(magnitude)
    floor = np.minimum.accumulate(level)
    rise = level - floor
    k = int(np.argmax(rise))
    trough = int(np.argmin(level[:k + 1]))
    return Rise(float(rise[k]), float(freq[k]), float(freq[trough]))


LOOP_TEMPLATES = ("{mode}_vp", "{mode}_vn", "{mode}_ip", "{mode}_in")


def read_loops(file_v, file_i, freq_name="frequency", templates=LOOP_TEMPLATES,
               tags=(("dm", "dm"), ("cm", "cm")), v_amp=1.0, i_amp=1.0):
    # Read the voltage- and current-injection files of the Tian probes and return the
    # frequency and the loop gain of each mode. tags pairs each mode with its column tag.
    runs = []
    for path in (file_v, file_i):
        names = [freq_name] + [template.format(mode=tag) for _, tag in tags for template in templates]
        runs.append(read_wrdata(path, names))
    freq = runs[0][freq_name].real
    if (runs[1][freq_name].shape != freq.shape
            or not np.allclose(runs[1][freq_name].real, freq, rtol=1e-9, atol=0)):
        raise MeasureError("the two files have different frequency points")

    # compute each loop
    loops = {}
    for mode, tag in tags:
        v_p, v_n, i_p, i_n = (template.format(mode=tag) for template in templates)
        loops[mode] = loop_gain_fd(
            mode,
            (runs[0][v_p], runs[0][v_n]), (runs[0][i_p], runs[0][i_n]),
            (runs[1][v_p], runs[1][v_n]), (runs[1][i_p], runs[1][i_n]),
            v_amp=v_amp, i_amp=i_amp)
    return freq, loops


def magnitude_at(freq, x, f0):
    freq, x = _sweep(freq, x, "response")
    if not freq[0] <= f0 <= freq[-1]:
        raise MeasureError(f"{f0:.4g} Hz is outside the sweep {freq[0]:.4g} to {freq[-1]:.4g} Hz")

    # interpolate log magnitude over log frequency
    with np.errstate(divide="ignore"):
        value = math.exp(np.interp(math.log(f0), np.log(freq), np.log(np.abs(x))))
    if not math.isfinite(value) or value == 0:
        raise MeasureError(f"response is zero near {f0:.4g} Hz")
    return value


# Step response

def _settle(t, v, t_step, band, min_step, t_end):
    t, v = _record(t, v)
    if t_end is None:
        t_end = t[-1]
    if not 0 < band < 1:
        raise MeasureError(f"band {band} must be a fraction between 0 and 1")
    if not t[0] <= t_step < t_end <= t[-1]:
        raise MeasureError(f"step at {t_step:.4g} s and end at {t_end:.4g} s do not fit the record "
                           f"from {t[0]:.4g} to {t[-1]:.4g} s")

    # cut the segment from the step to its end
    inner = t[(t > t_step) & (t < t_end)]
    times = np.concatenate(([t_step], inner, [t_end]))
    values = np.interp(times, t, v)

    # average the last 5% for the final value
    final_start = t_end - 0.05 * (t_end - t_step)
    tail = np.concatenate(([final_start], times[times > final_start]))
    tail_values = np.interp(tail, times, values)
    final = np.trapezoid(tail_values, tail) / (tail[-1] - tail[0])

    step = final - values[0]
    if abs(step) < min_step:
        raise MeasureError(f"step of {step:.4g} V at {t_step:.4g} s is below {min_step:.4g} V")
    tolerance = band * abs(step)

    # find the last excursion outside the band
    deviation = values - final
    outside = np.abs(deviation) > tolerance
    if np.any(outside[times >= final_start]):
        raise MeasureError(f"signal is still outside +/-{band:g} of the step in the last 5% "
                           f"before {t_end:.4g} s, it never settles in this record")
    last = np.flatnonzero(outside)[-1]

    return _band_entry(times, deviation, tolerance, last) - t_step, step


def _band_entry(times, deviation, tolerance, last):
    # interpolate the entry into the band after the last sample outside it
    edge = math.copysign(tolerance, deviation[last])
    fraction = (deviation[last] - edge) / (deviation[last] - deviation[last + 1])
    return times[last] + fraction * (times[last + 1] - times[last])


def settling_time(t, v, t_step, band=1e-3, min_step=1e-3, t_end=None):
    return _settle(t, v, t_step, band, min_step, t_end)[0]


def worst_settling(t, v, step_times, band=1e-3, min_step=1e-3):
    # Each step is measured up to the next one, so the record must let every step settle
    # before the following step starts.
    if len(step_times) == 0:
        raise MeasureError("no step times given")
    step_times = sorted(float(time) for time in step_times)
    ends = step_times[1:] + [None]
    results = []
    for t_step, t_end in zip(step_times, ends):
        duration, step = _settle(t, v, t_step, band, min_step, t_end)
        direction = "rising" if step > 0 else "falling"
        results.append((f"{direction} step at {t_step:.4g} s", duration))
    return worst(results, "max")


# Overdrive

def _window(t, v, t_start, t_end):
    t, v = _record(t, v)
    if t_end is None:
        t_end = t[-1]
    if not t[0] <= t_start < t_end <= t[-1]:
        raise MeasureError(f"window from {t_start:.4g} to {t_end:.4g} s does not fit the record "
                           f"from {t[0]:.4g} to {t[-1]:.4g} s")
    inner = t[(t > t_start) & (t < t_end)]
    times = np.concatenate(([t_start], inner, [t_end]))
    return times, np.interp(times, t, v)


def _tail_mean(times, values):
    # average the last 5% of the window
    start = times[-1] - 0.05 * (times[-1] - times[0])
    tail = np.concatenate(([start], times[times > start]))
    tail_values = np.interp(tail, times, values)
    return np.trapezoid(tail_values, tail) / (tail[-1] - tail[0]), start


def _first_crossing(times, values, level, rising, after):
    beyond = values >= level if rising else values <= level
    beyond &= times >= after
    found = np.flatnonzero(beyond)
    if found.size == 0:
        return None
    k = found[0]
    if k == 0 or times[k - 1] < after:
        return times[k]
    fraction = (level - values[k - 1]) / (values[k] - values[k - 1])
    return times[k - 1] + fraction * (times[k] - times[k - 1])


def slew_rate(t, v, t_step, t_end=None, min_step=0.1):
    # Returns (rate in V/s, swing in V) of the 10% to 90% passage of a step, the swing being
    # from the value at t_step to the mean of the window's last 5%.
    times, values = _window(t, v, t_step, t_end)
    final, _ = _tail_mean(times, values)
    initial = values[0]
    swing = final - initial
    if abs(swing) < min_step:
        raise MeasureError(f"step of {swing:.4g} V at {t_step:.4g} s is below {min_step:.4g} V")

    # find both levels in the direction of the step
    rising = swing > 0
    low_level = initial + 0.1 * swing
    high_level = initial + 0.9 * swing
    low_time = _first_crossing(times, values, low_level, rising, t_step)
    high_time = None if low_time is None else _first_crossing(times, values, high_level, rising, low_time)
    if high_time is None:
        raise MeasureError(f"output never passes 10% and 90% of the {swing:.4g} V step "
                           f"at {t_step:.4g} s")
    if not high_time > low_time:
        raise MeasureError("10% and 90% crossings coincide, the record is too coarse")
    return 0.8 * abs(swing) / (high_time - low_time), abs(swing)


def recovery_time(t, v, t_release, band=1e-3, t_end=None):
    # Time from t_release until the output stays within band times the final value. The
    # output must start outside the band, because a bench whose drive failed would else pass.
    times, values = _window(t, v, t_release, t_end)
    if not 0 < band < 1:
        raise MeasureError(f"band {band} must be a fraction between 0 and 1")
    final, tail_start = _tail_mean(times, values)
    tolerance = band * abs(final)
    if tolerance == 0:
        raise MeasureError("final output is zero, so a band relative to it is empty")

    # find the last excursion outside the band
    deviation = values - final
    outside = np.abs(deviation) > tolerance
    if not outside[0]:
        raise MeasureError(f"output is already within {band:g} of its final {final:.4g} V "
                           f"at {t_release:.4g} s, there is no overdrive to recover from")
    if np.any(outside[times >= tail_start]):
        raise MeasureError(f"output is still outside {band:g} of its final {final:.4g} V in the "
                           f"last 5% before {times[-1]:.4g} s, it never recovers in this record")
    last = np.flatnonzero(outside)[-1]

    return _band_entry(times, deviation, tolerance, last) - t_release


# Start-up

def startup_time(t, outp, outn, vocm, t_event, band=2e-3, cm_tolerance=20e-3):
    # Returns (settle time, worst final error from vocm). The settle time is None when either
    # output ends more than cm_tolerance from vocm, because an amplifier latched at a wrong
    # state also holds still and would otherwise pass.
    t, outp = _record(t, outp)
    _, outn = _record(t, outn)
    _, vocm = _record(t, vocm)
    if not t[0] <= t_event < t[-1]:
        raise MeasureError(f"event at {t_event:.4g} s is outside the record "
                           f"from {t[0]:.4g} to {t[-1]:.4g} s")
    if not band > 0 or not cm_tolerance > 0:
        raise MeasureError("band and common-mode tolerance must be positive")

    # average the last 5% of the record
    tail = t >= t[-1] - 0.05 * (t[-1] - t_event)
    if np.count_nonzero(tail) < 2:
        raise MeasureError("too few samples at the end of the record")
    finals = [float(np.mean(signal[tail])) for signal in (outp, outn)]
    reference = float(np.mean(vocm[tail]))
    error = max(abs(final - reference) for final in finals)
    if error > cm_tolerance:
        return None, error

    # find the last time either output is outside its band
    after = t >= t_event
    outside = np.zeros(t.size, dtype=bool)
    for signal, final in zip((outp, outn), finals):
        outside |= np.abs(signal - final) > band
    outside &= after
    if np.any(outside & tail):
        raise MeasureError(f"an output is still outside +/-{band * 1e3:g} mV at the end of the record")
    if not np.any(outside):
        return 0.0, error
    last = np.flatnonzero(outside)[-1]
    return float(t[last + 1] - t_event), error


# Noise

def _device_totals(vectors):
    # ngspice writes each device's total beside its parts, which are named as the total with a
    # suffix (rbody_thermal, msky130_fd_pr__nfet_01v8.id), so a name that extends another is a part.
    names = [name for name in vectors if name.startswith("onoise") and name != "onoise_spectrum"]
    known = set(names)
    return [name for name in names
            if not any(name[:k] in known for k, char in enumerate(name) if char in "._")]


def resistor_noise(vectors, resistors, row=0):
    # Returns the resistors' output noise in V/rtHz, summed in squares.
    if "onoise_spectrum" not in vectors:
        raise MeasureError("no vector onoise_spectrum")
    totals = _device_totals(vectors)
    if not totals:
        raise MeasureError("no device contributions (onoise_*) in the noise file")

    # check that the file holds every contribution
    # The tolerance allows for six printed digits.
    output = float(np.real(vectors["onoise_spectrum"][row]))
    summed = math.sqrt(sum(float(np.real(vectors[name][row])) ** 2 for name in totals))
    if not math.isclose(summed, output, rel_tol=1e-5):
        raise MeasureError(f"the {len(totals)} device contributions add up to {summed:.6g} V/rtHz, "
                           f"onoise_spectrum is {output:.6g}, so some are missing")

    # sum each resistor's own contributions
    power = 0.0
    for resistor in resistors:
        pattern = re.compile(rf"onoise[._][a-z]+\.{re.escape(resistor.path)}\.")
        own = [name for name in totals if pattern.match(name)]
        if not own:
            raise MeasureError(f"no noise contribution from {resistor.path}")
        share = sum(float(np.real(vectors[name][row])) ** 2 for name in own)
        if not share > 0:
            raise MeasureError(f"{resistor.path} makes no noise, the poly resistor model is not "
                               "giving thermal noise")
        power += share
    return math.sqrt(power)


# Periodic records

def _uniform_periods(t, v, f0, periods, start):
    # Resample linearly onto a uniform grid over exactly the requested periods. On a fixed-step
    # record whose grid is aligned with start the samples coincide and nothing is interpolated.
    t, v = _record(t, v)
    if not f0 > 0:
        raise MeasureError(f"frequency {f0} must be positive")
    if periods != int(periods) or periods < 1:
        raise MeasureError(f"periods {periods} must be a positive integer")
    periods = int(periods)
    span = periods / f0
    if start is None:
        start = t[-1] - span
    stop = start + span
    slack = 1e-9 * span
    if start < t[0] - slack or stop > t[-1] + slack:
        raise MeasureError(f"record from {t[0]:.4g} to {t[-1]:.4g} s is shorter than {periods} "
                           f"periods of {f0:.4g} Hz from {start:.4g} s")

    # check the native step
    inside = t[(t >= start - slack) & (t <= stop + slack)]
    if inside.size < 2:
        raise MeasureError("too few samples in the analysed periods")
    native_step = float(np.median(np.diff(inside)))
    if native_step > 1 / (20 * f0):
        raise MeasureError(f"time step of {native_step:.3g} s gives fewer than 20 points "
                           f"per period of {f0:.4g} Hz")

    count = max(int(round(span / native_step)), 16 * periods)
    grid = start + span * np.arange(count) / count
    return grid, np.interp(grid, t, v), periods, start


def harmonic_distortion(t, v, f0, periods=4, start=None):
    _, values, periods, _ = _uniform_periods(t, v, f0, periods, start)

    # take the window-free spectrum
    spectrum = np.fft.rfft(values) / values.size
    amplitude = [2 * abs(spectrum[order * periods]) for order in (1, 2, 3)]
    if amplitude[0] == 0:
        raise MeasureError(f"no signal at {f0:.4g} Hz")
    if amplitude[2] == 0:
        raise MeasureError("third harmonic is exactly zero, the record is not a simulation result")
    hd2 = 20 * math.log10(amplitude[1] / amplitude[0]) if amplitude[1] > 0 else -math.inf
    hd3 = 20 * math.log10(amplitude[2] / amplitude[0])
    return Distortion(amplitude[0], hd2, hd3)


def hd3_dbc(t, v, f0, periods=4, start=None):
    return harmonic_distortion(t, v, f0, periods, start).hd3_dbc


def intermodulation(t, v, f1, f2, start=None):
    # Both tones and both third-order products sit on the grid of the tones' common frequency,
    # so one period of it holds whole periods of each and no window is needed.
    if not (f1 > 0 and f2 > 0) or f1 == f2:
        raise MeasureError(f"tones {f1:.6g} and {f2:.6g} Hz must be positive and distinct")
    low_tone, high_tone = sorted((f1, f2))
    if any(abs(tone - round(tone)) > 1e-6 * tone for tone in (low_tone, high_tone)):
        raise MeasureError(f"tones {f1:.6g} and {f2:.6g} Hz must be whole numbers of hertz")
    base = math.gcd(round(low_tone), round(high_tone))
    if 2 * low_tone - high_tone <= 0:
        raise MeasureError("tones too far apart: 2 f1 - f2 is not a positive frequency")
    _, values, _, _ = _uniform_periods(t, v, base, 1, start)
    spectrum = np.fft.rfft(values) / values.size
    orders = [round(frequency / base) for frequency in
              (low_tone, high_tone, 2 * low_tone - high_tone, 2 * high_tone - low_tone)]
    if 2 * orders[3] >= values.size:
        raise MeasureError("record too coarse for the upper product")
    tone1, tone2, low, high = (2 * abs(spectrum[order]) for order in orders)

    # take the worse product against the smaller tone
    smaller = min(tone1, tone2)
    if smaller < 0.1 * max(tone1, tone2):
        raise MeasureError(f"no signal at one of the tones {f1:.6g} and {f2:.6g} Hz "
                           f"({tone1:.3g} and {tone2:.3g} V)")
    worse = max(low, high)
    if worse < 1e-9 * smaller:
        raise MeasureError("both products are below numerical noise, the record is not a simulation result")
    return Intermodulation(tone1, tone2, low, high, 20 * math.log10(worse / smaller))


def im3_dbc(t, v, f1, f2, start=None):
    return intermodulation(t, v, f1, f2, start).im3_dbc


def _phasor(grid, values, f0):
    # fit cosine, sine and offset
    phase = 2 * math.pi * f0 * (grid - grid[0])
    basis = np.column_stack((np.cos(phase), np.sin(phase), np.ones_like(phase)))
    (cosine, sine, _), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return complex(cosine, -sine)


def gain_at(t, vout, vin, f0, periods=4, start=None, phase_tolerance_deg=10.0):
    grid, out_values, periods, start = _uniform_periods(t, vout, f0, periods, start)
    _, in_values, _, _ = _uniform_periods(t, vin, f0, periods, start)

    # compare fundamentals
    out_phasor = _phasor(grid, out_values, f0)
    in_phasor = _phasor(grid, in_values, f0)
    if abs(in_phasor) < 1e-9:
        raise MeasureError(f"no input signal at {f0:.4g} Hz")
    ratio = out_phasor / in_phasor
    phase = math.degrees(np.angle(ratio))

    # take the sign from the phase
    if abs(phase) <= phase_tolerance_deg:
        return abs(ratio), phase
    if 180 - abs(phase) <= phase_tolerance_deg:
        return -abs(ratio), phase
    raise MeasureError(f"output is {phase:.1f} deg from the input, neither in phase nor inverted "
                       f"within {phase_tolerance_deg:g} deg")


# Level sweeps

def fundamental_levels(t, vout, vin, f0, periods=4, start=None, phase_tolerance_deg=10.0):
    # peak-to-peak of each fundamental, taken over whole periods, and the signed gain
    gain, _ = gain_at(t, vout, vin, f0, periods, start, phase_tolerance_deg)
    grid, out_values, periods, start = _uniform_periods(t, vout, f0, periods, start)
    _, in_values, _, _ = _uniform_periods(t, vin, f0, periods, start)
    return Levels(2 * abs(_phasor(grid, in_values, f0)), 2 * abs(_phasor(grid, out_values, f0)), gain)


def _levels_table(levels):
    levels = [Levels(*(float(value) for value in step)) for step in levels]
    if len(levels) < 3:
        raise MeasureError(f"{len(levels)} steps, at least 3 are needed")
    for number, step in enumerate(levels, 1):
        if not all(math.isfinite(value) for value in step):
            raise MeasureError(f"step {number} holds NaN or infinite values")
        if step.input_vppd <= 0 or step.output_vppd <= 0 or step.gain <= 0:
            raise MeasureError(f"step {number} has no positive input, output or gain: {tuple(step)}")
    inputs = [step.input_vppd for step in levels]
    if any(later <= earlier for earlier, later in zip(inputs, inputs[1:])):
        raise MeasureError("input levels do not rise from step to step")
    return levels


def compression_point(levels, drop_db=1.0, linear_db=0.1):
    # The smallest step gives the small-signal gain, so the second step must agree with it
    # within linear_db or the sweep starts too high to tell compression from gain.
    levels = _levels_table(levels)
    reference = levels[0].gain
    drops = [20 * math.log10(reference / step.gain) for step in levels]
    if abs(drops[1]) > linear_db:
        raise MeasureError(f"the gain moves {drops[1]:.3g} dB between the first two steps, "
                           f"more than {linear_db:g} dB, so the first step is not small-signal")

    # find the first step past the drop
    above = next((k for k, drop in enumerate(drops) if drop >= drop_db), None)
    if above is None:
        raise MeasureError(f"the gain falls at most {max(drops):.3g} dB by the last step "
                           f"({levels[-1].output_vppd:.4g} Vppd out), short of {drop_db:g} dB")
    below = above - 1
    if levels[above].output_vppd <= levels[below].output_vppd:
        raise MeasureError(f"the output falls from step {below + 1} to step {above + 1}, "
                           "so the sweep is too coarse to interpolate the compression point")

    # interpolate linearly in the gain drop
    fraction = (drop_db - drops[below]) / (drops[above] - drops[below])
    output = levels[below].output_vppd + fraction * (levels[above].output_vppd - levels[below].output_vppd)
    source = levels[below].input_vppd + fraction * (levels[above].input_vppd - levels[below].input_vppd)
    return Compression(output, source, reference, below, above, fraction, tuple(drops))


def gain_range(levels, gains, centre, target=2.0, tolerance=0.01):
    # Walk out from the centre level to the first level on each side whose gain leaves the band,
    # and interpolate the gain linearly between it and its inner neighbour.
    levels = _vector("levels", levels)
    gains = _vector("gains", gains)
    _same_length(levels=levels, gains=gains)
    if levels.size < 3:
        raise MeasureError(f"{levels.size} levels, at least 3 are needed")
    if np.any(np.diff(levels) <= 0):
        raise MeasureError("levels do not rise from step to step")
    matches = np.flatnonzero(np.isclose(levels, centre, rtol=0, atol=1e-9))
    if matches.size != 1:
        raise MeasureError(f"the centre {centre:g} is not one of the levels")
    middle = int(matches[0])
    low_limit, high_limit = target * (1 - tolerance), target * (1 + tolerance)
    inside = (gains >= low_limit) & (gains <= high_limit)
    if not inside[middle]:
        raise MeasureError(f"the gain at the centre {centre:g} is {gains[middle]:.5g}, "
                           f"outside {low_limit:g} to {high_limit:g}, so there is no range")

    # find each edge
    edges = []
    for step in (-1, 1):
        inner = middle
        while 0 <= inner + step < levels.size and inside[inner + step]:
            inner += step
        outer = inner + step
        if not 0 <= outer < levels.size:
            edges.append((float(levels[inner]), True, None))
            continue
        limit = high_limit if gains[outer] > high_limit else low_limit
        fraction = (limit - gains[inner]) / (gains[outer] - gains[inner])
        edges.append((float(levels[inner] + fraction * (levels[outer] - levels[inner])), False,
                      (float(levels[outer]), float(levels[inner]))))
    (low, low_open, low_steps), (high, high_open, high_steps) = edges
    return GainRange(low, high, low_open, high_open, low_steps, high_steps)


# Worst case

def worst(values, sense):
    if sense not in ("max", "min"):
        raise MeasureError(f"sense must be max or min, not {sense!r}")
    items = list(values.items()) if isinstance(values, dict) else list(values)
    if not items:
        raise MeasureError("no values to pick from")
    for label, value in items:
        if value is None or math.isnan(value):
            raise MeasureError(f"{label} is not a number")
    pick = max if sense == "max" else min
    return pick(items, key=lambda item: item[1])


# Command line

def _loop(args):
    modes = {"dm": args.dm_tag, "cm": args.cm_tag}
    freq, loops = read_loops(args.file_v, args.file_i, args.freq,
                             (args.v_p, args.v_n, args.i_p, args.i_n), tuple(modes.items()),
                             args.v_amp, args.i_amp)

    # find both crossovers
    figures = []
    crossings = {}
    for mode in modes:
        crossings[mode] = crossover_and_margin(freq, loops[mode])
        if len(crossings[mode].crossings) > 1:
            listed = ", ".join(f"{f / 1e6:.4g}" for f in crossings[mode].crossings)
            raise MeasureError(f"{mode} |T| crosses 1 more than once (at {listed} MHz), "
                               "the phase margin is ambiguous")
    figures.append(("dm_pm_deg", crossings["dm"].phase_margin_deg))
    figures.append(("cm_pm_deg", crossings["cm"].phase_margin_deg))
    figures.append(("dm_crossover_mhz", crossings["dm"].frequency / 1e6))
    figures.append(("cm_crossover_mhz", crossings["cm"].frequency / 1e6))
    figures.append(("t15_mag", magnitude_at(freq, loops["dm"], 15e6)))
    figures.append(("t1k_db", 20 * math.log10(magnitude_at(freq, loops["dm"], 1e3))))

    # add both gain margins, with the phase crossings where the phase reaches -180 deg
    margins = {mode: gain_margin(freq, loops[mode]) for mode in modes}
    figures += [(f"{mode}_gm_db", margins[mode].margin_db) for mode in modes]
    for mode in modes:
        if margins[mode].bound:
            print(f"measure loop: the {mode} phase never reaches -180 deg beyond the crossover up to "
                  f"{freq[-1]:.4g} Hz, so {mode}_gm_db is a bound from the largest |T| beyond it, "
                  f"at {margins[mode].frequency / 1e6:.4g} MHz, and {mode}_gm_mhz is left out", file=sys.stderr)
        else:
            figures.append((f"{mode}_gm_mhz", margins[mode].frequency / 1e6))
    return figures


def _rise_figures(args):
    data = read_wrdata(args.file, [args.freq, args.column])
    rise = closed_loop_rise(data[args.freq].real, data[args.column], args.f_max)
    return [("closed_loop_rise_db", rise.rise_db), ("rise_mhz", rise.frequency / 1e6)]


def _differential(args, path, positive, negative):
    data = read_wrdata(path, [args.time, positive, negative])
    time = data[args.time].real
    return time, data[positive].real - data[negative].real, (data[positive].real + data[negative].real) / 2


def _settle_figures(args):
    try:
        steps = [float(text) for text in args.steps.split(",")]
    except ValueError:
        raise MeasureError(f"--steps {args.steps!r} is not a comma-separated list of times") from None
    time, output, common = _differential(args, args.file, args.outp, args.outn)
    _, duration = worst_settling(time, output, steps, args.band, args.min_step)
    figures = [("t_settle_ns", duration * 1e9)]
    if args.cm:
        figures.append(("out_cm_v", float(np.mean(common))))
    return figures


def recovery_after(time, value, edge, end, band, window=100e-9):
    # Time from an edge until the value stays within the band of its level over the window
    # before the next edge.
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if not (time[0] <= edge < end - window <= time[-1]):
        raise MeasureError(f"the record does not hold {edge:.4g} s to {end:.4g} s")
    final = float(np.mean(value[(time >= end - window) & (time <= end)]))
    after = (time > edge) & (time <= end)
    outside = np.flatnonzero(np.abs(value[after] - final) > band)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    times = time[after]
    if times[last] >= end - window:
        raise MeasureError(f"the value is still {band * 1e3:.3g} mV from its level at {times[last]:.4g} s")
    return float(times[last] - edge)


def _mode_figures(args):
    try:
        edges = [float(text) for text in args.edges.split(",")]
    except ValueError:
        raise MeasureError(f"--edges {args.edges!r} is not a comma-separated list of times") from None
    data = read_wrdata(args.file, [args.time, args.outp, args.outn])
    time = data[args.time].real
    ends = edges[1:] + [float(time[-1])]
    worst = []
    for index, (edge, end) in enumerate(zip(edges, ends), 1):
        each = [recovery_after(time, data[name].real, edge, end, args.band) for name in (args.outp, args.outn)]
        worst.append((f"edge{index}_ns", max(each) * 1e9))
    return worst + [("mode_change_ns", max(value for _, value in worst))]


def _hd3_figures(args):
    time, output, common = _differential(args, args.file, args.outp, args.outn)
    distortion = harmonic_distortion(time, output, args.f0, args.periods, args.start)
    figures = [("hd3_dbc", distortion.hd3_dbc)]
    if args.cm:
        _, values, _, _ = _uniform_periods(time, common, args.f0, args.periods, args.start)
        figures.append(("out_cm_v", float(np.mean(values))))
    return figures


def _im3_figures(args):
    time, output, common = _differential(args, args.file, args.outp, args.outn)
    result = intermodulation(time, output, args.f1, args.f2, args.start)
    figures = [("im3_dbc", result.im3_dbc), ("tone_v", min(result.tone1, result.tone2))]
    if args.cm:
        base = math.gcd(round(args.f1), round(args.f2))
        _, values, _, _ = _uniform_periods(time, common, base, 1, args.start)
        figures.append(("out_cm_v", float(np.mean(values))))
    return figures


def _gain_figures(args):
    data = read_wrdata(args.file, [args.time, args.inp, args.inn, args.outp, args.outn])
    time = data[args.time].real
    vin = data[args.inp].real - data[args.inn].real
    vout = data[args.outp].real - data[args.outn].real
    gain, _ = gain_at(time, vout, vin, args.f0, args.periods, args.start, args.phase_tolerance)
    return [("gain", gain)]


def _level_figures(args):
    data = read_wrdata(args.file, [args.time, args.inp, args.inn, args.outp, args.outn])
    time = data[args.time].real
    vin = data[args.inp].real - data[args.inn].real
    vout = data[args.outp].real - data[args.outn].real
    levels = fundamental_levels(time, vout, vin, args.f0, args.periods, args.start, args.phase_tolerance)
    _, phase = gain_at(time, vout, vin, args.f0, args.periods, args.start, args.phase_tolerance)

    # average the common modes over the same periods
    common = []
    for positive, negative in ((args.inp, args.inn), (args.outp, args.outn)):
        values = (data[positive].real + data[negative].real) / 2
        _, uniform, _, _ = _uniform_periods(time, values, args.f0, args.periods, args.start)
        common.append(float(np.mean(uniform)))
    return [("gain", levels.gain), ("phase_deg", phase), ("in_vppd", levels.input_vppd),
            ("out_vppd", levels.output_vppd), ("in_cm_v", common[0]), ("out_cm_v", common[1])]


def _slew_figures(args):
    time, output, _ = _differential(args, args.file, args.outp, args.outn)
    if not args.step < args.release:
        raise MeasureError(f"--step {args.step:.4g} s must come before --release {args.release:.4g} s")
    rate, swing = slew_rate(time, output, args.step, args.release, args.min_step)
    recovery = recovery_time(time, output, args.release, args.band)
    return [("slew_v_per_us", rate / 1e6), ("swing_v", swing), ("recovery_ns", recovery * 1e9)]


def _startup_figures(args):
    try:
        events = [float(text) for text in args.events.split(",")]
    except ValueError:
        raise MeasureError(f"--events {args.events!r} is not a comma-separated list of times") from None
    names = [args.time]
    for case in range(1, len(events) + 1):
        names += [f"v(outp{case})", f"v(outn{case})", f"v(vocm{case})"]
    data = read_wrdata(args.file, names)
    time = data[args.time].real

    # judge every case, latched ones by the whole window after their event
    results = []
    errors = []
    for case, event in enumerate(events, 1):
        duration, error = startup_time(
            time, data[f"v(outp{case})"].real, data[f"v(outn{case})"].real,
            data[f"v(vocm{case})"].real, event, args.band, args.cm_tolerance)
        if duration is None:
            duration = time[-1] - event
        results.append((f"case {case}", duration))
        errors.append((f"case {case}", error))
    figures = [("settle_ns", worst(results, "max")[1] * 1e9)]
    figures += [(f"settle_case{case}_ns", duration * 1e9)
                for case, (_, duration) in enumerate(results, 1)]
    figures.append(("cm_error_mv", worst(errors, "max")[1] * 1e3))

    # check the bias pin while disabled
    if args.disabled:
        pin, supply, until = args.disabled.split(",")
        data = read_wrdata(args.file, [pin, supply])
        window = (time >= float(until) / 2) & (time < float(until))
        if np.count_nonzero(window) < 2:
            raise MeasureError("too few samples while disabled")
        headroom = data[supply].real[window] - data[pin].real[window]
        figures.append(("ibias_disabled_v", float(np.max(data[pin].real[window]))))
        figures.append(("ibias_headroom_mv", float(np.min(headroom)) * 1e3))
    return figures


def _noise_figures(args):
    vectors = read_wrdata(args.file)
    for name in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if name not in vectors:
            raise MeasureError(f"{args.file}: no vector {name}")

    # pick the point at f0
    # wrdata all writes the scale twice, which read_wrdata takes for one complex vector.
    frequency = np.real(vectors["frequency"])
    rows = np.flatnonzero(np.isclose(frequency, args.f0, rtol=1e-6, atol=0))
    if rows.size != 1:
        raise MeasureError(f"{args.file}: {rows.size} points at {args.f0:.4g} Hz, not one")
    row = rows[0]
    output, source = (float(np.real(vectors[name][row])) for name in ("onoise_spectrum", "inoise_spectrum"))
    if not output > 0 or not source > 0:
        raise MeasureError(f"{args.file}: no noise at {args.f0:.4g} Hz")

    # find the feedback resistors
    subcircuits, top = read_netlist(args.netlist)
    nets = [net.strip().lower() for net in args.nets.split(",") if net.strip()]
    resistors = feedback_resistors(core_resistors(subcircuits, top, args.core.lower()), nets)
    print(f"measure noise: {len(resistors)} feedback resistors: "
          f"{', '.join(resistor.path for resistor in resistors)}", file=sys.stderr)

    share = resistor_noise(vectors, resistors, row)
    return [("feedback_nv", share * source / output * 1e9)]


def _parser():
    parser = argparse.ArgumentParser(
        prog="python3 -m hatba.measure",
        description="Turn HATBA bench files (ngspice wrdata) into name = number figures.")
    commands = parser.add_subparsers(dest="command", required=True)

    loop = commands.add_parser("loop", help="Tian loop gain, dm and cm")
    loop.add_argument("file_v", help="voltage-injection runs")
    loop.add_argument("file_i", help="current-injection runs")
    loop.add_argument("--freq", default="frequency")
    loop.add_argument("--v-p", default="{mode}_vp", help="v(drvp) column, {mode} is the run tag")
    loop.add_argument("--v-n", default="{mode}_vn", help="v(drvn) column")
    loop.add_argument("--i-p", default="{mode}_ip", help="i(vinjp) column")
    loop.add_argument("--i-n", default="{mode}_in", help="i(vinjn) column")
    loop.add_argument("--dm-tag", default="dm")
    loop.add_argument("--cm-tag", default="cm")
    loop.add_argument("--v-amp", type=float, default=1.0, help="ac volts of vinj per side")
    loop.add_argument("--i-amp", type=float, default=1.0, help="ac amperes of iinj per side")
    loop.set_defaults(measure=_loop)

    rise = commands.add_parser("rise", help="largest climb of the closed-loop response above its running minimum")
    rise.add_argument("file")
    rise.add_argument("--freq", default="frequency")
    rise.add_argument("--column", default="closed_loop")
    rise.add_argument("--f-max", type=float, default=1e9, help="highest frequency in Hz")
    rise.set_defaults(measure=_rise_figures)

    mode = commands.add_parser("mode", help="recovery of each output after each lp edge")
    mode.add_argument("file")
    mode.add_argument("--edges", required=True, help="lp edge times in s, comma-separated")
    mode.add_argument("--band", type=float, default=2e-3, help="in V")
    mode.set_defaults(measure=_mode_figures)

    settle = commands.add_parser("settle", help="worst 0.1%% settling of the steps")
    settle.add_argument("file")
    settle.add_argument("--steps", required=True, help="step start times in s, comma-separated")
    settle.add_argument("--band", type=float, default=1e-3)
    settle.add_argument("--min-step", type=float, default=0.1, help="smallest step in V")
    settle.set_defaults(measure=_settle_figures)

    hd3 = commands.add_parser("hd3", help="third harmonic of the differential output")
    hd3.add_argument("file")
    hd3.add_argument("--f0", type=float, required=True)
    hd3.set_defaults(measure=_hd3_figures)

    im3 = commands.add_parser("im3", help="third-order intermodulation of two tones")
    im3.add_argument("file")
    im3.add_argument("--f1", type=float, required=True)
    im3.add_argument("--f2", type=float, required=True)
    im3.add_argument("--start", type=float, default=None,
                     help="analysis start in s, default one period of the tones' common frequency before the end")
    im3.set_defaults(measure=_im3_figures)

    gain = commands.add_parser("gain", help="v(outp,outn) over v(inp,inn) at f0")
    gain.add_argument("file")
    gain.add_argument("--f0", type=float, required=True)
    gain.add_argument("--inp", default="v(inp)")
    gain.add_argument("--inn", default="v(inn)")
    gain.add_argument("--phase-tolerance", type=float, default=10.0, help="degrees")
    gain.set_defaults(measure=_gain_figures)

    level = commands.add_parser("level", help="fundamentals in and out at f0, their gain and common modes")
    level.add_argument("file")
    level.add_argument("--f0", type=float, required=True)
    level.add_argument("--inp", default="v(inp)")
    level.add_argument("--inn", default="v(inn)")
    level.add_argument("--phase-tolerance", type=float, default=10.0, help="degrees")
    level.set_defaults(measure=_level_figures)

    startup = commands.add_parser("startup", help="worst start-up time of several cases")
    startup.add_argument("file")
    startup.add_argument("--events", required=True,
                         help="event time of each case in s, comma-separated, cases numbered from 1")
    startup.add_argument("--band", type=float, default=2e-3, help="settling band in V")
    startup.add_argument("--cm-tolerance", type=float, default=20e-3,
                         help="largest final distance from vocm in V")
    startup.add_argument("--disabled", default=None,
                         help="PIN,SUPPLY,UNTIL: columns of the ibias pin and its supply, disabled until UNTIL s")
    startup.add_argument("--time", default="time")
    startup.set_defaults(measure=_startup_figures)

    slew = commands.add_parser("slew", help="overdrive slew rate and recovery")
    slew.add_argument("file")
    slew.add_argument("--step", type=float, required=True, help="overdrive step time in s")
    slew.add_argument("--release", type=float, required=True,
                      help="time in s when the input returns to a normal level")
    slew.add_argument("--band", type=float, default=1e-3, help="recovery band, share of the final output")
    slew.add_argument("--min-step", type=float, default=0.1, help="smallest overdrive step in V")
    slew.set_defaults(measure=_slew_figures)

    noise = commands.add_parser("noise", help="feedback resistors' noise referred to the input")
    noise.add_argument("file", help="every vector of the noise1 plot")
    noise.add_argument("netlist", help="the run's deck, which includes its cells")
    noise.add_argument("--f0", type=float, required=True)
    noise.add_argument("--core", default="hatba_core")
    noise.add_argument("--nets", required=True,
                       help="feedback nets at the core level, comma-separated, x1_n for net n in x1")
    noise.set_defaults(measure=_noise_figures)

    # add shared transient options
    for command in (settle, slew, hd3, im3, gain, level, mode):
        command.add_argument("--time", default="time")
        command.add_argument("--outp", default="v(outp)")
        command.add_argument("--outn", default="v(outn)")
    for command in (hd3, gain, level):
        command.add_argument("--periods", type=int, default=4)
        command.add_argument("--start", type=float, default=None,
                             help="analysis start in s, default the last periods of the record")
    for command in (settle, hd3, im3):
        command.add_argument("--cm", action="store_true", help="also print out_cm_v")
    return parser


def main(argv=None):
    args = _parser().parse_args(argv)
    try:
        figures = args.measure(args)
    except MeasureError as error:
        print(f"measure {args.command}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        if not math.isfinite(value):
            print(f"measure {args.command}: {name} is {value}", file=sys.stderr)
            return 1

    # print only once every figure is known
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
