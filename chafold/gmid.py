"""gm/ID tables of the kit's thick-oxide devices, their generator and their reader.

The reader interpolates along log(id_per_um) within each tabulated L, in
log(L) between lengths and linearly in VSB; gds, cgg and cj go in their
logarithm. A point outside the tabulated L, VSB or current range of either
the 0.5 V or the 1.5 V rows is nan, never extrapolated.
"""

import math
import numbers
import os
import shutil
import subprocess
import tempfile
from collections import namedtuple
from pathlib import Path

import numpy as np

KINDS = ("nmos", "pmos")
CORNERS = ("tt", "ss", "ff")
TEMPS_C = (-40, 27, 85)
L_UM = (0.45, 1.0, 2.0, 5.0, 10.0, 20.0)
VSB_V = (0.0, 0.5)
VGS_START_V, VGS_STOP_V, VGS_STEP_V = 0.3, 2.0, 0.05
VGS_V = tuple(round(VGS_START_V + k * VGS_STEP_V, 10) for k in range(35))
W_UM = 10.0
NG = 1
VDS_V = 0.5
VDS_HI_V = 1.5

COLUMNS = (
    "l_um", "vsb_v", "vgs_v", "id_per_um", "gm_id", "gds_id", "vdsat_v", "cgg_per_um", "cj_per_um",
    "id_per_um_hi", "gds_id_hi", "cj_per_um_hi",
)

TABLES = Path(__file__).resolve().parent / "tables"

Point = namedtuple("Point", "vgs gm_id gds_id gds_id_hi vdsat cgg_per_um cj_per_um")

# figures of Point read along log(id_per_um) at 0.5 V, and whether each is
# interpolated in its logarithm
_LO = (("vgs_v", False), ("gm_id", False), ("gds_id", True), ("vdsat_v", False),
       ("cgg_per_um", True), ("cj_per_um", True))
_HI = (("gds_id_hi", True),)


class GmIdError(Exception):
    pass


def _temp_name(temp_c):
    return f"m{-temp_c}" if temp_c < 0 else f"{temp_c}"


def _check_key(kind, corner, temp_c):
    if kind not in KINDS:
        raise GmIdError(f"unknown device kind {kind!r}; the tables hold {', '.join(KINDS)}")
    if corner not in CORNERS:
        raise GmIdError(f"unknown corner {corner!r}; the tables hold {', '.join(CORNERS)}")
    matches = [t for t in TEMPS_C if isinstance(temp_c, numbers.Real) and not isinstance(temp_c, bool) and temp_c == t]
    if not matches:
        raise GmIdError(f"no table at {temp_c!r} C; the tables hold {', '.join(map(str, TEMPS_C))} C")
    return matches[0]


def table_name(kind, corner, temp_c):
    """File name of a table, e.g. nmos_tt_m40.txt for -40 C."""
    temp_c = _check_key(kind, corner, temp_c)
    return f"{kind}_{corner}_{_temp_name(temp_c)}.txt"


# generator

def _model(kit, kind):
    return kit.nmos_model if kind == "nmos" else kit.pmos_model


def _deck(kit, kind, corner, temp_c):
    """ngspice deck of one table: every L at 0.5 V and at 1.5 V, swept in VGS and VSB."""
    model = _model(kit, kind)
    # sources are written so that their values are the magnitudes of the table
    if kind == "nmos":
        sources = [f"vd d 0 {VDS_V}", f"vdh dh 0 {VDS_HI_V}", f"vg g 0 {VGS_START_V}", "vb 0 b 0"]
    else:
        sources = [f"vd 0 d {VDS_V}", f"vdh 0 dh {VDS_HI_V}", f"vg 0 g {VGS_START_V}", "vb b 0 0"]
    devices, saves, writes = [], [], []
    for index, length in enumerate(L_UM):
        for drain, tag in (("d", "lo"), ("dh", "hi")):
            name = f"x{tag}{index}"
            devices.append(f"{name} {drain} g 0 b {model} w={W_UM:g}u l={length:g}u ng={NG}")
        lo = [f"@n.xlo{index}.n{model}[{var}]" for var in ("ids", "gm", "gds", "vdss", "cgg", "cjd")]
        hi = [f"@n.xhi{index}.n{model}[{var}]" for var in ("ids", "gds", "cjd")]
        saves += lo + hi
        writes.append(f"wrdata l{index}.txt v(b) {' '.join(lo + hi)}")
    stop = VGS_STOP_V + VGS_STEP_V / 2
    return "\n".join([
        f"* gm/ID sweep of {model}, mos_{corner}, {temp_c} C",
        f".lib {kit.corner_lib} mos_{corner}",
        f".temp {temp_c}",
        *sources,
        *devices,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save v(b) {' '.join(saves)}",
        f"dc vg {VGS_START_V} {stop:.4f} {VGS_STEP_V} vb {VSB_V[0]} {VSB_V[1]} {VSB_V[1] - VSB_V[0]}",
        *writes,
        ".endc",
        ".end",
        "",
    ])


def _ngspice_version():
    try:
        run = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    except OSError:
        return "ngspice"
    for word in run.stdout.split():
        if word.lower().startswith("ngspice-"):
            return word
    return "ngspice"


def _read_sweep(path):
    try:
        lines = path.read_text().splitlines()
    except OSError as err:
        raise GmIdError(f"ngspice wrote no sweep {path.name}: {err.strerror}") from None
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise GmIdError(f"ngspice sweep {path.name} holds a value that is not a number") from None
    expected = len(VGS_V) * len(VSB_V)
    if data.ndim != 2 or data.shape != (expected, 11):
        raise GmIdError(f"ngspice sweep {path.name} has shape {data.shape}, expected ({expected}, 11)")
    return data


def _rows(folder, kind):
    rows = []
    for index, length in enumerate(L_UM):
        data = _read_sweep(folder / f"l{index}.txt")
        vgs, vsb = np.abs(data[:, 0]), np.abs(data[:, 1])
        ids, gm, gds, vdss, cgg, cjd, ids_hi, gds_hi, cjd_hi = np.abs(data[:, 2:]).T
        for k in range(len(vgs)):
            grid_vgs = VGS_V[k % len(VGS_V)]
            grid_vsb = VSB_V[k // len(VGS_V)]
            if abs(vgs[k] - grid_vgs) > 1e-6 or abs(vsb[k] - grid_vsb) > 1e-6:
                raise GmIdError(f"ngspice swept VGS {vgs[k]:g} V, VSB {vsb[k]:g} V where the grid has "
                                f"{grid_vgs:g} V, {grid_vsb:g} V")
            rows.append((length, grid_vsb, grid_vgs, ids[k] / W_UM, gm[k] / ids[k], gds[k] / ids[k], vdss[k],
                         cgg[k] / W_UM, cjd[k] / W_UM, ids_hi[k] / W_UM, gds_hi[k] / ids_hi[k], cjd_hi[k] / W_UM))
    table = np.array(rows)
    if not np.all(np.isfinite(table)) or np.any(table[:, 3:] <= 0):
        raise GmIdError(f"the {kind} sweep gave a figure that is not a positive number")
    return table


def table_text(kit, kind, corner, temp_c):
    """Run the sweeps of one table and return its text."""
    temp_c = _check_key(kind, corner, temp_c)
    if shutil.which("ngspice") is None:
        raise GmIdError("ngspice is not on PATH")
    spiceinit = kit.ngspice_models.parent / ".spiceinit"
    try:
        init = spiceinit.read_text()
    except OSError as err:
        raise GmIdError(f"cannot read the kit's ngspice start file {spiceinit}: {err.strerror}") from None
    with tempfile.TemporaryDirectory(prefix="chafold-gmid-") as name:
        folder = Path(name)
        (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
        (folder / "sweep.sp").write_text(_deck(kit, kind, corner, temp_c))
        environment = dict(os.environ, PDK_ROOT=str(kit.root.parent), PDK=kit.name, OMP_NUM_THREADS="1")
        run = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, env=environment,
                             capture_output=True, text=True, timeout=600)
        if run.returncode != 0:
            raise GmIdError(f"ngspice failed on the {kind} {corner} {temp_c} C sweep:\n"
                            + (run.stdout[-1500:] + run.stderr[-1500:]).strip())
        table = _rows(folder, kind)
    model = _model(kit, kind)
    head = [
        f"# generated by python -m chafold tables from {model}, corner mos_{corner} of {kit.corner_lib}, "
        f"{temp_c} C, kit {kit.name}, {_ngspice_version()}",
        f"# W = {W_UM:g} um, ng = {NG}, per um of drawn width; |VDS| = {VDS_V:g} V, columns _hi at "
        f"|VDS| = {VDS_HI_V:g} V; magnitudes; A/um, 1/V, V, F/um",
        " ".join(COLUMNS),
    ]
    body = [" ".join(f"{value:.4g}" for value in row) for row in table]
    text = "\n".join(head + body) + "\n"
    # the rounded text must read back
    _parse(text, f"generated {kind} {corner} {temp_c} C table")
    return text


# reader

def _check_grid(table, origin):
    expected = len(L_UM) * len(VSB_V) * len(VGS_V)
    if len(table) < expected:
        raise GmIdError(f"{origin} is short: {len(table)} rows where the grid of {len(L_UM)} L, "
                        f"{len(VSB_V)} VSB and {len(VGS_V)} VGS needs {expected}")
    if len(table) > expected:
        raise GmIdError(f"{origin} has {len(table)} rows where the grid needs {expected}")
    grid = np.array([(l, s, v) for l in L_UM for s in VSB_V for v in VGS_V])
    wrong = np.flatnonzero(np.any(np.abs(table[:, :3] - grid) > 1e-6 * np.maximum(1, np.abs(grid)), axis=1))
    if wrong.size:
        row = table[wrong[0]]
        raise GmIdError(f"{origin}: row {wrong[0] + 1} is at L {row[0]:g} um, VSB {row[1]:g} V, VGS {row[2]:g} V, "
                        f"off the grid (L {', '.join(f'{l:g}' for l in L_UM)} um outermost, then VSB, then VGS)")


def _check_monotonic(table, origin):
    current = table[:, [3, 9]].reshape(len(L_UM), len(VSB_V), len(VGS_V), 2)
    if np.any(np.diff(current, axis=2) <= 0):
        raise GmIdError(f"{origin}: the current does not rise with VGS in every block")


class Table:
    """One table on its grid: arrays indexed [vsb, L, vgs]."""

    def __init__(self, path, data):
        self.path = path
        shape = (len(L_UM), len(VSB_V), len(VGS_V))
        self.l_um = np.array(L_UM)
        self.log_l = np.log(self.l_um)
        self.vsb_v = np.array(VSB_V)
        self.vgs_v = np.array(VGS_V)
        self.columns = {name: data[:, k].reshape(shape).transpose(1, 0, 2).copy() for k, name in enumerate(COLUMNS)}
        self.log_id = np.log(self.columns["id_per_um"])
        self.log_id_hi = np.log(self.columns["id_per_um_hi"])
        self.lo = np.stack([np.log(self.columns[name]) if log else self.columns[name] for name, log in _LO], axis=-1)
        self.hi = np.stack([np.log(self.columns[name]) if log else self.columns[name] for name, log in _HI], axis=-1)
        vgs = np.broadcast_to(self.vgs_v, self.log_id.shape[1:])
        self.by_current = [_Blocks(self.log_id[v], self.lo[v]) for v in range(len(VSB_V))]
        self.by_current_hi = [_Blocks(self.log_id_hi[v], self.hi[v]) for v in range(len(VSB_V))]
        self.by_vgs = [_Blocks(vgs, self.log_id[v][..., None]) for v in range(len(VSB_V))]


def read_table(path):
    """Read and check one table file; GmIdError names the file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as err:
        raise GmIdError(f"cannot read gm/ID table {path}: {err.strerror}") from None
    return Table(path, _parse(text, f"gm/ID table {path}"))


def _parse(text, origin):
    lines = [(number, line) for number, line in enumerate(text.splitlines(), start=1)
             if line.strip() and not line.lstrip().startswith("#")]
    if not lines:
        raise GmIdError(f"{origin} is short: it has no header and no rows")
    header = lines[0][1].split()
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise GmIdError(f"{origin} lacks the columns {', '.join(missing)}")
    order = [header.index(name) for name in COLUMNS]
    rows = []
    for number, line in lines[1:]:
        words = line.split()
        if len(words) != len(header):
            raise GmIdError(f"{origin}: line {number} has {len(words)} fields where the header "
                            f"has {len(header)} (a short or garbled file)")
        try:
            values = [float(words[k]) for k in order]
        except ValueError:
            bad = next(word for word in words if not _is_number(word))
            raise GmIdError(f"{origin}: line {number}: {bad!r} is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise GmIdError(f"{origin}: line {number} holds a value that is not finite")
        rows.append(values)
    table = np.array(rows).reshape(-1, len(COLUMNS))
    _check_grid(table, origin)
    bad = np.flatnonzero(np.any(table[:, 3:] <= 0, axis=1))
    if bad.size:
        raise GmIdError(f"{origin}: row {bad[0] + 1} holds a figure that is not positive")
    _check_monotonic(table, origin)
    return table


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


_CACHE = {}


def load(kind, corner, temp_c):
    """The table of a device kind ("nmos", "pmos"), corner ("tt", "ss", "ff") and temperature (-40, 27, 85)."""
    path = Path(TABLES) / table_name(kind, corner, temp_c)
    key = str(path)
    table = _CACHE.get(key)
    if table is None:
        table = _CACHE[key] = read_table(path)
    return table


class _Blocks:
    """Grids (nL, n) increasing along n and values (nL, n, C) of the L blocks at one VSB.

    The grids are laid end to end with offsets so that one search finds a
    point's interval within the block of its own L; each value column keeps
    its level and slope per interval.
    """

    def __init__(self, grids, values):
        self.count, self.size = grids.shape
        self.first = np.ascontiguousarray(grids[:, 0])
        self.last = np.ascontiguousarray(grids[:, -1])
        self.offset = float(np.ptp(grids) + 1.0)
        self.flat = (grids + self.offset * np.arange(self.count)[:, None]).ravel()
        columns = values.reshape(self.count * self.size, values.shape[-1]).T
        step = np.diff(self.flat)
        step[step == 0] = 1.0
        self.levels = np.ascontiguousarray(columns)
        self.slopes = np.ascontiguousarray(np.diff(columns, axis=1, append=columns[:, -1:]) / np.append(step, 1.0))
        self.width = values.shape[-1]

    def at(self, block, x):
        """Piecewise-linear values (C, m) of block[k] at x[k]; nan outside that block's grid."""
        shifted = x + self.offset * block
        first = block * self.size
        index = np.searchsorted(self.flat, shifted, side="right") - 1
        np.clip(index, first, first + self.size - 2, out=index)
        offset = shifted - self.flat.take(index)
        outside = ~((x >= self.first.take(block)) & (x <= self.last.take(block)))
        result = np.empty((self.width, len(x)))
        with np.errstate(invalid="ignore"):
            for k in range(self.width):
                np.multiply(self.slopes[k].take(index), offset, out=result[k])
                result[k] += self.levels[k].take(index)
        result[:, outside] = np.nan
        return result


def _blend(low, high, t):
    """(1-t) low + t high that keeps an end value when its weight is one."""
    mixed = low * (1 - t)
    mixed += high * t
    for end, value in ((0, low), (1, high)):
        at_end = t == end
        if at_end.any():
            np.copyto(mixed, value, where=at_end)
    return mixed


def _along_l(table, v, log_l, picks):
    """For each (blocks, x) in picks, values (C, m) at log(L) from the L blocks of VSB index v."""
    grid = table.log_l
    inside = (log_l >= grid[0]) & (log_l <= grid[-1])
    lower = np.clip(np.searchsorted(grid, log_l, side="right") - 1, 0, len(grid) - 2)
    lower[~inside] = 0
    with np.errstate(invalid="ignore"):
        t = (log_l - grid.take(lower)) / (grid.take(lower + 1) - grid.take(lower))
    outputs = []
    for blocks, x in picks:
        output = _blend(blocks[v].at(lower, x), blocks[v].at(lower + 1, x), t)
        output[:, ~inside] = np.nan
        outputs.append(output)
    return outputs


def _along_vsb(table, vsb, log_l, picks):
    """For each (blocks, x) in picks, values (C, m) between the VSB tables."""
    t = vsb / (VSB_V[1] - VSB_V[0])
    inside = (vsb >= VSB_V[0]) & (vsb <= VSB_V[1])
    outputs = [np.zeros((blocks[0].width, len(vsb))) for blocks, _ in picks]
    for v, weight in ((0, 1 - t), (1, t)):
        # a table whose weight is zero adds nothing, so a point on one VSB needs only that table
        needed = inside & (weight > 0)
        if needed.all():
            parts = _along_l(table, v, log_l, picks)
            for output, part in zip(outputs, parts):
                output += weight * part
            continue
        chosen = np.flatnonzero(needed)
        if not chosen.size:
            continue
        parts = _along_l(table, v, log_l[chosen], [(blocks, x[chosen]) for blocks, x in picks])
        for output, part in zip(outputs, parts):
            output[:, chosen] += weight[chosen] * part
    for output in outputs:
        output[:, ~inside] = np.nan
    return outputs


def _inputs(l_um, other, vsb):
    l_um, other, vsb = np.broadcast_arrays(np.asarray(l_um, float), np.asarray(other, float),
                                           np.asarray(vsb, float))
    shape = l_um.shape
    with np.errstate(divide="ignore", invalid="ignore"):
        log_l = np.log(l_um.ravel())
    return shape, log_l, other.ravel(), vsb.ravel()


def point(kind, corner, temp_c, l_um, id_per_um, vsb=0.0):
    """Figures of a device of length l_um (um) at a current density id_per_um (A/um).

    Broadcasts over arrays.  All figures are nan outside the tabulated L and
    VSB and where the current density is outside the range of either the
    0.5 V or the 1.5 V table at that L.
    """
    table = load(kind, corner, temp_c)
    shape, log_l, current, vsb = _inputs(l_um, id_per_um, vsb)
    with np.errstate(divide="ignore", invalid="ignore"):
        log_id = np.log(current)
    lo, hi = _along_vsb(table, vsb, log_l, [(table.by_current, log_id), (table.by_current_hi, log_id)])
    # a point is inside only where both the 0.5 V and the 1.5 V tables hold its current
    outside = np.isnan(lo).any(axis=0) | np.isnan(hi).any(axis=0)
    lo[:, outside] = np.nan
    hi[:, outside] = np.nan
    figures = {}
    for k, (name, log) in enumerate(_LO):
        figures[name] = np.exp(lo[k]) if log else lo[k]
    for k, (name, log) in enumerate(_HI):
        figures[name] = np.exp(hi[k]) if log else hi[k]
    order = ("vgs_v", "gm_id", "gds_id", "gds_id_hi", "vdsat_v", "cgg_per_um", "cj_per_um")
    return Point(*(figures[name].reshape(shape) for name in order))


def current_density(kind, corner, temp_c, l_um, vgs, vsb=0.0):
    """Drain current per um of width (A/um) at |VDS| = 0.5 V of a device of length l_um at a gate voltage vgs.

    The inverse of point().vgs, exactly so on a tabulated L (between lengths
    each interpolates at its own abscissa); nan outside the tabulated L, VGS
    and VSB.
    """
    table = load(kind, corner, temp_c)
    shape, log_l, vgs, vsb = _inputs(l_um, vgs, vsb)
    (log_id,) = _along_vsb(table, vsb, log_l, [(table.by_vgs, vgs)])
    return np.exp(log_id[0]).reshape(shape)
