# HATBA sizing sheet

import argparse
import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hatba.tables import COLUMNS, DIFFUSION


@dataclass(frozen=True)
class Device:
    block: str
    name: str
    type: str
    current: float
    gm_id: float
    length: float
    fingers: int = 1


# Currents are per device, so a pair row is one side
# gm/ID values are those of the netlists at ss_cold, where the sheet is read
# The kit's nfet_03v3_nvt bins end at L = 0.908 um, so the DDA pair uses 0.9 um
DEVICES = (
    Device("hatba_input_pair", "pair", "nfet_01v8_lvt", 93e-6, 22.3, 1.0, 20),
    Device("hatba_input_pair", "tail", "nfet_01v8", 186e-6, 15.8, 1.0, 20),
    Device("hatba_input_pair", "fixed_load", "pfet_01v8_lvt", 19e-6, 11.9, 1.0, 2),
    Device("hatba_input_pair", "cmfb_load", "pfet_01v8_lvt", 74e-6, 11.9, 1.0, 8),
    Device("hatba_gain_stage", "driver", "pfet_01v8_lvt", 210e-6, 14.2, 1.0, 20),
    Device("hatba_gain_stage", "driver_sink", "nfet_01v8", 210e-6, 15.5, 1.0, 20),
    Device("hatba_follower", "follower", "nfet_01v8_lvt", 440e-6, 25.4, 0.5, 50),
    Device("hatba_follower", "follower_sink", "nfet_01v8", 500e-6, 15.7, 1.0, 50),
    Device("hatba_bias", "bias_diode", "nfet_01v8", 10e-6, 15.8, 1.0),
    Device("hatba_cmfb", "dda_pair", "nfet_03v3_nvt", 19e-6, 18.8, 0.9, 2),
)

# Cc is two 30 um by 22.7 um MIM units, Rz the 5.5 um res_high_po unit
CC = 2.77e-12
RZ = 770.0
BETA = 1.1e3 / 3.1e3
RL = 3.1e3
LOAD = 1e-12
OUTPUT_EXTRA = 0.2e-12
WIRE = 20e-15
WELL_CAP = 0.12e-15
WELL_MARGIN = 2.0
OTA_INPUT = 0.83
OUTPUT_PEAK = 0.9
OUTPUT_LOW = 0.5
THIRD_HARMONIC = 15e6

DEFAULT_TABLES = "build/tables/ss_-40"


class SizeError(RuntimeError):
    pass


@dataclass
class Sized:
    device: Device
    width: float
    gm: float
    gds: float
    cgg: float
    cgs: float
    cgd: float
    cdb: float
    vgs: float
    vdsat: float
    ft: float


# Table reading

def read_table(path):
    if not path.is_file():
        raise SizeError(f"table {path} not found (run make tables first)")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        header = reader.fieldnames or []
        missing = [column for column in COLUMNS if column not in header]
        if missing:
            raise SizeError(f"{path} lacks columns: {', '.join(missing)}")
        rows = list(reader)
    if not rows:
        raise SizeError(f"{path} holds no rows")

    data = {}
    for number, row in enumerate(rows, start=2):
        try:
            values = [float(row[column]) for column in COLUMNS]
        except (TypeError, ValueError):
            raise SizeError(f"{path} line {number}: unreadable number")
        if not all(math.isfinite(value) for value in values):
            raise SizeError(f"{path} line {number}: non-finite value")
        data.setdefault(values[0], []).append(values)

    table = {}
    for length, values in data.items():
        array = np.array(values)
        if len(array) < 5 or np.any(np.diff(array[:, 1]) <= 0):
            raise SizeError(f"{path}: L {length:g} needs five or more points "
                            "in rising vgs")
        table[length] = {column: array[:, i] for i, column in
                         enumerate(COLUMNS)}
    return table


def lookup_length(table, gm_id, label):
    gm_ids = table["gm_id"]

    # Keep the strong-inversion side, where gm/ID falls as vgs rises
    start = len(gm_ids) - 1
    while start > 0 and gm_ids[start - 1] > gm_ids[start]:
        start -= 1
    branch = slice(start, None)
    low, high = gm_ids[-1], gm_ids[start]
    if not low <= gm_id <= high:
        raise SizeError(f"{label}: gm/ID {gm_id:g} is outside the table's "
                        f"{low:.2f} to {high:.2f}")
    x = gm_ids[branch][::-1]
    return {column: float(np.interp(gm_id, x, table[column][branch][::-1]))
            for column in COLUMNS}


def lookup(tables, device):
    label = f"{device.name} ({device.type}, L {device.length:g})"
    table = tables[device.type]
    lengths = sorted(table)
    for length in lengths:
        if abs(length - device.length) < 1e-9:
            return lookup_length(table[length], device.gm_id, label)

    # Interpolate between the two table lengths around L
    if not lengths[0] < device.length < lengths[-1]:
        raise SizeError(f"{label}: L is outside the table's "
                        f"{lengths[0]:g} to {lengths[-1]:g} um")
    upper = next(length for length in lengths if length > device.length)
    lower = max(length for length in lengths if length < device.length)
    fraction = (device.length - lower) / (upper - lower)
    below = lookup_length(table[lower], device.gm_id, label)
    above = lookup_length(table[upper], device.gm_id, label)
    return {column: below[column] + fraction * (above[column] - below[column])
            for column in COLUMNS}


def size_device(tables, device):
    point = lookup(tables, device)
    width = device.current / point["id_per_um"]
    gm = device.gm_id * device.current
    return Sized(
        device=device,
        width=width,
        gm=gm,
        gds=gm / point["gm_gds"],
        cgg=point["cgg_per_um"] * width,
        cgs=point["cgs_per_um"] * width,
        cgd=point["cgd_per_um"] * width,
        cdb=point["cdb_per_um"] * width,
        vgs=point["vgs"],
        vdsat=point["vdsat"],
        ft=point["ft_hz"],
    )


def load_tables(folder, devices):
    folder = Path(folder)
    if not folder.is_dir():
        raise SizeError(f"table folder {folder} not found "
                        "(run make tables first)")
    return {name: read_table(folder / f"{name}.csv")
            for name in sorted({device.type for device in devices})}


# Small-signal formulas

def unity_gain_hz(gm1, cc):
    return gm1 / (2 * math.pi * cc)


def follower_gain(gm, gds, rl=RL):
    return gm / (gm + gds + 1 / rl)


def second_pole_hz(gm2, cc, c1, c2):
    return gm2 * cc / (c1 * c2 + cc * (c1 + c2)) / (2 * math.pi)


def zero_hz(gm2, cc, rz):
    # Signed: positive is a right-half-plane zero, infinite when Rz = 1/gm2
    difference = 1 / gm2 - rz
    if difference == 0:
        return math.inf
    return 1 / (cc * difference) / (2 * math.pi)


def well_area(width, length, fingers=1):
    finger_width = width / fingers
    stack = fingers * length + (fingers + 1) * DIFFUSION
    return (finger_width + 2 * WELL_MARGIN) * (stack + 2 * WELL_MARGIN)


def loop_gain(frequency, dc_gain, poles, zero):
    s = 2j * math.pi * frequency
    gain = BETA * dc_gain
    if math.isfinite(zero):
        gain *= 1 - s / (2 * math.pi * zero)
    for pole in poles:
        gain /= 1 + s / (2 * math.pi * pole)
    return gain


def loop_phase_deg(frequency, poles, zero):
    # Sum the angles one by one, so that a phase past -180 deg is not wrapped
    phase = -math.atan(frequency / zero) if math.isfinite(zero) else 0.0
    phase -= sum(math.atan(frequency / pole) for pole in poles)
    return math.degrees(phase)


def crossover_hz(dc_gain, poles, zero):
    low, high = 1.0, 1e12
    if abs(loop_gain(low, dc_gain, poles, zero)) < 1:
        raise SizeError("loop gain is below one at 1 Hz")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop_gain(middle, dc_gain, poles, zero)) > 1:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def predict(sized, cc=CC, rz=RZ):
    pair, tail = sized["pair"], sized["tail"]
    loads = (sized["fixed_load"], sized["cmfb_load"])
    driver, driver_sink = sized["driver"], sized["driver_sink"]
    follower, follower_sink = sized["follower"], sized["follower_sink"]
    figures = {}

    # Gain
    gm1, gm2, gmf = pair.gm, driver.gm, follower.gm
    a1 = gm1 / (pair.gds + sum(load.gds for load in loads))
    a2 = gm2 / (driver.gds + driver_sink.gds)
    a3 = follower_gain(gmf, follower.gds + follower_sink.gds)
    dc_gain = a1 * a2 * a3
    figures.update(gm1=gm1, a1=a1, gm2=gm2, a2=a2, gmf=gmf, a3=a3,
                   dc_gain=dc_gain, dc_gain_db=20 * math.log10(dc_gain))

    # Node capacitances
    c1 = (pair.cdb + pair.cgd + driver.cgg + WIRE
          + sum(load.cdb + load.cgd for load in loads))
    follower_gate = follower.cgd + (follower.cgg - follower.cgd) * (1 - a3)
    c2 = (driver.cdb + driver.cgd + driver_sink.cdb + driver_sink.cgd
          + follower_gate + WIRE)

    # The follower body is its source, so its source junction is shorted and
    # its drain junction and the p-well to deep n-well load the output
    well = WELL_CAP * well_area(follower.width, follower.device.length,
                                follower.device.fingers)
    c_out = (LOAD + OUTPUT_EXTRA + follower.cdb + well
             + follower_sink.cdb + follower_sink.cgd)
    g_out = gmf + follower.gds + follower_sink.gds + 1 / RL
    figures.update(c1=c1, c2=c2, well=well, c_out=c_out)

    # Poles and zero
    gbw = unity_gain_hz(gm1, cc)
    p1 = gbw / (a1 * a2)
    p2 = second_pole_hz(gm2, cc, c1, c2)
    p_follower = g_out / (2 * math.pi * c_out)
    p_rz = 1 / (2 * math.pi * rz * c1)
    zero = zero_hz(gm2, cc, rz)
    poles = (p1, p2, p_follower, p_rz)
    figures.update(cc=cc, rz=rz, gbw=gbw, p1=p1, p2=p2,
                   p_follower=p_follower, p_rz=p_rz, zero=zero)

    # Loop
    crossover = crossover_hz(dc_gain, poles, zero)
    figures.update(
        crossover_estimate=BETA * gbw,
        crossover=crossover,
        phase_margin=180 + loop_phase_deg(crossover, poles, zero),
        t15=abs(loop_gain(THIRD_HARMONIC, dc_gain, poles, zero)),
        slew=tail.device.current / cc,
    )
    return figures


def headroom(sized, vdd):
    pair, tail, driver = sized["pair"], sized["tail"], sized["driver"]
    follower = sized["follower"]
    load_vdsat = max(sized["fixed_load"].vdsat, sized["cmfb_load"].vdsat)
    source = OTA_INPUT - pair.vgs
    o1 = vdd - driver.vgs
    o2_peak = OUTPUT_PEAK + follower.vgs
    o2_low = OUTPUT_LOW + follower.vgs
    dda_source = OUTPUT_LOW - sized["dda_pair"].vgs
    return [
        ("OTA input vxp", OTA_INPUT, None, ""),
        ("pair source", source, source - tail.vdsat, "tail Vds - Vdsat"),
        ("o1", o1, o1 - source - pair.vdsat, "pair Vds - Vdsat"),
        ("o1 load side", o1, vdd - o1 - load_vdsat, "load Vsd - Vdsat"),
        ("o2 at 0.9 V out", o2_peak, vdd - o2_peak - driver.vdsat,
         "driver Vsd - Vdsat"),
        ("o2 at 0.5 V out", o2_low, o2_low - sized["driver_sink"].vdsat,
         "driver sink Vds - Vdsat"),
        ("output at 0.5 V", OUTPUT_LOW,
         OUTPUT_LOW - sized["follower_sink"].vdsat,
         "follower sink Vds - Vdsat"),
        ("DDA source, 0.5 V in", dda_source, None, ""),
    ]


# Printing

def format_table(headers, rows, left=(0,)):
    cells = [list(headers)] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[i]) for row in cells) for i in range(len(headers))]
    lines = []
    for number, row in enumerate(cells):
        text = "  ".join(cell.ljust(width) if i in left else cell.rjust(width)
                         for i, (cell, width) in enumerate(zip(row, widths)))
        lines.append(text.rstrip())
        if number == 0:
            lines.append("  ".join("-" * width for width in widths))
    return "\n".join(lines)


def device_rows(sized_list):
    rows = []
    for item in sized_list:
        device = item.device
        rows.append([
            device.block, device.name, device.type,
            f"{device.current * 1e6:.0f}", f"{device.gm_id:.1f}",
            f"{device.length:g}", f"{item.width:.2f}",
            f"{item.width * device.length:.1f}",
            f"{item.gm * 1e3:.3f}", f"{item.gds * 1e6:.2f}",
            f"{item.cgg * 1e15:.1f}", f"{item.cdb * 1e15:.1f}",
            f"{item.vgs:.3f}", f"{item.vdsat:.3f}",
        ])
    return rows


DEVICE_HEADERS = ("block", "name", "type", "I (uA)", "gm/ID (1/V)", "L (um)",
                  "W (um)", "WL (um2)", "gm (mS)", "gds (uS)", "Cgg (fF)",
                  "Cdb (fF)", "|Vgs| (V)", "Vdsat (V)")


def figure_rows(figures):
    def hertz(value):
        if not math.isfinite(value):
            return "infinite"
        return f"{value / 1e6:.1f}"

    def gain(value):
        return f"{value:.1f} ({20 * math.log10(value):.1f} dB)"

    zero = figures["zero"]
    side = "right half plane" if zero > 0 else "left half plane"
    return [
        ("gm1", f"{figures['gm1'] * 1e3:.3f}", "mS"),
        ("A1", gain(figures["a1"]), "V/V"),
        ("gm2", f"{figures['gm2'] * 1e3:.3f}", "mS"),
        ("A2", gain(figures["a2"]), "V/V"),
        ("gm follower", f"{figures['gmf'] * 1e3:.3f}", "mS"),
        ("A3 into 3.1 kOhm", f"{figures['a3']:.3f}", "V/V"),
        ("DC gain A1 A2 A3", f"{figures['dc_gain_db']:.1f}", "dB"),
        ("Cc", f"{figures['cc'] * 1e12:.2f}", "pF"),
        ("Rz", f"{figures['rz']:.0f}", "Ohm"),
        ("GBW gm1/(2 pi Cc)", hertz(figures["gbw"]), "MHz"),
        ("loop crossover, beta GBW", hertz(figures["crossover_estimate"]),
         "MHz"),
        ("loop crossover, all poles", hertz(figures["crossover"]), "MHz"),
        ("C1 at o1", f"{figures['c1'] * 1e15:.1f}", "fF"),
        ("C2 at o2", f"{figures['c2'] * 1e15:.1f}", "fF"),
        ("output capacitance", f"{figures['c_out'] * 1e15:.0f}", "fF"),
        ("p-well to deep n-well", f"{figures['well'] * 1e15:.1f}", "fF"),
        ("dominant pole", f"{figures['p1'] / 1e3:.2f}", "kHz"),
        ("second pole p2 (o2)", hertz(figures["p2"]), "MHz"),
        ("follower pole", hertz(figures["p_follower"]), "MHz"),
        ("Rz pole 1/(Rz C1)", hertz(figures["p_rz"]), "MHz"),
        (f"Rz zero, {side}", hertz(abs(zero)), "MHz"),
        ("phase margin", f"{figures['phase_margin']:.1f}", "deg"),
        ("|T| at 15 MHz", f"{figures['t15']:.2f}", "V/V"),
        ("slew rate tail/Cc", f"{figures['slew'] / 1e6:.0f}", "V/us"),
    ]


def headroom_rows(levels):
    rows = []
    for node, level, margin, meaning in levels:
        rows.append((node, f"{level:.3f}",
                     "" if margin is None else f"{margin:.3f}", meaning))
    return rows


def write_csv(path, sized_list):
    fields = ("block", "name", "type", "current_a", "gm_id", "l_um", "w_um",
              "gm_s", "gds_s", "cgg_f", "cgs_f", "cgd_f", "cdb_f", "vgs_v",
              "vdsat_v", "ft_hz")
    with Path(path).open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(fields)
        for item in sized_list:
            device = item.device
            writer.writerow([
                device.block, device.name, device.type,
                f"{device.current:.6g}", f"{device.gm_id:g}",
                f"{device.length:g}", f"{item.width:.6g}", f"{item.gm:.6g}",
                f"{item.gds:.6g}", f"{item.cgg:.6g}", f"{item.cgs:.6g}",
                f"{item.cgd:.6g}", f"{item.cdb:.6g}", f"{item.vgs:.6g}",
                f"{item.vdsat:.6g}", f"{item.ft:.6g}",
            ])


def sheet(tables_folder, vdd, devices=DEVICES):
    tables = load_tables(tables_folder, devices)
    sized_list = [size_device(tables, device) for device in devices]
    sized = {item.device.name: item for item in sized_list}
    figures = predict(sized)
    levels = headroom(sized, vdd)

    text = [
        f"HATBA sizing sheet from {tables_folder}, vdd {vdd:g} V",
        "",
        format_table(DEVICE_HEADERS, device_rows(sized_list), left=(0, 1, 2)),
        "",
        "Table values are taken at |Vds| = 0.6 V with the body at the source.",
        "The pair and the DDA pair sit above their bulk, so their real Vgs is",
        "higher than listed.",
        "",
        format_table(("figure", "value", "unit"), figure_rows(figures),
                     left=(0, 2)),
        "",
        format_table(("node", "level (V)", "margin (V)", "margin of"),
                     headroom_rows(levels), left=(0, 3)),
    ]
    return "\n".join(text), sized_list, figures


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m hatba.size",
        description="Print the HATBA sizing sheet from the gm/ID tables.")
    parser.add_argument("--tables", default=DEFAULT_TABLES,
                        help=f"table folder (default {DEFAULT_TABLES})")
    parser.add_argument("--vdd", type=float, default=1.62,
                        help="supply for the headroom block (default 1.62)")
    parser.add_argument("--csv", default=None, help="also write device rows")
    args = parser.parse_args(argv)
    try:
        text, sized_list, _ = sheet(args.tables, args.vdd)
        print(text)
        if args.csv:
            write_csv(args.csv, sized_list)
            print(f"\nsize: wrote {args.csv}")
    except SizeError as error:
        print(f"size: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
