# ------------------------------------------------------------------------------
# test_model.py: read-path model and its simulation outputs
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import rt_model  # noqa: E402
import spice  # noqa: E402

VDD      = 1.8
C_BL     = 30e-15
C_RBL    = 40e-15
I_CELL   = 60e-6
VTRIP    = 1.0
T_SE     = 100e-12
K        = 16
EDGE     = 1e-9
LEVELS   = np.linspace(0.0, VDD, 181)
TIME     = np.linspace(0.0, 2e-9, 4001)

# (C_RBL / C_BL) (VDD - Vtrip) / k + (I_cell / C_BL) t_SE
DV_LINEAR = C_RBL / C_BL * (VDD - VTRIP) / K + I_CELL / C_BL * T_SE


def step(at):
    """A wordline that jumps to VDD at AT, over one time step."""
    return np.where(TIME >= at - 1e-15, VDD, 0.0)


def current(scale, cell_slope=0.0):
    """Current only while the wordline is above VDD/2. CELL_SLOPE lowers it
    by that share for each volt that the bitline falls."""
    grid = np.outer(LEVELS > VDD / 2, scale * (1 - cell_slope * (VDD - LEVELS)))
    return rt_model.Current(wordline=LEVELS, bitline=LEVELS, current=grid)


def linear_path(t_skew=0.0, cell_slope=0.0, coupling=0.0):
    """Constant capacitances and currents and step wordlines, so the model
    has a closed form."""
    return rt_model.ReadPath(vdd=VDD,
                             level_bl=LEVELS, charge_bl=C_BL * LEVELS,
                             level_rbl=LEVELS, charge_rbl=C_RBL * LEVELS,
                             cell=current(I_CELL, cell_slope), replica=current(K * I_CELL),
                             time=TIME, wordline=step(EDGE), replica_wl=step(EDGE + t_skew),
                             coupling_level=LEVELS, coupling=np.full_like(LEVELS, coupling),
                             coupling_read=np.zeros_like(LEVELS), coupling_reference=np.zeros_like(LEVELS),
                             vtrip=VTRIP, t_se=T_SE, k=K)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_differential_has_the_closed_form():
    assert rt_model.differential(linear_path()) == pytest.approx(DV_LINEAR, rel=2e-3)
    assert rt_model.differential_first_order(linear_path()) == pytest.approx(DV_LINEAR, rel=1e-4)


def test_replica_trip_is_charge_over_current_after_the_edge():
    expected = EDGE + C_RBL * (VDD - VTRIP) / (K * I_CELL)
    assert rt_model.replica_trip(linear_path()) == pytest.approx(expected, abs=1e-12)


def test_replica_slope_at_the_threshold():
    assert rt_model.replica_slope(linear_path()) == pytest.approx(K * I_CELL / C_RBL, rel=1e-3)


def test_wordline_crossing():
    assert rt_model.crossing(linear_path(), step(EDGE)) == pytest.approx(EDGE, abs=1e-12)


def test_late_replica_wordline_adds_bitline_swing():
    skew = 20e-12
    later = rt_model.differential(linear_path(t_skew=skew))
    earlier = rt_model.differential(linear_path(t_skew=-skew))
    assert later - DV_LINEAR == pytest.approx(I_CELL / C_BL * skew, rel=2e-2)
    assert DV_LINEAR - earlier == pytest.approx(I_CELL / C_BL * skew, rel=2e-2)


def test_falling_cell_current_gives_less_swing():
    # dV/dt = -I0 (1 - s (VDD - V)) / C, so the swing is (1 - exp(-s I0 t / C)) / s
    slope = 0.5
    sensing = C_RBL * (VDD - VTRIP) / (K * I_CELL) + T_SE
    expected = (1 - np.exp(-slope * I_CELL * sensing / C_BL)) / slope
    assert rt_model.differential(linear_path(cell_slope=slope)) == pytest.approx(expected, rel=1e-3)


def test_rwl_coupling_lifts_rbl_by_its_share_of_the_charge():
    # no replica current and a 200 ps RWL ramp: RBL ends C_c VDD / C_RBL above VDD
    coupling = 8e-15
    path = linear_path(coupling=coupling)
    path.replica = current(0.0)
    path.replica_wl = np.clip((TIME - EDGE) / 200e-12, 0, 1) * VDD
    result = rt_model.discharge(path, path.level_rbl, path.charge_rbl, path.replica, path.replica_wl,
                                1.0, stop=EDGE + 400e-12, coupled=path.coupling)
    assert result.y[0][-1] - VDD == pytest.approx(coupling * VDD / C_RBL, rel=2e-2)


def test_rwl_coupling_delays_the_replica_trip():
    coupled = rt_model.replica_trip(linear_path(coupling=8e-15))
    plain = rt_model.replica_trip(linear_path())
    assert coupled > plain


def test_reference_bitline_rises_by_its_coupled_charge():
    path = linear_path()
    path.coupling_reference = np.full_like(LEVELS, 0.3e-15)
    lift = 0.3e-15 * VDD / C_BL
    assert rt_model.reference_level(path, EDGE + 100e-12) == pytest.approx(VDD + lift, rel=1e-4)
    assert rt_model.differential(path) == pytest.approx(DV_LINEAR + lift, rel=2e-3)


def test_failure_probability_at_three_sigma():
    probability, log_probability = rt_model.failure_probability(0.3, 0.1)
    assert probability == pytest.approx(1.3499e-3, rel=1e-3)
    assert log_probability == pytest.approx(np.log10(1.3499e-3), abs=1e-3)


def test_failure_probability_below_what_float_reaches_directly():
    probability, log_probability = rt_model.failure_probability(0.3, 0.01)
    assert log_probability == pytest.approx(-197.0, abs=1.0)
    assert probability < 1e-150


def test_sigma_adds_cell_replica_and_offset_in_quadrature():
    # The read cell scales the whole swing. A stronger replica shortens the
    # replica time, C_RBL (VDD - Vtrip) / (k I), in proportion.
    path = linear_path()
    replica_part = I_CELL / C_BL * C_RBL * (VDD - VTRIP) / (K * I_CELL)
    spread = rt_model.Spread(cell_relative=0.02, offset=0.007)
    expected = np.sqrt((DV_LINEAR * 0.02)**2 + (replica_part * 0.02 / np.sqrt(K))**2 + 0.007**2)
    assert rt_model.differential_sigma(path, spread) == pytest.approx(expected, rel=1e-2)


def test_sensitivity_signs():
    path = linear_path()
    assert rt_model.sensitivity(path, "cell_scale") > 0
    assert rt_model.sensitivity(path, "replica_scale") < 0


# ------------------------------------------------------------------------------
# Worst pick and the agreement figure
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[0.30, 0.21, 0.25], [0.25, 0.21, 0.30], [0.21, 0.30, 0.25]])
def test_worst_is_the_smallest_differential_in_any_order(values):
    assert rt_model.worst(values) == pytest.approx(0.21)


def test_worst_keeps_a_wrong_read():
    assert rt_model.worst([0.2, -0.05]) == pytest.approx(-0.05)
    assert rt_model.worst([-0.05, 0.2]) == pytest.approx(-0.05)


def test_error_is_against_the_transistors_and_unsigned():
    assert rt_model.error_percent(0.22, 0.20) == pytest.approx(10.0)
    assert rt_model.error_percent(0.18, 0.20) == pytest.approx(10.0)
    assert rt_model.error_percent(0.20, 0.22) == pytest.approx(100 / 11)


@pytest.mark.parametrize("values", [[], [0.2, float("nan")]])
def test_worst_of_nothing_fails(values):
    with pytest.raises(ValueError):
        rt_model.worst(values)


def test_error_against_a_wrong_read_fails():
    with pytest.raises(ValueError):
        rt_model.error_percent(0.2, -0.01)


# ------------------------------------------------------------------------------
# Missing or garbled simulation output
# ------------------------------------------------------------------------------

def test_table_that_was_not_written_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.table(tmp_path / "cell_current.txt")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "cell_current.txt"
    path.write_text(" 0.0 1e-6\n 0.1 2e-6\n 0.2 garbled\n 0.3 4e-6\n")
    with pytest.raises(spice.SimulationError):
        spice.table(path)


def test_short_row_fails(tmp_path):
    path = tmp_path / "bitline.txt"
    path.write_text(" 0.0 1.8\n 1e-12 1.79\n 2e-12\n 3e-12 1.77\n")
    with pytest.raises(spice.SimulationError):
        spice.table(path)


def test_figure_that_is_not_a_number_fails():
    with pytest.raises(spice.SimulationError):
        spice.figures("vtrip_mv = 1016.4\nt_se_ps = nan\n")


def test_missing_or_repeated_figure_fails():
    found = spice.figures("vtrip_mv = 1016.4\nt_se_ps = 120\nt_se_ps = 121\n")
    assert spice.one(found, "vtrip_mv") == pytest.approx(1016.4)
    with pytest.raises(spice.SimulationError):
        spice.one(found, "t_skew_ps")
    with pytest.raises(spice.SimulationError):
        spice.one(found, "t_se_ps")


def test_tables_short_of_the_swing_fail():
    path = linear_path()
    path.level_rbl, path.charge_rbl = LEVELS[LEVELS > 1.2], C_RBL * LEVELS[LEVELS > 1.2]
    with pytest.raises(ValueError):
        rt_model.replica_trip(path)


def test_replica_that_never_trips_fails():
    path = linear_path()
    path.replica_wl = np.zeros_like(TIME)
    with pytest.raises(ValueError):
        rt_model.replica_trip(path)


def test_current_grid_of_the_wrong_size_fails():
    with pytest.raises(ValueError):
        rt_model.Current(wordline=LEVELS, bitline=LEVELS[:-1], current=np.zeros((181, 181)))


def test_deck_with_a_placeholder_left_fails():
    with pytest.raises(spice.SimulationError):
        spice.fill("x @HEADER@ @NETLIST@", {"HEADER": "h.spice"})


def test_ngspice_error_fails_the_run(tmp_path):
    deck = "broken deck\nv1 a 0 1\nr1 a 0 nosuchvalue\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path, "broken")
