"""Synthetic stage_fold data in the format that the deck writes with wrdata."""

import numpy as np

from chafold.stage_bench import STEP_HOLD_US, STEP_LEVELS, step_times_us

VDD = 3.3
I_MAX = 40e-6
I_PED = 10e-6
DEVICES = ("mn2", "mp3")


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
):
    drive = np.linspace(0, I_MAX / 2, 641)
    residue = residue_of(drive, fold_shift) + (error if np.isscalar(error) else error(drive))
    names = ["i-sweep", "residue", "v(bit)", "supply", "v(xdut.y6)", "v(xdut.y78)"]
    columns = [drive + I_PED, residue, bit_of(drive, bit_shift, fold_shift), np.full_like(drive, supply)]
    for low, high in regulators:
        columns.append(np.linspace(low, high, drive.size))
    for device, margin in zip(DEVICES, margins):
        names.append(f"@n.xr_{device}.nsg13_hv_nmos[vsat]")
        columns.append(np.full_like(drive, margin))
    _write(folder / "stage_dc.txt", names, columns)

    fine = np.linspace(I_MAX / 4 - I_MAX / 128, I_MAX / 4 + I_MAX / 128, 401)
    _write(
        folder / "stage_fine.txt",
        ["i-sweep", "residue", "v(bit)"],
        [fine + I_PED, residue_of(fine, fold_shift), bit_of(fine, bit_shift, fold_shift)],
    )

    settle_ns = settle_ns or {}
    end = (step_times_us()[-1] + STEP_HOLD_US) * 1e-6
    time = np.arange(0, end, 0.5e-9)
    fold_drive = I_MAX / 4 + fold_shift / 2
    levels = {"zero": 0.0, "top": I_MAX / 2, "above": fold_drive + I_MAX / 256, "below": fold_drive - I_MAX / 256}
    drive_now = np.zeros_like(time)
    for start_us, level in zip(step_times_us(), STEP_LEVELS[1:]):
        drive_now[time >= start_us * 1e-6] = levels[level]
    tran_residue = residue_of(drive_now, fold_shift)
    tran_bit = bit_of(drive_now, 0.0, fold_shift)
    for index, start_us in enumerate(step_times_us()):
        start = start_us * 1e-6
        delay = settle_ns.get(index, 2.0) * 1e-9
        if index in unsettled:
            delay = STEP_HOLD_US * 1e-6
        late = (time >= start) & (time < start + delay)
        tran_residue[late] += I_MAX / 4
    _write(
        folder / "stage_tran.txt",
        ["time", "residue", "v(bit)", "i(vinm)"],
        [time, tran_residue, tran_bit, drive_now + I_PED],
    )
