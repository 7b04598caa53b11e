"""Synthetic stage_fold data in the format that the deck writes with wrdata."""

import numpy as np

from chafold.stage_bench import STEP_EDGE_NS, STEP_HOLD_US, STEP_LEVELS, end_time_us, step_times_us

VDD = 3.3
I_MAX = 40e-6
I_PED = 10e-6
DEVICES = ("mn2", "mp3")

# node levels of the synthetic stage: A rests high below the fold and low above
# it, E and R follow the excess
A_DEFICIT = 2.4
A_EXCESS = (0.5, 0.7)
E_LEVELS = (0.84, 1.18)
R_LEVEL = 1.58

# samples every 0.5 ns for this long after each step, every 10 ns elsewhere
DENSE_NS = 700
SPARSE_NS = 10


def _write(path, names, columns):
    rows = np.column_stack(columns)
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def ideal(stage_input):
    return stage_input - 2 * np.maximum(stage_input - I_MAX / 2, 0)


def residue_of(drive, fold_shift=0.0, error=0.0):
    stage_input = 2 * drive
    fold = I_MAX / 2 + fold_shift
    return stage_input - 2 * np.maximum(stage_input - fold, 0) + error


def bit_of(drive, bit_shift=0.0, fold_shift=0.0):
    return np.where(2 * drive > I_MAX / 2 + fold_shift + bit_shift, VDD, 0.0)


def excess_share(drive, fold_shift=0.0):
    """Excess above the fold as a share of its full range, 0 below the fold."""
    return np.maximum(2 * drive - I_MAX / 2 - fold_shift, 0) / (I_MAX / 2)


def node_a(drive, fold_shift=0.0):
    share = excess_share(drive, fold_shift)
    excess = A_EXCESS[0] + (A_EXCESS[1] - A_EXCESS[0]) * share
    return np.where(2 * drive > I_MAX / 2 + fold_shift, excess, A_DEFICIT)


def node_e(drive, fold_shift=0.0):
    return E_LEVELS[0] + (E_LEVELS[1] - E_LEVELS[0]) * excess_share(drive, fold_shift)


def level_drives(fold_shift=0.0):
    fold_drive = I_MAX / 4 + fold_shift / 2
    return {
        "zero": 0.0,
        "top": I_MAX / 2,
        "above": fold_drive + I_MAX / 256,
        "below": fold_drive - I_MAX / 256,
        "quarter": 5 * I_MAX / 16,
        "three_quarters": 7 * I_MAX / 16,
    }


def transient_time():
    end = end_time_us() * 1e-6
    parts = [np.arange(0, end, SPARSE_NS * 1e-9)]
    for start_us in step_times_us():
        start = start_us * 1e-6
        parts.append(start + np.arange(-2, 2 * DENSE_NS) * 0.5e-9)
    time = np.unique(np.concatenate(parts + [[end]]))
    return time[(time >= 0) & (time <= end)]


def write_run(
    folder,
    error=0.0,
    fold_shift=0.0,
    bit_shift=0.0,
    margins=(0.3, 0.3),
    regulators=((1.0, 2.0), (1.0, 2.0)),
    supply=200e-6,
    settle_ns=None,
    unsettled=(),
    node_late=None,
    node_offset=None,
    dc_nodes=None,
    points=641,
    fine_points=401,
    tran_end=None,
):
    """Write the three tables of a run.

    node_late maps (net, step) to the time in ns that the net ("a" or "e")
    stays 0.3 V off after the step, node_offset maps (net, step) to an offset
    in volts that stays to the end of the window, and dc_nodes maps a net
    ("a", "e", "r") to a function of the drive that replaces its DC values.
    """
    drive = np.linspace(0, I_MAX / 2, 641)[:points]
    residue = residue_of(drive, fold_shift) + (error if np.isscalar(error) else error(drive))
    nodes = {"a": node_a(drive, fold_shift), "e": node_e(drive, fold_shift), "r": np.full_like(drive, R_LEVEL)}
    for net, values in (dc_nodes or {}).items():
        nodes[net] = values(drive)
    names = ["i-sweep", "residue", "v(bit)", "supply", "v(xdut.y6)", "v(xdut.y78)"]
    columns = [drive + I_PED, residue, bit_of(drive, bit_shift, fold_shift), np.full_like(drive, supply)]
    for low, high in regulators:
        columns.append(np.linspace(low, high, drive.size))
    for net in ("a", "e", "r"):
        names.append(f"v(xdut.{net})")
        columns.append(nodes[net])
    for device, margin in zip(DEVICES, margins):
        names.append(f"@n.xr_{device}.nsg13_hv_nmos[vsat]")
        columns.append(np.full_like(drive, margin))
    _write(folder / "stage_dc.txt", names, columns)

    fine = np.linspace(I_MAX / 4 - I_MAX / 128, I_MAX / 4 + I_MAX / 128, 401)[:fine_points]
    _write(
        folder / "stage_fine.txt",
        ["i-sweep", "residue", "v(bit)"],
        [fine + I_PED, residue_of(fine, fold_shift), bit_of(fine, bit_shift, fold_shift)],
    )

    settle_ns = settle_ns or {}
    time = transient_time()
    levels = level_drives(fold_shift)
    drive_now = np.zeros_like(time)
    for start_us, level in zip(step_times_us(), STEP_LEVELS[1:]):
        drive_now[time >= start_us * 1e-6] = levels[level]
    tran_residue = residue_of(drive_now, fold_shift)
    tran_bit = bit_of(drive_now, 0.0, fold_shift)
    tran_nodes = {"a": node_a(drive_now, fold_shift), "e": node_e(drive_now, fold_shift)}
    hold = STEP_HOLD_US * 1e-6
    for index, start_us in enumerate(step_times_us()):
        start = start_us * 1e-6
        delay = settle_ns.get(index, 2.0) * 1e-9
        if index in unsettled:
            delay = hold
        late = (time >= start) & (time < start + delay)
        tran_residue[late] += I_MAX / 4
        # up to the next input edge, so that the offset covers the post script's whole window
        window = (time >= start) & (time < start + hold - STEP_EDGE_NS * 0.5e-9)
        for net in tran_nodes:
            lag = (node_late or {}).get((net, index), 0.0) * 1e-9
            tran_nodes[net][(time >= start) & (time < start + lag)] += 0.3
            tran_nodes[net][window] += (node_offset or {}).get((net, index), 0.0)
    keep = time <= (tran_end if tran_end is not None else time[-1])
    _write(
        folder / "stage_tran.txt",
        ["time", "residue", "v(bit)", "i(vinm)", "v(xdut.a)", "v(xdut.e)"],
        [column[keep] for column in (time, tran_residue, tran_bit, drive_now + I_PED, *tran_nodes.values())],
    )
