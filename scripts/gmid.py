import functools
import warnings
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "tables"
COLUMNS = ["l_um", "vds", "vsb", "vgs", "id_per_um", "gm_per_um", "gds_per_um", "gmbs_per_um", "cgg_per_um", "vth"]
QUANTITIES = {"id": "id_per_um", "gm": "gm_per_um", "gds": "gds_per_um", "gmbs": "gmbs_per_um", "cgg": "cgg_per_um"}


class TableError(Exception):
    """A gm/ID lookup that the tables cannot answer."""


@functools.lru_cache(maxsize=None)
def _load(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no gm/ID table {path} (run scripts/tables.py)")
    with open(path) as file:
        header = file.readline().strip().split(",")
    if header != COLUMNS:
        raise TableError(f"{path}: columns {header}, expected {COLUMNS}")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("error")
            data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    except (ValueError, UserWarning) as error:
        raise TableError(f"{path}: {error}") from None
    if data.size == 0 or data.shape[1] != len(COLUMNS):
        raise TableError(f"{path}: no rows")
    if not np.all(np.isfinite(data)):
        raise TableError(f"{path}: non-finite values")
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


def _nearest(values, wanted, name):
    if not np.isfinite(wanted):
        raise TableError(f"{name} is not finite")
    levels = np.unique(values)
    return float(levels[np.argmin(np.abs(levels - wanted))])


def _sweep(device, corner, length, vds, vsb, folder):
    table = _load(Path(folder or TABLES) / f"{device}_{corner}.csv")
    lengths = np.unique(table["l_um"])
    matches = lengths[np.abs(lengths - length) <= 1e-6 * max(length, 1.0)]
    if matches.size == 0:
        raise TableError(f"L = {length} um is not tabulated for {device} (have {', '.join(map(str, lengths))})")
    drain = _nearest(table["vds"], vds, "vds")
    body = _nearest(table["vsb"], vsb, "vsb")
    rows = (table["l_um"] == matches[0]) & (table["vds"] == drain) & (table["vsb"] == body)
    order = np.argsort(table["vgs"][rows])
    sweep = {name: column[rows][order] for name, column in table.items()}
    if sweep["vgs"].size < 2 or np.any(np.diff(sweep["vgs"]) <= 0) or np.any(sweep["id_per_um"] <= 0):
        raise TableError(f"{device} {corner}: the vgs sweep at L = {length} um is unusable")
    return sweep, drain, body


def _point(sweep, vgs, width, drain, body):
    point = {"vgs": float(vgs), "vds": drain, "vsb": body}
    for name, column in QUANTITIES.items():
        point[name] = float(np.interp(vgs, sweep["vgs"], sweep[column])) * width
    point["vth"] = float(np.interp(vgs, sweep["vgs"], sweep["vth"]))
    point["gm_over_id"] = point["gm"] / point["id"]
    return point


def operating_point(device, corner, length, vgs, width, vds=0.9, vsb=0.0, folder=None):
    """Operating point of a device of the given W and L (um) at vgs, from the nearest tabulated vds and vsb."""
    if not width > 0:
        raise TableError(f"width must be positive, got {width}")
    sweep, drain, body = _sweep(device, corner, length, vds, vsb, folder)
    if not sweep["vgs"][0] <= vgs <= sweep["vgs"][-1]:
        raise TableError(f"vgs = {vgs} V is outside the table ({sweep['vgs'][0]} to {sweep['vgs'][-1]} V)")
    return _point(sweep, vgs, width, drain, body)


def width_for(device, corner, length, gm_over_id, current, vds=0.9, vsb=0.0, folder=None):
    """Width (um) that carries current at the given gm/ID, and the operating point there."""
    if not current > 0:
        raise TableError(f"current must be positive, got {current}")
    sweep, drain, body = _sweep(device, corner, length, vds, vsb, folder)
    efficiency = sweep["gm_per_um"] / sweep["id_per_um"]

    # Use only the branch above the gm/ID peak. Below it the current is leakage and gm/ID falls again, so a
    # target there would have a second, meaningless solution.
    peak = int(np.argmax(efficiency))
    branch = efficiency[peak:]
    if not branch.min() <= gm_over_id <= branch[0]:
        raise TableError(f"gm/ID = {gm_over_id} /V is outside the table ({branch.min():.3g} to {branch[0]:.3g} /V)")

    # Some curves have a shoulder near threshold, so take the first point at or below the target.
    vgs = float(sweep["vgs"][peak])
    reached = np.flatnonzero(branch[1:] <= gm_over_id * (1 + 1e-9))
    if reached.size:
        index = int(reached[0])
        high, low = branch[index], branch[index + 1]
        fraction = min(1.0, max(0.0, (high - gm_over_id) / (high - low))) if high > low else 1.0
        below, above = sweep["vgs"][peak + index:peak + index + 2]
        vgs = float(below + fraction * (above - below))

    width = current / float(np.interp(vgs, sweep["vgs"], sweep["id_per_um"]))
    return width, _point(sweep, vgs, width, drain, body)
