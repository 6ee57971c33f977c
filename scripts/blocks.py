"""Parameters of the firth-ladder model, fitted to the block runs on the transistor core."""

import numpy as np

from .measure import MeasureError
from .stimulus import HALVES

LADDER = ("lad0", "lad1", "lad2", "lad3", "lad4")
NODES = LADDER + ("sum",)
SERIES = tuple(f"g_series{index}" for index in range(len(LADDER)))
TERM_FINGERS = 2           # vrefp switches of the two termination halves, always off

# Unknowns of the array fit, in this order
UNKNOWNS = (tuple(f"gp_{half}" for half in HALVES) + tuple(f"gn_{half}" for half in HALVES) + SERIES
            + ("g_term", "leak_p", "leak_n"))
COLUMN = {name: index for index, name in enumerate(UNKNOWNS)}

# Conductances are solved in uS and leakage in nA, so that every column is near one
SCALE = np.array([1e-6] * (len(UNKNOWNS) - 2) + [1e-9, 1e-9])

# Largest rms residual of the array fit against the rms current, before the fit is refused. Settled runs
# leave about 1e-4 at slow_cold, spread over every pattern.
FIT_RESIDUAL = 5e-4


def target(half):
    """Node that a half's unit resistor joins: sum for a segment and for bit 5, else its ladder node."""
    if half.startswith("seg_"):
        return "sum"
    bit = int(half[-1])
    return "sum" if bit == 5 else f"lad{bit}"


def fingers(half):
    return 2 if half.startswith("seg_") else 1


def array_equations(levels, volts, currents):
    """Rows (coefficients, right-hand side) of the array fit for one held pattern.

    levels: select level (0 or 1) by half; volts: node voltages by name (vrefp, vrefn and NODES);
    currents: current into the array at vrefp and at vrefn, in A.

    Each pattern gives the two reference currents and Kirchhoff's current law at the six nodes. An off switch leaks
    from its reference to the half's own node, which sits at the other reference, so leakage is a current from vrefp
    to vrefn in proportion to the off fingers of each kind.
    """
    vp, vn = volts["vrefp"], volts["vrefn"]
    off_p = sum(fingers(half) for half in HALVES if not levels[half]) + TERM_FINGERS
    off_n = sum(fingers(half) for half in HALVES if levels[half])

    port_p = np.zeros(len(UNKNOWNS))
    port_n = np.zeros(len(UNKNOWNS))
    law = {node: np.zeros(len(UNKNOWNS)) for node in NODES}

    for half in HALVES:
        node = target(half)
        if levels[half]:
            port_p[COLUMN[f"gp_{half}"]] += vp - volts[node]
            law[node][COLUMN[f"gp_{half}"]] += vp - volts[node]
        else:
            port_n[COLUMN[f"gn_{half}"]] += vn - volts[node]
            law[node][COLUMN[f"gn_{half}"]] += vn - volts[node]

    port_n[COLUMN["g_term"]] += vn - volts["lad0"]
    law["lad0"][COLUMN["g_term"]] += vn - volts["lad0"]

    for index, name in enumerate(SERIES):
        lower, upper = NODES[index], NODES[index + 1]
        law[lower][COLUMN[name]] += volts[upper] - volts[lower]
        law[upper][COLUMN[name]] += volts[lower] - volts[upper]

    port_p[COLUMN["leak_p"]], port_p[COLUMN["leak_n"]] = off_p, off_n
    port_n[COLUMN["leak_p"]], port_n[COLUMN["leak_n"]] = -off_p, -off_n

    rows = [port_p, port_n] + [law[node] for node in NODES]
    right = [currents["vrefp"], currents["vrefn"]] + [0.0] * len(NODES)
    return np.array(rows), np.array(right)


def fit_array(patterns):
    """Conductances (S) of every half to vrefp and to vrefn, the series and termination conductances, and the
    leakage (A per off finger) from a list of (levels, volts, currents), one for each held pattern."""
    if not patterns:
        raise MeasureError("the array fit has no patterns")
    blocks = [array_equations(*pattern) for pattern in patterns]
    matrix = np.vstack([rows for rows, _ in blocks]) * SCALE
    right = np.concatenate([values for _, values in blocks])
    if not np.all(np.isfinite(matrix)) or not np.all(np.isfinite(right)):
        raise MeasureError("the array fit was given a value that is not a number")
    solution, _, rank, _ = np.linalg.lstsq(matrix, right, rcond=None)
    if rank < len(UNKNOWNS):
        raise MeasureError(f"the array patterns fix only {rank} of {len(UNKNOWNS)} unknowns")
    residual = np.sqrt(np.mean((matrix @ solution - right) ** 2)) / np.sqrt(np.mean(right**2))
    if residual > FIT_RESIDUAL:
        raise MeasureError(f"the array fit leaves a residual of {residual:.2e} of the currents")
    values = dict(zip(UNKNOWNS, solution * SCALE))
    if negative := [name for name in UNKNOWNS if name.startswith("g") and values[name] <= 0]:
        raise MeasureError(f"the array fit gives conductances at or below zero: {negative}")
    return values


def source_resistance(source, pin, current):
    """Resistance from a reference source to the array's pin, by least squares over every sample."""
    drop, current = np.asarray(source, float) - np.asarray(pin, float), np.asarray(current, float)
    if np.sum(current**2) == 0:
        raise MeasureError("no reference current flowed")
    return float(np.sum(drop * current) / np.sum(current**2))


def fit_buffer(inputs, outputs, middle):
    """Offset, gain and cubic term of out = offset + gain * in + cubic * (in - middle)^3."""
    inputs, outputs = np.asarray(inputs, float), np.asarray(outputs, float)
    if len(inputs) < 4 or len(inputs) != len(outputs):
        raise MeasureError(f"the buffer fit needs at least four pairs, it has {len(inputs)} inputs and {len(outputs)} outputs")
    basis = np.column_stack([np.ones_like(inputs), inputs, (inputs - middle) ** 3])
    (offset, gain, cubic), *_ = np.linalg.lstsq(basis, outputs, rcond=None)
    return {"offset": float(offset), "gain": float(gain), "cubic": float(cubic), "vmid": float(middle)}
