# ------------------------------------------------------------------------------
# rt_model.py: read-path model of rt16x16, differential at SE
# ------------------------------------------------------------------------------

from dataclasses import dataclass, replace

import numpy as np
from scipy import integrate, interpolate, stats

REPLICA_CELLS = 16
STEP           = 1e-12       # largest integration step (s)
WORDLINE_START = 0.01        # share of VDD at which a wordline counts as rising
LEAD           = 20e-12      # integration starts this long before that


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

@dataclass
class Current:
    """Read current (A) on a grid of wordline (rows) and bitline (columns)
    levels (V), both rising."""
    wordline: np.ndarray
    bitline:  np.ndarray
    current:  np.ndarray

    def __post_init__(self):
        if self.current.shape != (len(self.wordline), len(self.bitline)):
            raise ValueError("current table: grid and levels differ in size")
        self.surface = interpolate.RectBivariateSpline(self.wordline, self.bitline, self.current, kx=1, ky=1)

    def __call__(self, wordline, bitline):
        return float(self.surface.ev(np.clip(wordline, self.wordline[0], self.wordline[-1]),
                                     np.clip(bitline, self.bitline[0], self.bitline[-1])))


@dataclass
class ReadPath:
    """Block figures at one corner. Level tables run over rising level (V)."""
    vdd:         float
    level_bl:    np.ndarray   # data bitline level (V)
    charge_bl:   np.ndarray   # its charge above an arbitrary zero (C)
    level_rbl:   np.ndarray   # replica bitline level (V)
    charge_rbl:  np.ndarray   # its charge (C)
    cell:        Current      # one read cell on the data bitline
    replica:     Current      # all k replica cells on RBL
    time:        np.ndarray   # wordline waveforms from one WLEN edge (s)
    wordline:    np.ndarray   # selected data wordline (V)
    replica_wl:  np.ndarray   # replica wordline RWL (V)
    coupling_level: np.ndarray  # RWL level of the coupling table (V)
    coupling:    np.ndarray   # charge that RWL pushes onto RBL per volt (F)
    coupling_read: np.ndarray       # the same of WL onto the read bitline (F)
    coupling_reference: np.ndarray  # and onto the other bitline of the pair (F)
    vtrip:       float        # SE buffer threshold on RBL (V)
    t_se:        float        # RBL at vtrip to SE at VDD/2 (s)
    k:           int   = REPLICA_CELLS
    cell_scale:  float = 1.0  # read cell current against its nominal
    replica_scale: float = 1.0


@dataclass
class Spread:
    """One-sigma mismatch figures at one corner."""
    cell_relative:  float     # sigma of one cell's read current over its mean
    offset:         float     # amplifier offset (V)


# ------------------------------------------------------------------------------
# Bitline discharge
# ------------------------------------------------------------------------------

def capacitance(level, charge):
    """C(V) = dQ/dV of a charge table."""
    return np.gradient(charge, level)


def mean_capacitance(level, charge, top, bottom):
    """C = dQ / dV over the swing from top to bottom."""
    return float((np.interp(top, level, charge) - np.interp(bottom, level, charge)) / (top - bottom))


def discharge(path, level, charge, current, wordline, scale, stop=None, floor=None, coupled=None):
    """Solves C(V) dV/dt = -scale I(V_WL(t), V) + C_c(V_WL) dV_WL/dt from
    V = VDD before the wordline rises, where COUPLED is the table C_c against
    the wordline's level (none: no coupling). Returns the solution, ended at
    STOP (s) or where V reaches FLOOR (V)."""
    c_table = capacitance(level, charge)
    lowest = level.min() if floor is None else floor
    if level.max() < path.vdd - 0.005 or level.min() > lowest:
        raise ValueError(f"discharge: the charge table spans {level.min():.3f} to {level.max():.3f} V")
    if np.any(c_table[(level >= lowest) & (level <= path.vdd)] <= 0):
        raise ValueError("discharge: capacitance not positive over the swing")

    rate = np.gradient(wordline, path.time)

    def slope(t, v):
        drive = np.interp(t, path.time, wordline)
        pushed = 0.0 if coupled is None else np.interp(drive, path.coupling_level, coupled) * np.interp(t, path.time, rate)
        return [(pushed - scale * current(drive, v[0])) / np.interp(v[0], level, c_table)]

    events = []
    if floor is not None:
        def reached(t, v):
            return v[0] - floor
        reached.terminal = True
        reached.direction = -1
        events.append(reached)
    end = path.time[-1] if stop is None else stop
    if end > path.time[-1]:
        raise ValueError("discharge: the wordline waveform ends before the read does")
    result = integrate.solve_ivp(slope, (start_time(path), end), [path.vdd], max_step=STEP,
                                 events=events, rtol=1e-8, atol=1e-9)
    if not result.success or result.y[0].min() < level.min():
        raise ValueError("discharge: the bitline left its charge table")
    return result


def start_time(path):
    """Both bitlines stand still until a wordline leaves ground, so the
    integration starts just before the first one does."""
    moving = np.nonzero((path.wordline > WORDLINE_START * path.vdd) |
                        (path.replica_wl > WORDLINE_START * path.vdd))[0]
    if not moving.size:
        raise ValueError("discharge: no wordline rises")
    return float(max(path.time[0], path.time[moving[0]] - LEAD))


def replica_trip(path):
    """Time at which RBL reaches the SE buffer's threshold."""
    result = discharge(path, path.level_rbl, path.charge_rbl, path.replica, path.replica_wl,
                       path.replica_scale, floor=path.vtrip, coupled=path.coupling)
    if not result.t_events[0].size:
        raise ValueError("replica: RBL never reaches the SE buffer's threshold")
    return float(result.t_events[0][0])


def replica_waveform(path, after=0.6e-9, points=240):
    """RBL against time from the wordline edge to AFTER past the trip."""
    trip = replica_trip(path)
    stop = min(trip + after, path.time[-1])
    result = discharge(path, path.level_rbl, path.charge_rbl, path.replica, path.replica_wl,
                       path.replica_scale, stop=stop, coupled=path.coupling)
    time = np.linspace(trip - after / 2, stop, points)
    return time, np.interp(time, result.t, result.y[0])


def replica_slope(path):
    """dV/dt of RBL as it crosses the threshold (V/s, positive)."""
    trip = replica_trip(path)
    drive = np.interp(trip, path.time, path.replica_wl)
    c_table = capacitance(path.level_rbl, path.charge_rbl)
    return path.replica_scale * path.replica(drive, path.vtrip) / np.interp(path.vtrip, path.level_rbl, c_table)


def crossing(path, waveform):
    """First rise of a wordline through VDD/2 (s)."""
    above = np.nonzero(waveform >= path.vdd / 2)[0]
    if not above.size or above[0] == 0:
        raise ValueError("crossing: the wordline does not rise through VDD/2")
    k = above[0]
    return float(np.interp(path.vdd / 2, waveform[k - 1:k + 1], path.time[k - 1:k + 1]))


# ------------------------------------------------------------------------------
# Differential at SE
# ------------------------------------------------------------------------------

def differential(path):
    """The read bitline falls from the wordline edge until SE, which comes
    t_SE after RBL reaches the threshold. Both bitlines are driven by their
    cells' currents as their wordlines rise, so the wordline edge, which
    delays the replica trip, delays the read bitline alike."""
    sense = replica_trip(path) + path.t_se
    result = discharge(path, path.level_bl, path.charge_bl, path.cell, path.wordline, path.cell_scale,
                       stop=sense, coupled=path.coupling_read)
    return float(reference_level(path, sense) - result.y[0][-1])


def reference_level(path, moment):
    """The other bitline of the pair carries no current and rises by the
    charge that the wordline pushes onto it, Q_c(V_WL) / C_BL."""
    drive = np.interp(moment, path.time, path.wordline)
    levels = np.linspace(0.0, drive, 200)
    pushed = np.trapezoid(np.interp(levels, path.coupling_level, path.coupling_reference), levels)
    return path.vdd + pushed / mean_capacitance(path.level_bl, path.charge_bl, path.vdd, path.vdd - 0.1)


def differential_first_order(path):
    """dV_SE = (C_RBL / C_BL) (VDD - Vtrip) / k + (I_cell / C_BL) t_SE, with
    step wordlines, C_BL over its own swing and I_cell at a bitline at VDD."""
    c_rbl = mean_capacitance(path.level_rbl, path.charge_rbl, path.vdd, path.vtrip)
    i_cell = path.cell(path.vdd, path.vdd)
    swing = 0.2
    for _ in range(20):
        c_bl = mean_capacitance(path.level_bl, path.charge_bl, path.vdd, path.vdd - swing)
        swing = c_rbl / c_bl * (path.vdd - path.vtrip) / path.k + i_cell / c_bl * path.t_se
    return float(swing)


# ------------------------------------------------------------------------------
# Read failure per bit
# ------------------------------------------------------------------------------

def sensitivity(path, field, step=0.01):
    """d(differential) / d(ln scale) of one current, by a central difference."""
    up = differential(replace(path, **{field: 1 + step}))
    down = differential(replace(path, **{field: 1 - step}))
    return (up - down) / (2 * step)


def differential_sigma(path, spread):
    """The read cell's current, the mean of the k replica cells' currents
    (1/sqrt(k) of one cell's spread) and the amplifier offset, in quadrature."""
    cell_term = sensitivity(path, "cell_scale") * spread.cell_relative
    replica_term = sensitivity(path, "replica_scale") * spread.cell_relative / np.sqrt(path.k)
    return float(np.sqrt(cell_term**2 + replica_term**2 + spread.offset**2))


def failure_probability(swing, sigma):
    """P(differential + error < 0) for a Gaussian error, as (P, log10 P)."""
    if sigma <= 0:
        raise ValueError("failure probability: sigma must be positive")
    log_p = stats.norm.logsf(swing / sigma)
    return float(np.exp(log_p)), float(log_p / np.log(10))


def worst(values):
    """The smallest differential of the columns read."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("worst: no differential, or one that is not a number")
    return float(values.min())


def error_percent(model, simulated):
    if simulated <= 0:
        raise ValueError("model error: the simulated differential is not positive")
    return abs(model - simulated) / simulated * 100
