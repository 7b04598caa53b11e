"""Synthetic front-end bench tables in the format that the decks write with wrdata."""

import numpy as np

from chafold import frontend_post as post

I_MAX = 47.7318e-6
I_PED = 5.9091e-6
DEVICES = ("mp1", "mn2")
BUSES = {"v(vbn)": 0.78, "v(vbp)": 2.21, "v(vcn)": 1.317, "v(vcp)": 1.837}
IOUT_MID = post.ideal_iout(post.STARTUP_VIN, I_MAX, I_PED)


def _write(path, names, columns):
    rows = np.column_stack(columns)
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def _sweep(start, stop, step):
    return start + step * np.arange(int(round((stop - start) / step)) + 1)


def write_lin(folder, error=0.0, gain=1.0, offset=0.0, margins=(0.3, 0.3), supply=80e-6, points=None, bias_supply=None):
    """gm_lin table; error is an IOUT error in amperes, a number or a function of VIN."""
    vin = _sweep(*post.lin_sweep())[:points]
    iout = (vin - post.VREFN) * gain * I_MAX / (2 * post.SPAN_V) + I_PED + offset
    iout = iout + (error if np.isscalar(error) else error(vin))
    names = ["v-sweep", "iout", "supply"]
    columns = [vin, iout, np.full_like(vin, supply)]
    if bias_supply is not None:
        names.append("bias_supply")
        columns.append(np.full_like(vin, bias_supply))
    for device, margin in zip(DEVICES, margins):
        names.append(f"@n.xr_{device}.nsg13_hv_pmos[vsat]")
        columns.append(np.full_like(vin, margin) if np.isscalar(margin) else margin(vin))
    _write(folder / post.LIN_TABLE, names, columns)


def step_time():
    end = post.step_end_us() * 1e-6
    parts = [np.arange(0, end, 10e-9), [end]]
    for start_us in post.step_times_us():
        parts.append(start_us * 1e-6 + np.arange(-2, 400) * 0.25e-9)
    time = np.unique(np.round(np.concatenate(parts), 13))
    return time[(time >= 0) & (time <= end)]


def write_step(folder, settle_ns=(5.0, 5.0), unsettled=(), tran_end=None, final_offset=0.0):
    """gm_step tables; each step is off by I_MAX/8 until settle_ns after its edge."""
    vin = np.array([post.VREFN, (post.VREFN + post.VREFP) / 2, post.VREFP])
    iout = post.ideal_iout(vin, I_MAX, I_PED)
    _write(folder / post.STEP_DC_TABLE, ["v-sweep", "iout"], [vin, iout])

    time = step_time()
    up, down = post.step_times_us()
    level = np.where((time >= up * 1e-6) & (time < down * 1e-6), iout[-1], iout[0]) + final_offset
    for index, start_us in enumerate((up, down)):
        start = start_us * 1e-6
        delay = post.STEP_HOLD_US * 1e-6 if index in unsettled else settle_ns[index] * 1e-9
        level[(time >= start) & (time < start + delay)] += I_MAX / 8
    keep = time <= (tran_end if tran_end is not None else time[-1])
    _write(folder / post.STEP_TRAN_TABLE, ["time", "iout", "v(vin)"], [time[keep], level[keep], level[keep] * 0])


def write_copies(folder, errors=None, scales=(1.0, 1.0, 0.5), full_scale=None, corners=post.RES_CORNERS, points=3,
                 core=30e-6):
    """ref_copies tables; errors maps (corner, copy) to a relative copy error, and fold_ref draws core above its copies."""
    for corner in corners:
        vin = np.array([post.VREFN, (post.VREFN + post.VREFP) / 2, post.VREFP])[:points]
        scale = (full_scale or {}).get(corner, 1.0)
        iout = I_PED + (vin - post.VREFN) * scale * I_MAX / (2 * post.SPAN_V)
        names, columns = ["v-sweep", "iout"], [vin, iout]
        for k, share in enumerate(scales, start=1):
            relative = (errors or {}).get((corner, k), 0.0)
            names.append(f"iref{k}")
            columns.append(np.full_like(vin, scale * share * I_MAX / 2 * (1 + relative)))
        names.append("ref_supply")
        columns.append(sum(columns[2:]) + core)
        _write(folder / post.copies_table(corner), names, columns)


def write_startup(folder, start_us=None, never=(), end_share=None, tran_end=None):
    """start-up tables; each signal sits at zero until start_us[signal], then at its final value.

    A signal in never stays at 90% of its final value, and end_share maps a
    signal to a relative offset that it keeps from 2 us to the end.
    """
    finals = {"iout": IOUT_MID, **BUSES}
    vin = post.STARTUP_VIN + np.array([-2e-3, -1e-3, 0.0, 1e-3, 2e-3])
    _write(folder / post.STARTUP_DC_TABLE, ["v-sweep", *finals], [vin, *(np.full_like(vin, v) for v in finals.values())])

    end = post.WINDOW_US * 1e-6
    time = np.linspace(0, end, 4001)
    columns = []
    for signal, final in finals.items():
        ready = (start_us or {}).get(signal, 1.2) * 1e-6
        values = np.where(time >= ready, final, 0.0)
        if signal in never:
            values = np.full_like(time, 0.9 * final)
        if signal in (end_share or {}):
            values = np.where(time >= 2e-6, final * (1 + end_share[signal]), values)
        columns.append(values)
    keep = time <= (tran_end if tran_end is not None else end)
    _write(folder / post.STARTUP_TRAN_TABLE, ["time", *finals], [time[keep], *(c[keep] for c in columns)])
