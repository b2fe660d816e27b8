"""gm/ID tables of the kit's lv devices from ngspice, and their lookup."""

import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "tables"
RUNS = ROOT / "build" / "work" / "tables"

# sweep grid
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
CORNERS = ("tt", "ss", "ff")
TEMPS = (-20.0, 27.0, 85.0)
LENGTHS = (0.13, 0.2, 0.25, 0.35, 0.5, 1.0, 2.0, 4.0)
VDS = (0.02, 0.03, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.6, 0.8, 1.0, 1.3)
VSB = {
    "sg13_lv_nmos": (-0.7, -0.6, -0.5, -0.4, -0.3, -0.2, -0.1, 0.0),
    "sg13_lv_pmos": (-0.4, -0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3, 0.35, 0.4, 0.45, 0.5),
}
VGS_STEP = 0.01
VGS_STOP = 1.35
# Fixed width: W 10 um as 2 fingers of 5 um; ID/W depends on finger width.
WIDTH = 10.0
FINGERS = 2
POLARITY = {"sg13_lv_nmos": 1.0, "sg13_lv_pmos": -1.0}
# PSP operating-point values saved per instance
OP_VALUES = ("ids", "gm", "gds", "gmb", "cgg", "cgsol", "cgdol", "cgd", "vth")
# gds check sweep
CHECK_VGS = 0.6
CHECK_TEMP = 27.0
# Below 0.1 nA/um, gm from off-state leakage can be negative at high V_DS.
CHECK_FLOOR = 1e-10
# gm/ID peak search from 10 pA/um up
PEAK_FLOOR = 1e-11
POSITIVE = ("id_w", "gds_id", "cgg_w", "cgd_w", "ft")
QUANTITIES = ("id_w", "gm_id", "gds_id", "gmb_id", "cgg_w", "cgd_w", "ft", "vth")


class TableError(RuntimeError):
    """ngspice output missing, failed or malformed."""


def vgs_grid():
    count = int(round(VGS_STOP / VGS_STEP)) + 1
    return np.round(np.arange(count) * VGS_STEP, 6)


def instance(length_index, vsb_index):
    return f"xl{length_index}b{vsb_index}"


def vector(device, name, value):
    return f"@n.{name}.n{device}[{value}]"


def data_name(temp_index, vds_index):
    return f"t{temp_index}d{vds_index}.txt"


# deck

def write_deck(device, corner, folder):
    """Deck for one device and corner: all L and V_SB instances share gate and drain."""
    sign = POLARITY[device]
    vsb_values = VSB[device]
    lines = [
        f"* gm/ID sweep {device} {corner}",
        f".lib cornerMOSlv.lib mos_{corner}",
        ".option method=gear reltol=1e-4",
        "VG g 0 0",
        f"VD d 0 {sign * VDS[0]:g}",
    ]
    # polarity-normalized bias: V = sign * magnitude, source at 0
    for j, vsb in enumerate(vsb_values):
        lines.append(f"VB{j} b{j} 0 {sign * vsb:g}")
    for i, length in enumerate(LENGTHS):
        for j in range(len(vsb_values)):
            lines.append(
                f"{instance(i, j)} d g 0 b{j} {device} "
                f"w={WIDTH:g}u l={length:g}u ng={FINGERS}"
            )
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    saves = []
    for i in range(len(LENGTHS)):
        for j in range(len(vsb_values)):
            name = instance(i, j)
            saves.append("save " + " ".join(vector(device, name, v) for v in OP_VALUES))
    lines += saves
    stop = sign * VGS_STOP
    step = sign * VGS_STEP
    for t, temp in enumerate(TEMPS):
        lines.append(f"option temp={temp:g}")
        for d, vds in enumerate(VDS):
            lines.append(f"alter VD dc={sign * vds:g}")
            lines.append(f"dc VG 0 {stop:g} {step:g}")
            lines.append(f"wrdata {data_name(t, d)} all")
    # gds check, fine V_DS sweep at one V_GS
    lines.append(f"option temp={CHECK_TEMP:g}")
    lines.append(f"alter VG dc={sign * CHECK_VGS:g}")
    lines.append(f"dc VD {sign * VDS[0]:g} {sign * VDS[-1]:g} {sign * 0.01:g}")
    lines.append("wrdata gds_check.txt all")
    lines += ["echo sweep done", "quit 0", ".endc", ".end"]
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "deck.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def run_ngspice(device, corner, runs=RUNS, timeout=1800):
    """Run one deck in its own folder, return the folder."""
    folder = Path(runs) / f"{device}_{corner}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    spiceinit = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not spiceinit.is_file():
        raise TableError(f"kit file missing: {spiceinit} (check PDK_ROOT)")
    shutil.copy(spiceinit, folder)
    deck = write_deck(device, corner, folder)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=pdk_root)
    with open(folder / "ngspice.log", "w") as log:
        try:
            result = subprocess.run(
                ["ngspice", "-b", deck.name], cwd=folder, env=environment,
                stdout=log, stderr=subprocess.STDOUT, timeout=timeout,
            )
        except FileNotFoundError as error:
            raise TableError("ngspice not found on PATH") from error
        except subprocess.TimeoutExpired as error:
            raise TableError(f"ngspice timed out after {timeout} s in {folder}") from error
    check_log(folder / "ngspice.log", result.returncode)
    return folder


ERROR_PATTERN = re.compile(
    r"^\s*(error|fatal)|doAnalyses|no convergence|singular matrix|aborted|"
    r"iteration limit|timestep too small|"
    r"could not find|cannot open|unknown (subckt|model|parameter)",
    re.IGNORECASE,
)


def check_log(path, returncode=0):
    """Raise on a non-zero exit or any error line in an ngspice log."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"ngspice log missing: {path}")
    text = path.read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if ERROR_PATTERN.search(line)]
    if returncode != 0 or errors:
        detail = "; ".join(errors[:5]) or "no error line"
        raise TableError(f"ngspice failed (exit {returncode}) in {path}: {detail}")
    if "sweep done" not in text:
        raise TableError(f"ngspice stopped before the end of its deck: {path}")


# parse

def read_wrdata(path, rows=None):
    """Read a wrdata file (wr_singlescale, wr_vecnames) into {name: column}."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"ngspice output missing: {path}")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise TableError(f"ngspice output empty: {path}")
    names = lines[0].split()
    if not names or not re.match(r"^[A-Za-z@]", names[0]):
        raise TableError(f"ngspice output has no header line: {path}")
    values = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise TableError(
                f"{path}:{number}: {len(fields)} fields, header has {len(names)}"
            )
        try:
            values.append([float(field) for field in fields])
        except ValueError as error:
            raise TableError(f"{path}:{number}: not a number ({error})") from error
    array = np.array(values, dtype=float).reshape(-1, len(names))
    if rows is not None and array.shape[0] != rows:
        raise TableError(f"{path}: {array.shape[0]} rows, expected {rows}")
    if array.shape[0] < 3:
        raise TableError(f"{path}: only {array.shape[0]} rows")
    if not np.all(np.isfinite(array)):
        raise TableError(f"{path}: non-finite value")
    columns = {}
    for index, name in enumerate(names):
        columns.setdefault(name.lower(), array[:, index])
    return columns


def column(columns, name, path="output"):
    try:
        return columns[name.lower()]
    except KeyError:
        raise TableError(f"{path}: column {name} missing") from None


# extraction

def finite_gm(vgs, ids):
    """dID/dVGS by central differences on the sweep's own points, either order."""
    vgs = np.asarray(vgs, dtype=float)
    ids = np.asarray(ids, dtype=float)
    if vgs.shape != ids.shape or vgs.size < 3:
        raise ValueError("vgs and ids need the same length, at least 3")
    order = np.argsort(vgs)
    if np.any(np.diff(vgs[order]) <= 0):
        raise ValueError("repeated vgs values")
    slope = np.empty_like(ids)
    slope[order] = np.gradient(ids[order], vgs[order])
    return slope


def finite_gm_id(vgs, ids):
    """gm/ID from an I-V curve alone."""
    return finite_gm(vgs, ids) / np.asarray(ids, dtype=float)


def derive(ids, gm, gds, gmb, cgg, cgsol, cgdol, cgd, vth, width=WIDTH):
    """Table quantities from PSP operating-point values; width in um."""
    if np.any(ids <= 0):
        raise TableError("drain current not positive (sign slip or wrong vector)")
    if np.any(gds <= 0):
        raise TableError("gds not positive")
    # kit's total gate capacitance, checked against AC
    cgg_total = cgg + cgsol + cgdol
    if np.any(cgg_total <= 0):
        raise TableError("Cgg not positive")
    return {
        "id_w": ids / width,
        "gm_id": gm / ids,
        "gds_id": gds / ids,
        "gmb_id": gmb / ids,
        "cgg_w": cgg_total / width,
        "cgd_w": (cgd + cgdol) / width,
        "ft": gm / (2 * math.pi * cgg_total),
        "vth": vth,
    }


def check_gm(vgs, ids, gm, where, tolerance=0.05, floor=CHECK_FLOOR * WIDTH):
    """Compare op gm with a finite difference of ids away from the sweep ends."""
    order = np.argsort(vgs)
    slope = finite_gm(vgs, ids)[order][1:-1]
    reported = gm[order][1:-1]
    current = ids[order][1:-1]
    mask = current > floor
    if not np.any(mask):
        raise TableError(f"{where}: no current above {floor:g} A")
    error = np.abs(reported[mask] - slope[mask]) / np.abs(slope[mask])
    worst = float(np.max(error))
    if worst > tolerance:
        raise TableError(
            f"{where}: op gm differs from dID/dVGS by {100 * worst:.1f} %"
        )
    return worst


def read_sweep(path, device, instances, rows, sweep="v-sweep"):
    """One wrdata file into magnitudes and op values per instance."""
    columns = read_wrdata(path, rows)
    scale = POLARITY[device] * column(columns, sweep, path)
    result = {"scale": scale}
    for name in instances:
        result[name] = {
            value: column(columns, vector(device, name, value), path)
            for value in OP_VALUES
        }
    return result


def sweep_quantities(path, device, instances, vgs_expected):
    """Derived quantities per instance on an ascending V_GS grid."""
    sweep = read_sweep(path, device, instances, len(vgs_expected))
    vgs = sweep["scale"]
    order = np.argsort(vgs)
    if not np.allclose(vgs[order], vgs_expected, atol=1e-6):
        raise TableError(f"{path}: V_GS points differ from the grid")
    out = {}
    worst = 0.0
    for name in instances:
        op = sweep[name]
        try:
            derived = derive(**op)
        except TableError as error:
            raise TableError(f"{path} {name}: {error}") from None
        worst = max(worst, check_gm(vgs, op["ids"], op["gm"], f"{path} {name}"))
        out[name] = {key: value[order] for key, value in derived.items()}
    return out, worst


def check_gds(path, device, instances, tolerance=0.1):
    """Compare op gds with dID/dVDS of the fine V_DS sweep in saturation."""
    rows = int(round((VDS[-1] - VDS[0]) / 0.01)) + 1
    sweep = read_sweep(path, device, instances, rows)
    vds = sweep["scale"]
    worst = 0.0
    for name in instances:
        op = sweep[name]
        slope = finite_gm(vds, op["ids"])
        mask = vds > 0.4
        error = np.abs(op["gds"][mask] - slope[mask]) / op["gds"][mask]
        # median, since dID over 10 mV nears the solver tolerance at long L
        median = float(np.median(error))
        if median > tolerance:
            raise TableError(f"{path} {name}: op gds differs from dID/dVDS by {100 * median:.1f} %")
        worst = max(worst, median)
    return worst


def build_one(device, corner, runs=RUNS, tables=TABLES):
    """Run one device and corner, write its .npz, return the checks."""
    folder = run_ngspice(device, corner, runs)
    return assemble(device, corner, folder, tables)


def assemble(device, corner, folder, tables=TABLES):
    folder = Path(folder)
    vsb_values = VSB[device]
    vgs = vgs_grid()
    shape = (len(TEMPS), len(LENGTHS), len(VDS), len(vsb_values), len(vgs))
    arrays = {key: np.full(shape, np.nan) for key in QUANTITIES}
    names = {
        (i, j): instance(i, j)
        for i in range(len(LENGTHS)) for j in range(len(vsb_values))
    }
    worst_gm = 0.0
    for t in range(len(TEMPS)):
        for d in range(len(VDS)):
            path = folder / data_name(t, d)
            out, worst = sweep_quantities(path, device, list(names.values()), vgs)
            worst_gm = max(worst_gm, worst)
            for (i, j), name in names.items():
                for key in QUANTITIES:
                    arrays[key][t, i, d, j] = out[name][key]
    zero = vsb_values.index(0.0)
    check_names = [names[(i, zero)] for i in range(len(LENGTHS))]
    worst_gds = check_gds(folder / "gds_check.txt", device, check_names)
    for key, value in arrays.items():
        if not np.all(np.isfinite(value)):
            raise TableError(f"{device} {corner}: table {key} incomplete")
    tables = Path(tables)
    tables.mkdir(parents=True, exist_ok=True)
    target = tables / f"{device}_{corner}.npz"
    np.savez_compressed(
        target, temp=np.array(TEMPS), length=np.array(LENGTHS), vds=np.array(VDS),
        vsb=np.array(vsb_values), vgs=vgs, width=WIDTH, fingers=FINGERS, **arrays,
    )
    return {"table": target, "gm_error": worst_gm, "gds_error": worst_gds}


def build_all(devices=DEVICES, corners=CORNERS, workers=2, runs=RUNS, tables=TABLES):
    """All tables, at most `workers` ngspice processes at once."""
    jobs = [(device, corner) for device in devices for corner in corners]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {job: pool.submit(build_one, *job, runs, tables) for job in jobs}
        return {job: future.result() for job, future in futures.items()}


# lookup

_cache = {}


def load(device, corner, tables=TABLES):
    key = (device, corner, str(tables))
    if key not in _cache:
        path = Path(tables) / f"{device}_{corner}.npz"
        if not path.is_file():
            raise FileNotFoundError(f"{path} missing: run make tables")
        with np.load(path) as data:
            _cache[key] = {name: data[name] for name in data.files}
    return _cache[key]


def _bracket(grid, value, name, logarithmic=False):
    """Two neighbours and the weight of the upper one."""
    grid = np.asarray(grid, dtype=float)
    if not grid[0] - 1e-9 <= value <= grid[-1] + 1e-9:
        raise ValueError(f"{name} {value:g} outside table range {grid[0]:g}..{grid[-1]:g}")
    if len(grid) == 1:
        return ((0, 1.0),)
    upper = int(np.clip(np.searchsorted(grid, value), 1, len(grid) - 1))
    lower = upper - 1
    low, high = grid[lower], grid[upper]
    if logarithmic:
        low, high, value = math.log(low), math.log(high), math.log(value)
    weight = float(np.clip((value - low) / (high - low), 0.0, 1.0))
    return ((lower, 1.0 - weight), (upper, weight))


def _on_curve(curve, vgs, gm_id=None, vgs_value=None, where=""):
    """Quantities on one V_GS curve at a given gm/ID or V_GS."""
    if vgs_value is not None:
        if not vgs[0] - 1e-9 <= vgs_value <= vgs[-1] + 1e-9:
            raise ValueError(f"V_GS {vgs_value:g} outside 0..{vgs[-1]:g}")
        position = vgs_value
        abscissa = vgs
        points = slice(None)
    else:
        # strong-inversion side of the gm/ID peak, falling with V_GS
        usable = curve["id_w"] >= PEAK_FLOOR
        if not np.any(usable):
            raise ValueError(f"no current above {PEAK_FLOOR:g} A/um {where}")
        first = int(np.argmax(usable))
        peak = first + int(np.argmax(curve["gm_id"][first:]))
        points = slice(peak, None)
        falling = curve["gm_id"][points]
        if not falling[-1] <= gm_id <= falling[0]:
            raise ValueError(
                f"gm/ID {gm_id:g} outside {falling[-1]:.3g}..{falling[0]:.3g} /V {where}"
            )
        abscissa = -np.minimum.accumulate(falling)
        position = -gm_id
    result = {}
    for key, values in curve.items():
        values = values[points]
        if key == "id_w":
            result[key] = math.exp(np.interp(position, abscissa, np.log(values)))
        else:
            result[key] = float(np.interp(position, abscissa, values))
    result["vgs"] = float(np.interp(position, abscissa, vgs[points]))
    if gm_id is not None:
        result["gm_id"] = float(gm_id)
    return result


def lookup(device, corner, temp, length, vds, vsb=0.0, gm_id=None, vgs=None, tables=TABLES):
    """Interpolated device quantities at a gm/ID or a V_GS.

    Voltages are magnitudes in the device's own sense (PMOS: V_SG, V_SD);
    vsb > 0 forward-biases the source junction (PMOS V_S - V_B, NMOS V_B - V_S).
    Returns id_w [A/um], gm_id [1/V], gds_id [1/V], gm_gds, gmb_id [1/V],
    cgg_w and cgd_w [F/um], ft [Hz], vth and vgs [V].
    """
    if (gm_id is None) == (vgs is None):
        raise ValueError("give exactly one of gm_id and vgs")
    if device not in DEVICES:
        raise ValueError(f"device {device} not in {DEVICES}")
    data = load(device, corner, tables)
    temps = list(np.round(data["temp"], 6))
    if round(float(temp), 6) not in temps:
        raise ValueError(f"temp {temp} not in table temperatures {temps}")
    t = temps.index(round(float(temp), 6))
    nodes = []
    where = f"({device} {corner} {temp:g} C L {length:g} V_DS {vds:g} V_SB {vsb:g})"
    for i, wi in _bracket(data["length"], length, "L", logarithmic=True):
        for d, wd in _bracket(data["vds"], vds, "V_DS"):
            for j, wj in _bracket(data["vsb"], vsb, "V_SB"):
                weight = wi * wd * wj
                if weight == 0.0:
                    continue
                curve = {key: data[key][t, i, d, j] for key in QUANTITIES}
                nodes.append((weight, _on_curve(curve, data["vgs"], gm_id, vgs, where)))
    result = {}
    for key in nodes[0][1]:
        weights = np.array([weight for weight, _ in nodes])
        values = np.array([point[key] for _, point in nodes])
        # geometric mean where positive, exact for power laws in L
        if key in POSITIVE and np.all(values > 0):
            result[key] = float(np.exp(np.sum(weights * np.log(values))))
        else:
            result[key] = float(np.sum(weights * values))
    result["gm_gds"] = result["gm_id"] / result["gds_id"]
    return result
