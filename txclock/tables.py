"""gm/ID, fT and CML delay tables of the kit's devices, from ngspice sweeps."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from txclock import ngspice

REPOSITORY = Path(__file__).resolve().parents[1]
DEFAULT_FOLDER = REPOSITORY / "build" / "tables"

CORNERS = {
    "tt": dict(process="tt", temp=27.0, vdd=1.2, vcc=2.5, res="typ", cap="typ", hbt="typ"),
    "ss": dict(process="ss", temp=125.0, vdd=1.14, vcc=2.375, res="wcs", cap="wcs", hbt="wcs"),
    "ff": dict(process="ff", temp=-40.0, vdd=1.26, vcc=2.625, res="bcs", cap="bcs", hbt="bcs"),
}

WIDTH_UM = 1.0
VGS_STEP = 0.005
VBE_START, VBE_STOP, VBE_STEP = 0.45, 1.30, 0.001
VCE = 1.0
IC_GRID = np.logspace(-6, -2, 81)
CML_SWING = 0.3
CML_WIRE = 20e-15
H21_LEVEL = 10.0
CAP_FREQUENCY = 1e8


class TablesError(RuntimeError):
    pass


@dataclass(frozen=True)
class Mos:
    cell: str
    sign: int
    lengths: tuple
    rail: str
    vds: float = None

    def drain_voltage(self, corner):
        supply = CORNERS[corner][self.rail]
        return self.vds if self.vds is not None else supply / 2


MOS = {
    "nmos_lv": Mos("sg13_lv_nmos", +1, (0.13, 0.26, 0.5, 1.0), "vdd"),
    "pmos_lv": Mos("sg13_lv_pmos", -1, (0.13, 0.26, 0.5, 1.0), "vdd"),
    "nmos_hv": Mos("sg13_hv_nmos", +1, (0.45, 1.0), "vcc", vds=1.25),
    "pmos_hv": Mos("sg13_hv_pmos", -1, (0.45, 1.0), "vcc", vds=1.25),
}
NPN = "npn13g2"
DEVICES = tuple(MOS) + (NPN,)

MOS_COLUMNS = [
    ("vgs", "V"), ("id_per_um", "A/um"), ("gm_id", "1/V"), ("gm_per_um", "S/um"),
    ("gds_per_um", "S/um"), ("gm_gds", "V/V"), ("cgg_per_um", "fF/um"), ("ft", "GHz"),
    ("vstar", "V"),
]
NPN_COLUMNS = [
    ("ic", "A"), ("vbe", "V"), ("beta", "A/A"), ("gm", "S"), ("cbe", "fF"), ("cbc", "fF"),
    ("ccs", "fF"), ("ft", "GHz"), ("cml_delay", "ps"),
]

# Interpolated on a log scale, because they follow the current
LOG_COLUMNS = {"id_per_um", "gm_per_um", "gds_per_um", "ic", "gm"}


def table_path(device, length=None, corner="tt", folder=None):
    folder = Path(folder) if folder is not None else DEFAULT_FOLDER
    if device == NPN:
        return folder / f"{NPN}_{corner}.csv"
    if device not in MOS:
        raise ValueError(f"unknown device {device!r}; tables exist for {', '.join(DEVICES)}")
    if length is None or not any(math.isclose(length, known) for known in MOS[device].lengths):
        known = ", ".join(f"{value:g}" for value in MOS[device].lengths)
        raise ValueError(f"{device} has tables at L = {known} um, not {length}")
    return folder / f"{device}_L{length:g}_{corner}.csv"


def write_table(path, columns, data):
    header = ",".join(f"{name} [{unit}]" for name, unit in columns)
    np.savetxt(path, data, delimiter=",", header=header, comments="", fmt="%.6g")


def read_table(path):
    """Column names and the data of one table."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no table {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise ValueError(f"{path} needs a header and at least two rows")
    names = [field.split("[")[0].strip() for field in lines[0].split(",")]
    try:
        data = np.array([[float(value) for value in line.split(",")] for line in lines[1:] if line.strip()])
    except ValueError:
        raise ValueError(f"{path} holds a field that is not a number") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise ValueError(f"{path}: rows do not match the {len(names)} columns of the header")
    if np.any(np.isinf(data)):
        raise ValueError(f"{path} holds an infinite value")
    return names, data


# Sweep decks

def header(corner, title):
    return f"* {title}\n" + ngspice.model_header(**CORNERS[corner])


def mos_instance(device, index):
    return f"n.x{index}.n{MOS[device].cell}"


def mos_deck(device, corner):
    mos = MOS[device]
    top = CORNERS[corner][mos.rail] * mos.sign
    lines = [header(corner, f"{device} gm/ID sweep at {corner}")]
    lines.append(f"vd d 0 {mos.sign * mos.drain_voltage(corner):g}")
    lines.append("vg g 0 0")
    for index, length in enumerate(mos.lengths, 1):
        lines.append(f"x{index} d g 0 0 {mos.cell} w={WIDTH_UM:g}u l={length:g}u ng=1")
    vectors = []
    for index, _ in enumerate(mos.lengths, 1):
        instance = mos_instance(device, index)
        vectors += [f"@{instance}[{name}]" for name in ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "fug")]
    lines += [".control", "set num_threads=1", "save " + " ".join(vectors),
              f"dc vg 0 {top:g} {VGS_STEP * mos.sign:g}",
              f"wrdata {device}.txt " + " ".join(vectors), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def npn_dc_deck(corner):
    lines = [header(corner, f"{NPN} DC sweep at {corner}")]
    lines += [f"vc c 0 {VCE:g}", "vb b 0 0", "vs s 0 0", "x1 c b 0 s npn13G2 Nx=1"]
    names = ("ib", "gm", "cbe", "cbex", "cbc", "cbcx", "cbep", "cbcp")
    vectors = ["i(vc)"] + [f"@q.x1.qnpn13g2[{name}]" for name in names]
    lines += [".control", "set num_threads=1", "save " + " ".join(vectors),
              f"dc vb {VBE_START:g} {VBE_STOP:g} {VBE_STEP:g}",
              f"wrdata {NPN}_dc.txt " + " ".join(vectors)]

    # VBIC reports no overlap capacitances among its operating-point values
    for name in ("cbeo", "cbco"):
        lines += [f"let {name} = @x1:npn13g2_nx_vbic[{name}]", f"print {name}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def npn_ac_deck(corner, vbe_values, check_row):
    lines = [header(corner, f"{NPN} small-signal runs at {corner}")]

    # The base is fed by an AC current. Its bias comes through a large inductor
    # that is open at every measured frequency.
    lines += [f"vc1 c1 0 {VCE:g}", "vb1 bb1 0 0", "lb1 bb1 b1 1k", "ib1 0 b1 dc 0 ac 1",
              "x1 c1 b1 0 0 npn13G2 Nx=1"]

    # A second copy with its collector driven, for the capacitance check
    lines += [f"vc2 c2 0 dc {VCE:g} ac 1", "vb2 b2 0 0", "vs2 s2 0 0", "x2 c2 b2 0 s2 npn13G2 Nx=1"]

    lines += [".control", "set num_threads=1"]
    for row, vbe in enumerate(vbe_values):
        lines += [f"alter vb1 dc = {vbe:.6f}", f"alter vb2 dc = {vbe:.6f}",
                  "ac dec 40 1e6 1e12",
                  "let h21 = mag(i(vc1))",
                  f"meas ac h21_start_{row} find h21 at=1e6",
                  f"if h21[0] > {H21_LEVEL:g}",
                  f"meas ac f_h21_{row} when h21={H21_LEVEL:g} fall=1",
                  "end"]
        if row == check_row:
            lines += ["let cbc_ac = abs(imag(i(vb2))) / (2 * pi * frequency)",
                      "let ccs_ac = abs(imag(i(vs2))) / (2 * pi * frequency)",
                      f"meas ac cbc_check find cbc_ac at={CAP_FREQUENCY:g}",
                      f"meas ac ccs_check find ccs_ac at={CAP_FREQUENCY:g}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# Table building

def build_mos(device, corner, out, work):
    mos = MOS[device]
    ngspice.run(mos_deck(device, corner), work, device)
    raw = ngspice.read_wrdata(work / f"{device}.txt")
    vgs = raw[:, 0]
    checks = []
    for index, length in enumerate(mos.lengths):
        ids, gm, gds, cgg, cgsol, cgdol, fug = (np.abs(column) for column in raw[:, 1 + 7 * index:8 + 7 * index].T)
        gate = cgg + cgsol + cgdol
        ft = gm / (2 * math.pi * gate)
        gm_id = gm / ids
        table = np.column_stack([vgs, ids / WIDTH_UM, gm_id, gm / WIDTH_UM, gds / WIDTH_UM, gm / gds,
                                 gate / WIDTH_UM * 1e15, ft / 1e9, 2 / gm_id])
        write_table(table_path(device, length, corner, out), MOS_COLUMNS, table)
        checks.append(check_mos(device, length, vgs, ids, gm, ft, fug, CORNERS[corner][mos.rail] / 2))
    return checks


def check_mos(device, length, vgs, ids, gm, ft, fug, at):
    """gm against the slope of ids, and fT against the model's own fug."""
    k = int(np.argmin(np.abs(np.abs(vgs) - at)))
    slope = abs((ids[k + 1] - ids[k - 1]) / (vgs[k + 1] - vgs[k - 1]))
    gm_error = slope / gm[k] - 1
    ft_error = ft[k] / fug[k] - 1
    if abs(gm_error) > 0.02 or abs(ft_error) > 0.01:
        raise TablesError(f"{device} L={length:g}: gm or fT disagrees at VGS={vgs[k]:.3f} V "
                          f"(slope {gm_error:+.1%}, fug {ft_error:+.1%})")
    return (f"{device} L={length:g} um at VGS={vgs[k]:.3f} V: gm {gm[k] * 1e6:.2f} uS, slope of ids "
            f"{slope * 1e6:.2f} uS ({gm_error:+.2%}); fT {ft[k] / 1e9:.2f} GHz, model fug "
            f"{fug[k] / 1e9:.2f} GHz ({ft_error:+.2%})")


def build_npn(corner, out, work):
    log = ngspice.run(npn_dc_deck(corner), work, f"{NPN}_dc")
    overlaps = ngspice.read_figures(log.read_text())
    raw = ngspice.read_wrdata(work / f"{NPN}_dc.txt")

    # Self-heating and saturation at VCE = 1 V make ic fall again at the top of
    # the sweep, so the table stops at its peak.
    raw = raw[:int(np.argmax(-raw[:, 1])) + 1]
    vbe = raw[:, 0]
    ic = -raw[:, 1]
    ib, gm, cbe, cbex, cbc, cbcx, cbep, cbcp = raw[:, 2:].T
    if ic.min() > IC_GRID[0]:
        raise TablesError(f"{NPN} at {corner}: the VBE sweep starts at {ic.min():.3g} A")
    if np.any(np.diff(ic) <= 0):
        raise TablesError(f"{NPN} at {corner}: collector current does not rise with VBE")
    grid = IC_GRID[IC_GRID <= ic.max()]

    def at_grid(values):
        return np.interp(np.log(grid), np.log(ic), values)

    grid_vbe = at_grid(vbe)
    grid_ib = at_grid(ib)
    grid_gm = np.exp(at_grid(np.log(gm)))
    grid_cbe = at_grid(cbe + cbex) + overlaps["cbeo"]
    grid_cbc = at_grid(cbc + cbcx + cbep) + overlaps["cbco"]
    grid_ccs = at_grid(cbcp)

    check_row = int(np.argmin(np.abs(grid - 1e-5)))
    log = ngspice.run(npn_ac_deck(corner, grid_vbe, check_row), work, f"{NPN}_ac")
    figures = ngspice.read_figures(log.read_text())

    # Near 10 mA the device saturates at VCE = 1 V and its current gain no longer
    # reaches the extrapolation level, so fT is left undefined there.
    ft = np.full(len(grid), math.nan)
    for row in range(len(grid)):
        crossing = figures.get(f"f_h21_{row}")
        if crossing is not None:
            ft[row] = H21_LEVEL * crossing
        elif figures[f"h21_start_{row}"] > H21_LEVEL:
            raise TablesError(f"{NPN} at {corner}: no fT figure at {grid[row]:.3g} A")

    # A CML stage switches its whole tail current into one load resistor
    load = CML_SWING / grid
    delay = 0.69 * load * (2 * grid_cbc + grid_ccs + CML_WIRE)

    table = np.column_stack([grid, grid_vbe, grid / grid_ib, grid_gm, grid_cbe * 1e15,
                             grid_cbc * 1e15, grid_ccs * 1e15, ft / 1e9, delay * 1e12])
    write_table(table_path(NPN, corner=corner, folder=out), NPN_COLUMNS, table)

    caps_ft = grid_gm / (2 * math.pi * (grid_cbe + grid_cbc))
    lines = check_npn_gm(vbe, ic, gm)
    lines += check_npn_caps(grid[check_row], grid_cbc[check_row], grid_ccs[check_row], figures)
    for current in (1e-5, 1e-4, 1e-3, grid[-1]):
        row = int(np.argmin(np.abs(grid - current)))
        lines.append(f"{NPN} at {grid[row] * 1e3:.3g} mA: fT {ft[row] / 1e9:.1f} GHz from the current "
                     f"gain, {caps_ft[row] / 1e9:.1f} GHz from gm / (cbe + cbc)")
    if grid[-1] < IC_GRID[-1]:
        lines.append(f"{NPN}: ic peaks at {ic.max() * 1e3:.2f} mA at VCE = {VCE:g} V, "
                     f"so the table ends at {grid[-1] * 1e3:.2f} mA")
    return lines


def check_npn_gm(vbe, ic, gm):
    """Model gm against the slope of ic at 10 uA, where re and heating hardly count."""
    k = int(np.argmin(np.abs(ic - 1e-5)))
    slope = (ic[k + 1] - ic[k - 1]) / (vbe[k + 1] - vbe[k - 1])
    error = slope / gm[k] - 1
    if abs(error) > 0.03:
        raise TablesError(f"{NPN}: gm disagrees with the slope of ic by {error:+.1%} at {ic[k]:.3g} A")
    return [f"{NPN} at {ic[k] * 1e6:.2f} uA: gm {gm[k] * 1e3:.4f} mS, slope of ic "
            f"{slope * 1e3:.4f} mS ({error:+.2%})"]


def check_npn_caps(current, cbc, ccs, figures):
    """Operating-point capacitances against the AC currents of a driven collector."""
    cbc_error = figures["cbc_check"] / cbc - 1
    ccs_error = figures["ccs_check"] / ccs - 1
    if abs(cbc_error) > 0.05 or abs(ccs_error) > 0.05:
        raise TablesError(f"{NPN}: capacitances disagree with the AC run at {current:.3g} A "
                          f"(cbc {cbc_error:+.1%}, ccs {ccs_error:+.1%})")
    return [f"{NPN} at {current * 1e6:.2f} uA: cbc {cbc * 1e15:.3f} fF, AC run "
            f"{figures['cbc_check'] * 1e15:.3f} fF ({cbc_error:+.2%}); ccs {ccs * 1e15:.3f} fF, "
            f"AC run {figures['ccs_check'] * 1e15:.3f} fF ({ccs_error:+.2%})"]


def build(corners, devices, out):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for corner in corners:
        work = out / "runs" / corner
        checks = []
        for device in devices:
            print(f"{device} at {corner}", flush=True)
            if device == NPN:
                checks += build_npn(corner, out, work)
            else:
                checks += build_mos(device, corner, out, work)
        (out / f"checks_{corner}.txt").write_text("\n".join(checks) + "\n")
    write_readme(out)


def write_readme(out):
    corners = [corner for corner in CORNERS if (out / f"checks_{corner}.txt").exists()]
    lines = [
        "Device tables of IHP SG13G2 from ngspice sweeps",
        "",
        "These tables are written by `python -m txclock.tables` and are used to size the blocks.",
        f"Corners present: {', '.join(corners)}. Corner conditions are those of the sign-off "
        "(tt 1.2/2.5 V 27 C; ss 1.14/2.375 V 125 C with res, cap and hbt wcs; "
        "ff 1.26/2.625 V -40 C with bcs).",
        "Each CSV has one header line of column names with units in brackets.",
        "",
        "MOS tables (DEVICE_LLENGTH_CORNER.csv)",
        "",
        "nmos_lv and pmos_lv are sg13_lv_nmos and sg13_lv_pmos at L = 0.13, 0.26, 0.5 and 1.0 um, "
        "with VDS = vdd/2 of the corner. nmos_hv and pmos_hv are sg13_hv_nmos and sg13_hv_pmos at "
        "L = 0.45 and 1.0 um, with VDS = 1.25 V. Every device has W = 1 um and ng = 1, source and "
        "bulk at 0, and VGS is swept in 5 mV steps from 0 to the rail (vdd or vcc). PMOS voltages "
        "are signed (vgs is negative) and currents are magnitudes.",
        "",
        "| column | meaning |",
        "|---|---|",
        "| vgs | gate-source voltage |",
        "| id_per_um | channel current (PSP ids) per um of width |",
        "| gm_id | gm / ID |",
        "| gm_per_um, gds_per_um | PSP operating-point gm and gds per um of width |",
        "| gm_gds | intrinsic gain |",
        "| cgg_per_um | whole gate capacitance, PSP cgg + cgsol + cgdol (intrinsic plus overlaps) |",
        "| ft | gm / (2 pi x that capacitance), which matches PSP's own fug |",
        "| vstar | 2 / (gm/ID), the vdsat-like figure |",
        "",
        "npn13g2 table (npn13g2_CORNER.csv)",
        "",
        f"npn13G2 with Nx = 1 at VCE = {VCE:g} V, substrate at 0. VBE is swept from {VBE_START:.2f} to "
        f"{VBE_STOP:.2f} V in 1 mV steps, and the rows are interpolated on a log scale of ic at 20 points a decade from 1 uA "
        "to 10 mA. Self-heating is on, as in the kit. Above about 5 mA the internal "
        "base-collector junction is forward biased at VCE = 1 V, so beta and fT fall there.",
        "",
        "| column | meaning |",
        "|---|---|",
        "| ic, vbe | collector current and terminal base-emitter voltage |",
        "| beta | ic / ib |",
        "| gm | VBIC operating-point gm (intrinsic, before re and rb) |",
        "| cbe | VBIC cbe + cbex + the overlap cbeo |",
        "| cbc | VBIC cbc + cbcx + cbep + the overlap cbco (cbep is the extrinsic base to collector part) |",
        "| ccs | collector-substrate capacitance, VBIC cbcp |",
        "| ft | from an AC current-gain run (base fed by an AC current, collector at AC ground): 10 x the frequency where abs(h21) falls to 10 |",
        "| cml_delay | 0.69 x R x C with R = 0.3 V / ic and C = 2 cbc + ccs + 20 fF |",
        "",
        "The CML delay is that of a stage whose tail current ic flows through a load resistor R "
        "set for a 300 mV swing. cbc is doubled because the base and collector of a switching "
        "transistor swing in opposite directions. The 20 fF stands for the wiring and the next "
        "stage, whose input capacitance is not included otherwise.",
        "",
        "We take fT of the HBT from the current gain rather than from gm / (cbe + cbc), because "
        "the operating-point capacitances leave out the cross terms of the stored charge. The "
        "cap-based value is close at 10 uA and about 35% high at 1 mA. Where the current gain "
        "at 1 MHz is under 10 (saturation near the top of the table), ft is nan. Where ic "
        "peaks below 10 mA (ss), the table ends below its peak, and checks_CORNER.txt says where.",
        "",
        "Checks",
        "",
        "checks_CORNER.txt compares, at one point of every table, the model's gm with the slope "
        "of the swept current and the MOS fT with PSP's fug. For the HBT it also compares cbc and "
        "ccs at 10 uA with the AC currents of a driven collector, and gives fT both ways. The "
        "build stops if gm is off by more than 2% (3% for the HBT), the MOS fT by more than 1% "
        "or a capacitance by more than 5%.",
        "",
        "Lookup",
        "",
        "    python -m txclock.tables lookup nmos_lv 0.26 --gm-id 12",
        "    python -m txclock.tables lookup pmos_lv 0.5 --id-per-um 5e-6 --corner ss",
        "    python -m txclock.tables lookup npn13g2 --ic 1e-3",
        "",
        "MOS rows are interpolated between the sweep points on the strong-inversion side of the "
        "gm/ID peak. runs/CORNER/ holds the decks and logs.",
    ]
    (out / "README.txt").write_text("\n".join(lines) + "\n")


# Lookup

def lookup(device, length=None, gm_id=None, id_per_um=None, ic=None, corner="tt", folder=None):
    """The table row of device at one gm/ID, current density or collector current."""
    given = {name: value for name, value in
             (("gm_id", gm_id), ("id_per_um", id_per_um), ("ic", ic)) if value is not None}
    if len(given) != 1:
        raise ValueError("give exactly one of gm_id, id_per_um and ic")
    (key, target), = given.items()
    allowed = ("ic",) if device == NPN else ("gm_id", "id_per_um")
    if key not in allowed:
        raise ValueError(f"{device} is looked up by {' or '.join(allowed)}, not {key}")
    names, data = read_table(table_path(device, length, corner, folder))
    column = data[:, names.index(key)]

    # gm/ID is flat in weak inversion, so we keep the side above its peak
    if key == "gm_id":
        data = data[int(np.argmax(column)):]
        column = data[:, names.index(key)][::-1]
        data = data[::-1]
    if key in LOG_COLUMNS and target <= 0:
        raise ValueError(f"{key} must be positive")
    position = np.log(column) if key in LOG_COLUMNS else column
    value = math.log(target) if key in LOG_COLUMNS else target
    if np.any(np.diff(position) <= 0):
        raise ValueError(f"{key} does not rise steadily through the table, so it cannot be looked up")
    if not position[0] <= value <= position[-1]:
        low, high = sorted((column[0], column[-1]))
        raise ValueError(f"{key} = {target:g} is outside the table ({low:.4g} to {high:.4g})")

    row = {}
    for index, name in enumerate(names):
        values = data[:, index]
        if name in LOG_COLUMNS and np.all(values > 0):
            row[name] = float(np.exp(np.interp(value, position, np.log(values))))
        else:
            row[name] = float(np.interp(value, position, values))
    return row


def units(device):
    return dict(NPN_COLUMNS if device == NPN else MOS_COLUMNS)


def main_lookup(argv):
    parser = argparse.ArgumentParser(prog="python -m txclock.tables lookup")
    parser.add_argument("device", choices=DEVICES)
    parser.add_argument("length", nargs="?", type=float, help="gate length in um (MOS only)")
    parser.add_argument("--gm-id", type=float)
    parser.add_argument("--id-per-um", type=float)
    parser.add_argument("--ic", type=float)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--tables", default=str(DEFAULT_FOLDER))
    args = parser.parse_args(argv)
    try:
        row = lookup(args.device, args.length, args.gm_id, args.id_per_um, args.ic,
                     args.corner, args.tables)
    except (ValueError, FileNotFoundError) as error:
        parser.error(str(error))
    unit = units(args.device)
    for name, value in row.items():
        print(f"{name:12s} {value:.4g} {unit.get(name, '')}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["lookup"]:
        return main_lookup(argv[1:])
    parser = argparse.ArgumentParser(prog="python -m txclock.tables")
    parser.add_argument("--out", default=str(DEFAULT_FOLDER))
    parser.add_argument("--corner", action="append", choices=list(CORNERS))
    parser.add_argument("--device", action="append", choices=DEVICES)
    args = parser.parse_args(argv)
    try:
        build(args.corner or ["tt"], args.device or list(DEVICES), args.out)
    except (ngspice.NgspiceError, ngspice.KitError, TablesError) as error:
        sys.exit(f"tables: {error}")


if __name__ == "__main__":
    main()
