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

# Largest residual of the buffer's cubic fit, in LSB
BUFFER_RESIDUAL = 0.02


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


def fit_buffer(inputs, outputs, middle, lsb):
    """Offset, gain and cubic term of out = offset + gain * in + cubic * (in - middle)^3, and the largest residual
    in LSB, which must stay within BUFFER_RESIDUAL."""
    inputs, outputs = np.asarray(inputs, float), np.asarray(outputs, float)
    if len(inputs) < 5 or len(inputs) != len(outputs):
        raise MeasureError(f"the buffer fit needs at least five pairs, it has {len(inputs)} inputs and {len(outputs)} outputs")
    if not np.all(np.isfinite(inputs)) or not np.all(np.isfinite(outputs)) or not lsb > 0:
        raise MeasureError("the buffer fit was given a value that is not a number, or no LSB")
    basis = np.column_stack([np.ones_like(inputs), inputs, (inputs - middle) ** 3])
    (offset, gain, cubic), *_ = np.linalg.lstsq(basis, outputs, rcond=None)
    residual = float(np.max(np.abs(basis @ (offset, gain, cubic) - outputs)) / lsb)
    if residual > BUFFER_RESIDUAL:
        raise MeasureError(f"the buffer's transfer leaves {residual:.3f} LSB from its cubic fit")
    return {"offset": float(offset), "gain": float(gain), "cubic": float(cubic), "vmid": float(middle)}, residual


# BUFFER DYNAMICS
# The model's held node obeys dv/dt = S tanh(u / (S tau)) with u the distance to its target, so
# sinh(u / (S tau)) falls as exp(-t / tau), and the time between two distances has a closed form.

def _log_sinh(x):
    x = np.asarray(x, float)
    return np.where(x > 20, x - np.log(2), np.log(np.sinh(np.minimum(x, 20))))


def model_step_time(start, stop, tau, slew):
    """Time that the model's buffer takes to close its distance to the target from start to stop (V)."""
    scale = slew * tau
    return float(tau * (_log_sinh(abs(start) / scale) - _log_sinh(abs(stop) / scale)))


def _bisect(function, low, high, count=200):
    """Root of an increasing function between low and high, on a logarithmic scale."""
    if not function(low) < 0 < function(high):
        raise MeasureError("no card value reproduces the measured step")
    for _ in range(count):
        middle = np.sqrt(low * high)
        low, high = (middle, high) if function(middle) < 0 else (low, middle)
    return float(np.sqrt(low * high))


def fit_dynamics(pole_tau, pole_swing, slope, slew_swing):
    """Card values of tau and slew_rate with which the model reproduces a small step's 10 % to 90 % time (as
    pole_tau, that time over ln 9) and a large step's mean slope from 20 % to 80 % (V/s).

    The tanh limiter softens the knee, so the model slews below its card value on a large step and a little slower
    than tau on a small one."""
    if not (pole_tau > 0 and slope > 0 and pole_swing != 0 and slew_swing != 0):
        raise MeasureError(f"a buffer step with tau {pole_tau:g} s, slope {slope:g} V/s or no swing")
    pole_swing, slew_swing = abs(pole_swing), abs(slew_swing)
    tau = pole_tau
    for _ in range(50):
        slew = _bisect(lambda rate: 0.6 * slew_swing / model_step_time(0.8 * slew_swing, 0.2 * slew_swing, tau, rate)
                       - slope, slope, 1e3 * slope)
        previous, tau = tau, _bisect(lambda value: model_step_time(0.9 * pole_swing, 0.1 * pole_swing, value, slew)
                                     - pole_tau * np.log(9), 0.1 * pole_tau, 10 * pole_tau)
        if abs(tau - previous) < 1e-9 * tau:
            return {"tau": tau, "slew_rate": slew}
    raise MeasureError("the fit of tau and slew rate did not converge")


def fit_wake(settle, swing, tolerance, tau, slew):
    """Wake-up delay that gives the model the measured time from on's rise to within tolerance of the final level,
    with the model starting from its off level swing (V) away. Zero where the measured wake-up is no slower than the
    model's own slew and pole."""
    if not settle >= 0 or not tolerance > 0:
        raise MeasureError(f"a wake-up of {settle:g} s, or a tolerance of {tolerance:g} V")
    return max(0.0, settle - model_step_time(swing, tolerance, tau, slew))


# OFF STATE

def fit_hold(base, probed, current, load):
    """Resistance that holds the pin to vss while off, from the pin's level before (base) and during (probed) a
    known current into it, which the bench's load resistance shares."""
    if not np.all(np.isfinite([base, probed, current, load])) or not (current > 0 and load > 0):
        raise MeasureError(f"a hold probe of {current:g} A into {load:g} Ohm, or a level that is not a number")
    rise = probed - base
    # A pin held more weakly than the load gives a poorly conditioned resistance, and is not held
    if not 0 < rise < 0.5 * current * load:
        raise MeasureError(f"the pin moved {rise * 1e3:.4g} mV under {current * 1e6:.4g} uA, which a pin held "
                           f"below the load's {load:g} Ohm does not")
    return float(rise * load / (current * load - rise))
