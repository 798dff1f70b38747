"""Model bench of cusp at one corner: the model against the schematic's gain."""
import math
import os
import re
import shutil
import subprocess
import sys

BAND_HZ = (400e6, 960e6)

# the core's blocks stay schematic here even where the configuration simulates its extraction,
# because the model is compared with the schematic
CORE_FILES = ["cg_stage", "cs_stage", "loads", "ff_inv", "cmfb", "switches", "core", "lna"]

# model parameter, block bench figure and scale to SI
PARAMETERS = [
    ("GM1", "gm1", 1.0), ("GMB1", "gmb1", 1.0), ("GDS1", "gds1", 1.0),
    ("GM2", "gm2", 1.0), ("GM3B", "gm3b", 1.0), ("GM4B", "gm4b", 1.0),
    ("K2", "k2", 1.0), ("AK3", "ak3", 1.0), ("K4", "k4", 1.0),
    ("FHP2", "fhp2_mhz", 1e6), ("FHP3", "fhp3_mhz", 1e6), ("FHP4", "fhp4_mhz", 1e6),
    ("G1", "g1_ms", 1e-3), ("C1", "c1_ff", 1e-15), ("G2", "g2_ms", 1e-3), ("C2", "c2_ff", 1e-15),
    ("NOISE_M1", "noise_m1", 1.0), ("NOISE_M5", "noise_m5", 1.0), ("NOISE_M2", "noise_m2", 1.0),
    ("NOISE_M3", "noise_m3", 1.0), ("NOISE_M4", "noise_m4", 1.0),
    ("NOISE_INVERTER", "noise_inverter", 1.0), ("NOISE_SENSE", "noise_sense", 1.0),
    ("NOISE_STEP", "noise_step", 1.0), ("NOISE_REST", "noise_rest", 1.0),
    ("SUPPLY_1MHZ_DB", "supply_1mhz_db", 1.0), ("SUPPLY_10MHZ_DB", "supply_10mhz_db", 1.0),
    ("IDD_OFF_UA", "idd_off_ua", 1.0), ("IDD_SETTLE_MA", "idd_settle_ma", 1.0),
    ("IDD_CHARGE_MA", "idd_charge_ma", 1.0), ("IDD_READY_MA", "idd_ready_ma", 1.0),
]

# the same block benches in low gain, where the admittance matrix takes the place of G1 to C2
LOW_GAIN_PARAMETERS = [
    ("GM1_LO", "gm1", 1.0), ("GMB1_LO", "gmb1", 1.0), ("GDS1_LO", "gds1", 1.0),
    ("GM2_LO", "gm2", 1.0), ("GM3B_LO", "gm3b", 1.0), ("GM4B_LO", "gm4b", 1.0),
    ("K1_LO", "k1", 1.0), ("K2_LO", "k2", 1.0), ("AK3_LO", "ak3", 1.0), ("K4_LO", "k4", 1.0),
    ("FHP2_LO", "fhp2_mhz", 1e6), ("FHP3_LO", "fhp3_mhz", 1e6), ("FHP4_LO", "fhp4_mhz", 1e6),
    ("G11_LO", "g11_ms", 1e-3), ("C11_LO", "c11_ff", 1e-15),
    ("G12_LO", "g12_ms", 1e-3), ("C12_LO", "c12_ff", 1e-15),
    ("G21_LO", "g21_ms", 1e-3), ("C21_LO", "c21_ff", 1e-15),
    ("G22_LO", "g22_ms", 1e-3), ("C22_LO", "c22_ff", 1e-15),
    ("NOISE_M1_LO", "noise_m1", 1.0), ("NOISE_M5_LO", "noise_m5", 1.0),
    ("NOISE_M2_LO", "noise_m2", 1.0), ("NOISE_M3_LO", "noise_m3", 1.0),
    ("NOISE_M4_LO", "noise_m4", 1.0), ("NOISE_INVERTER_LO", "noise_inverter", 1.0),
    ("NOISE_SENSE_LO", "noise_sense", 1.0), ("NOISE_STEP_LO", "noise_step", 1.0),
    ("NOISE_REST_LO", "noise_rest", 1.0),
    ("SUPPLY_1MHZ_LO_DB", "supply_1mhz_db", 1.0), ("SUPPLY_10MHZ_LO_DB", "supply_10mhz_db", 1.0),
    ("IDD_OFF_LO_UA", "idd_off_ua", 1.0), ("IDD_SETTLE_LO_MA", "idd_settle_ma", 1.0),
    ("IDD_CHARGE_LO_MA", "idd_charge_ma", 1.0), ("IDD_READY_LO_MA", "idd_ready_ma", 1.0),
]

MODEL_FIGURES = ["gain_900_db", "nf_db", "psrr_db", "supply_1mhz_db", "supply_10mhz_db",
                 "idd_off_ua", "idd_sync_ma", "idd_charge_ma", "idd_settle_ma", "idd_ready_ma",
                 "wake0_us", "wake15_us"]

LOW_GAIN_FIGURES = ["gain_lo_900_db", "nf_lo_db", "psrr_lo_db", "supply_1mhz_lo_db",
                    "supply_10mhz_lo_db", "idd_off_lo_ua", "idd_sync_lo_ma", "idd_charge_lo_ma",
                    "idd_settle_lo_ma", "idd_ready_lo_ma"]

FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
GAIN_MODE = re.compile(r"^\s*\.param\s+gain_lo\s*=", re.IGNORECASE)
WAKE = re.compile(r'`WAKE_CORNER\(\s*"([^"]+)"\s*,\s*([-+0-9.eE]+)\s*,\s*([-+0-9.eE]+)\s*\)')


class BenchError(Exception):
    pass


def figures(text):
    """Every 'name = number' line of a log, as a dict."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def need(found, names, source):
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{source} printed no {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(found[name])]
    if bad:
        raise BenchError(f"{source} printed a value that is not a number for {', '.join(bad)}")


def run(command, cwd, log):
    with open(os.path.join(cwd, log), "w") as out:
        done = subprocess.run(command, cwd=cwd, stdout=out, stderr=subprocess.STDOUT)
    with open(os.path.join(cwd, log)) as f:
        text = f.read()
    if done.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited {done.returncode}, see {log}")
    return text


def wake_delay(path, corner):
    if not os.path.isfile(path):
        raise BenchError(f"no wake-up delay table {path}")
    with open(path) as f:
        for match in WAKE.finditer(f.read()):
            if match.group(1) == corner:
                return float(match.group(2)), float(match.group(3))
    raise BenchError(f"{path} has no corner {corner}")


def curve(path):
    """Frequency and gain columns of the ac bench's wrdata file."""
    points = []
    with open(path) as f:
        for line in f:
            fields = line.split()
            if not fields or not re.match(r"^[-+0-9.]", fields[0]):
                continue
            points.append((float(fields[0]), float(fields[1])))
    if len(points) < 2:
        raise BenchError(f"{path} holds no gain curve")
    return points


def interpolate(points, frequency):
    """Gain at a frequency, straight in log frequency between the neighbouring points."""
    for (f0, g0), (f1, g1) in zip(points, points[1:]):
        if f0 <= frequency <= f1:
            share = math.log(frequency / f0) / math.log(f1 / f0)
            return g0 + share * (g1 - g0)
    raise BenchError(f"no point of the curve brackets {frequency:.4g} Hz")


def largest_difference(model, schematic):
    """Largest |model - schematic| in the band, at every grid point and at both band edges."""
    inside = [f for f, _ in schematic if BAND_HZ[0] <= f <= BAND_HZ[1]]
    worst = 0.0
    for frequency in [BAND_HZ[0]] + inside + [BAND_HZ[1]]:
        worst = max(worst, abs(interpolate(model, frequency) - interpolate(schematic, frequency)))
    return worst


def parameters(high, low):
    """Model parameters from the block benches in high and in low gain."""
    need(high, [figure for _, figure, _ in PARAMETERS], "model/blocks.sp in high gain")
    need(low, [figure for _, figure, _ in LOW_GAIN_PARAMETERS], "model/blocks.sp in low gain")
    values = {parameter: high[figure] * scale for parameter, figure, scale in PARAMETERS}
    values.update({parameter: low[figure] * scale for parameter, figure, scale in LOW_GAIN_PARAMETERS})
    return values


def cells(root, netlist, work):
    """The bias as signoff gives it, the core's blocks from the schematic, and the fixtures."""
    parts = [netlist] + [os.path.join(root, "circuits", f"{name}.spice") for name in CORE_FILES]
    parts.append(os.path.join(root, "benches", "fixture.spice"))
    with open(os.path.join(work, "model_cells.spice"), "w") as out:
        for part in parts:
            if not os.path.isfile(part):
                raise BenchError(f"missing netlist {part}")
            with open(part) as f:
                out.write(f.read() + "\n")


def deck(source, header, cells_path, work, name, gain_lo):
    """A project deck with its own includes replaced by the corner's header and the cells, in
    the gain mode asked for."""
    with open(source) as f:
        lines = f.read().splitlines()
    kept = [l for l in lines[1:] if not re.match(r"^\s*\.include\s+(\$ROOT/|header\.spice|cells\.spice)", l)]
    modes = [i for i, l in enumerate(kept) if GAIN_MODE.match(l)]
    if len(modes) != 1:
        raise BenchError(f"{source} sets gain_lo {len(modes)} times, not once")
    kept[modes[0]] = f".param gain_lo={gain_lo}"
    includes = [f".include {header}", f".include {cells_path}"]
    with open(os.path.join(work, name), "w") as out:
        out.write("\n".join([lines[0]] + includes + kept) + "\n")


def free_of_gain_mode(header):
    """Fails on a header that sets gain_lo, which a deck's own .param does not reliably override."""
    with open(header) as f:
        if any(GAIN_MODE.match(line) for line in f):
            raise BenchError(f"{header} sets gain_lo; the model bench runs both gain modes itself")


def main():
    root = os.getcwd()
    try:
        header = os.path.abspath(os.environ["SIGNOFF_HEADER"])
        netlist = os.path.abspath(os.environ["SIGNOFF_NETLIST"])
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set; run this through signoff sim or signoff run")
    work = os.environ.get("SIGNOFF_DIR") or os.path.join(root, "build", "model", corner)
    os.makedirs(work, exist_ok=True)
    for tool in ("ngspice", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")

    free_of_gain_mode(header)
    cells(root, netlist, work)
    cells_path = os.path.join(work, "model_cells.spice")
    low_work = os.path.join(work, "gain_lo")
    os.makedirs(low_work, exist_ok=True)

    # block benches in each gain mode
    blocks = {}
    for gain_lo, folder in ((0, work), (1, low_work)):
        deck(os.path.join(root, "model", "blocks.sp"), header, cells_path, folder, "blocks.sp", gain_lo)
        blocks[gain_lo] = figures(run(["ngspice", "-b", "blocks.sp"], folder, "blocks.log"))
    values = parameters(blocks[0], blocks[1])
    wake0, wake15 = wake_delay(os.path.join(root, "model", "wake_delay.svh"), corner)

    with open(os.path.join(work, "params.svh"), "w") as out:
        out.write(f"// written by model/bench.py from model/blocks.sp at {corner}\n")
        for parameter, value in values.items():
            out.write(f"localparam real {parameter} = {value:.9e};\n")
        out.write(f"localparam real WAKE0_US = {wake0:.9e};\n")
        out.write(f"localparam real WAKE15_US = {wake15:.9e};\n")

    # the model
    run(["iverilog", "-g2012", "-I", work, "-o", os.path.join(work, "model.vvp"),
         os.path.join(root, "model", "model_tb.sv"), os.path.join(root, "model", "cusp_model.sv")],
        work, "iverilog.log")
    model_log = run(["vvp", "-n", "model.vvp"], work, "model.log")
    model = figures(model_log)
    need(model, MODEL_FIGURES + LOW_GAIN_FIGURES, "model/model_tb.sv")
    model_curve = [(float(f), float(g)) for _, f, g in
                   (line.split() for line in model_log.splitlines() if line.startswith("gain "))]
    if len(model_curve) < 2:
        raise BenchError("model/model_tb.sv printed no gain curve")

    # the schematic's gain at the same corner, from the ac bench itself
    deck(os.path.join(root, "benches", "ac.sp"), header, cells_path, work, "ac.sp", 0)
    schematic = figures(run(["ngspice", "-b", "ac.sp"], work, "ac.log"))
    need(schematic, ["gain_900_db"], "benches/ac.sp in high gain")
    schematic_curve = curve(os.path.join(work, "ac_curves.txt"))
    deck(os.path.join(root, "benches", "ac.sp"), header, cells_path, low_work, "ac.sp", 1)
    schematic_lo = figures(run(["ngspice", "-b", "ac.sp"], low_work, "ac.log"))
    need(schematic_lo, ["gain_900_db"], "benches/ac.sp in low gain")

    print(f"gain_err_db = {largest_difference(model_curve, schematic_curve):.4f}")
    print(f"gain_lo_err_db = {abs(model['gain_lo_900_db'] - schematic_lo['gain_900_db']):.4f}")
    for name in MODEL_FIGURES + LOW_GAIN_FIGURES:
        print(f"model_{name} = {model[name]:.4f}")
    print(f"schematic_gain_900_db = {schematic['gain_900_db']:.4f}")
    print(f"schematic_gain_lo_900_db = {schematic_lo['gain_900_db']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError) as error:
        print(f"model bench: error: {error}", file=sys.stderr)
        sys.exit(1)
