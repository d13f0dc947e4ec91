#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_bench.py: model parameters from block runs, model against transistors
# ------------------------------------------------------------------------------

import os
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import rt_model  # noqa: E402
import spice  # noqa: E402
import write_decks  # noqa: E402

DECKS = ROOT / "model" / "decks"

# measuring currents and their run lengths
CURRENT_START   = 2e-9
CURRENT_RAMP    = 20e-12
BITLINE_CURRENT = 50e-6
BITLINE_STOP    = "3.2n"
REPLICA_CURRENT = 100e-6
REPLICA_STOP    = "3.2n"

# RWL ramps of the coupling run, 0 to VDD (s)
COUPLING_RAMPS = (100e-12, 400e-12)

# wordline levels of the replica column's current table, which is its
# slowest block run
REPLICA_WL_STEPS = 36

# the replica bitline's fall, as the model gives it, replayed into the SE buffer
SE_RAMP_START = 2e-9

# mismatch samples, each with its own fixed seed
CELL_SAMPLES      = 100
CELL_SEED         = 101
AMPLIFIER_SAMPLES = 30
AMPLIFIER_SEED    = 202
OFFSET_BRACKET    = 0.04
OFFSET_STEPS      = 9


# ------------------------------------------------------------------------------
# Deck text
# ------------------------------------------------------------------------------

def template(name):
    return (DECKS / f"{name}.sp").read_text()


def bench_deck(name, header, netlist):
    """A plain deck of benches/, with the corner's models and cells, which
    the sign-off tool supplies to a deck bench by itself."""
    text = (ROOT / "benches" / f"{name}.sp").read_text().replace("../spice/", f"{ROOT}/spice/")
    title, _, body = text.partition("\n")
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def column_probe():
    """rt_column with BL and BLB added to its ports, as rt_column_probe."""
    lines = (ROOT / "spice" / "rt_column.spice").read_text().splitlines()
    start = next(number for number, line in enumerate(lines) if line.lower().startswith(".subckt rt_column"))
    end = start
    while end + 1 < len(lines) and lines[end + 1].startswith("+"):
        end += 1
    body = lines[start:]
    body[0] = body[0].replace("rt_column", "rt_column_probe", 1)
    body[end - start] += " BL BLB"
    text = "\n".join(body)
    if ".ends rt_column" not in text:
        raise spice.SimulationError("spice/rt_column.spice: no .ends rt_column")
    return text.replace(".ends rt_column", ".ends rt_column_probe")


def cell_samples():
    cells = []
    prints = []
    for number in range(CELL_SAMPLES):
        cells += [f"vb{number} b{number} 0 {{vdd}}",
                  f"x{number} b{number} vdd wl vdd 0 rt_bitcell",
                  f".nodeset v(x{number}.q)=0 v(x{number}.qb)={{vdd}}"]
        prints += [f"let sample = -i(vb{number})", 'echo "icell = $&sample"']
    return "\n".join(cells), "\n".join(prints)


def amplifier_samples(capacitance):
    lines = []
    for number in range(AMPLIFIER_SAMPLES):
        lines += [f".param dv{number} = 0",
                  f"vbl{number}  bls{number}  0 pwl(0 {{vdd}} 1.5n {{vdd}} 2n {{vdd - max(-dv{number}, 0)}})",
                  f"vblb{number} blbs{number} 0 pwl(0 {{vdd}} 1.5n {{vdd}} 2n {{vdd - max(dv{number}, 0)}})",
                  f"rbl{number}  bls{number}  bl{number}  20k",
                  f"rblb{number} blbs{number} blb{number} 20k",
                  f"cbl{number}  bl{number}  0 {capacitance:.4g}",
                  f"cblb{number} blb{number} 0 {capacitance:.4g}",
                  f"xpch{number} bl{number} blb{number} pch_b vdd rt_precharge",
                  f"xbse{number} sein 0 0 vdd vdd se{number} sky130_fd_sc_hd__buf_2",
                  f"cse{number} se{number} 0 60f",
                  f"xsa{number} bl{number} blb{number} se{number} sao{number} saob{number} vdd 0 rt_sense",
                  f"xol{number} sao{number} saob{number} q{number} vdd 0 rt_output_latch",
                  f"cq{number} q{number} 0 10f",
                  ""]
    return "\n".join(lines)


def offset_search():
    """Bisection of every amplifier at once, in one run, so that each keeps
    its own mismatch draw. Q high means that BL was read as the higher side."""
    samples = range(AMPLIFIER_SAMPLES)
    lines = []

    def transient():
        return ["reset", "tran 5p 7n 0 20p"]

    def decide(number):
        return [f"let level = v(q{number})[length(v(q{number})) - 1] / vecmax(v(vdd))",
                f"set q{number} = $&level"]

    # bracket check at both ends
    lines += [f"set low{number} = {-OFFSET_BRACKET}" for number in samples]
    lines += [f"set high{number} = {OFFSET_BRACKET}" for number in samples]
    lines.append("let bracket = 1")
    for end, want_high in ((-OFFSET_BRACKET, False), (OFFSET_BRACKET, True)):
        lines += [f"alterparam dv{number} = {end}" for number in samples]
        lines += transient()
        for number in samples:
            lines += decide(number)
            lines += [f"if $q{number} {'lt' if want_high else 'gt'} 0.5", "  let bracket = 0", "end"]
        lines.append("destroy all")

    # bisection
    lines += ["if bracket", "  let step = 0", f"  while step lt {OFFSET_STEPS}"]
    for number in samples:
        lines += [f"    let middle = ($low{number} + $high{number}) / 2",
                  f"    set middle{number} = $&middle",
                  f"    alterparam dv{number} = $middle{number}"]
    lines += ["    " + line for line in transient()]
    for number in samples:
        lines += ["    " + line for line in decide(number)]
        lines += [f"    if $q{number} gt 0.5",
                  f"      set high{number} = $middle{number}",
                  "    else",
                  f"      set low{number} = $middle{number}",
                  "    end"]
    lines += ["    destroy all", "    let step = step + 1", "  end"]
    for number in samples:
        lines += [f"  let vos = ($low{number} + $high{number}) / 2 * 1e3", '  echo "vos = $&vos"']
    lines += ["else", '  echo "offset search: an amplifier does not flip within the bracket"', "end"]
    return "\n".join(lines)


def read_deck(header, netlist):
    """Timed reads of words a and b of the whole macro, stored at power-up,
    measured as the rw bench measures."""
    cycles = write_decks.model_cycles()
    first, second = write_decks.RW_WORDS
    stored = {first: write_decks.RW_DATA, second: write_decks.RW_DATA ^ write_decks.FULL}
    text = ["model_read: one read of the whole macro",
            f".include {header}",
            f".include {netlist}",
            f".include {ROOT}/spice/rt_column.spice",
            f".include {ROOT}/spice/rt_decoder.spice",
            f".include {ROOT}/spice/rt16x16.spice",
            ""]
    text += write_decks.macro() + [""] + write_decks.drivers(cycles) + [""]
    text += write_decks.initial_state(stored) + [""] + write_decks.time_grid(cycles) + [""]
    control = write_decks.rw_control(cycles)
    control.insert(1, "set num_threads=1")
    text += control + [".end"]
    return "\n".join(text) + "\n"


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------

def charge_table(path, current):
    """Level and charge of a node discharged from 2 ns by a current that
    ramps to CURRENT in 20 ps: Q(t) = -integral of i dt."""
    time, level = spice.table(path)
    drawn = current * np.clip((time - CURRENT_START) / CURRENT_RAMP, 0, 1)
    charge = -np.concatenate(([0.0], np.cumsum((drawn[1:] + drawn[:-1]) / 2 * np.diff(time))))
    flowing = time >= CURRENT_START
    return spice.rising(level[flowing], charge[flowing])


def current_table(path):
    """A nested DC sweep (bitline inner, wordline outer) as a Current grid."""
    bitline, current, _, wordline = spice.table(path, columns=4)
    levels_wl = np.unique(np.round(wordline, 6))
    levels_bl = np.unique(np.round(bitline, 6))
    if len(levels_wl) * len(levels_bl) != len(current):
        raise spice.SimulationError(f"{Path(path).name}: {len(current)} points are not a full grid")
    order = np.lexsort((bitline, wordline))
    grid = current[order].reshape(len(levels_wl), len(levels_bl))
    return rt_model.Current(wordline=levels_wl, bitline=levels_bl, current=grid)


def coupling_table(folder, vdd, prefix, column=1, columns=4):
    """C_c(V_WL) = (i_slow - i_fast) / (slope_fast - slope_slow), at the
    wordline levels of the ramps, where i is the current that the bitline's
    source delivers (COLUMN of the wrdata file, whose last is the wordline)."""
    currents = []
    for speed in ("fast", "slow"):
        data = spice.table(folder / f"{prefix}_{speed}.txt", columns=columns)
        time, current, wordline = data[0], data[column], data[-1]
        rising_part = (time > 1e-9) & (wordline < 0.98 * vdd)
        currents.append(spice.rising(wordline[rising_part], current[rising_part]))
    level = np.linspace(0.02 * vdd, 0.95 * vdd, 60)
    fast, slow = (np.interp(level, *pair) for pair in currents)
    slopes = [vdd / ramp for ramp in COUPLING_RAMPS]
    return level, (slow - fast) / (slopes[0] - slopes[1])


def measure(folder, header, netlist, vdd):
    common = {"HEADER": header, "NETLIST": netlist, "VDD": f"{vdd:g}", "ROOT": ROOT}
    found = {}

    # read current of one cell and of the replica column over bitline and wordline
    spice.run(spice.fill(template("cell_current"), common | {"OUT": "cell_current.txt"}), folder, "cell_current")
    found["cell"] = current_table(folder / "cell_current.txt")
    spice.run(spice.fill(template("replica_current"), common | {"OUT": "replica_current.txt",
                                                               "WL_STEP": f"{vdd / REPLICA_WL_STEPS:.6g}"}),
              folder, "replica_current")
    found["replica"] = current_table(folder / "replica_current.txt")
    for name in ("cell", "replica"):
        table = found[name]
        if min(table.wordline[-1], table.bitline[-1]) < vdd - 0.001:
            raise spice.SimulationError(f"{name} current table stops short of VDD")

    # RWL coupling onto RBL, by the current difference of a fast and a slow ramp
    spice.run(spice.fill(template("replica_coupling"), common | {
        "FAST": f"{COUPLING_RAMPS[0]:g}", "SLOW": f"{COUPLING_RAMPS[1]:g}",
        "FAST_OUT": "replica_fast.txt", "SLOW_OUT": "replica_slow.txt"}), folder, "replica_coupling")
    found["coupling_level"], found["coupling"] = coupling_table(folder, vdd, "replica")
    spice.run(spice.fill(template("cell_coupling"), common | {
        "FAST": f"{COUPLING_RAMPS[0]:g}", "SLOW": f"{COUPLING_RAMPS[1]:g}",
        "FAST_OUT": "cell_fast.txt", "SLOW_OUT": "cell_slow.txt"}), folder, "cell_coupling")
    _, found["coupling_read"] = coupling_table(folder, vdd, "cell", column=1, columns=6)
    _, found["coupling_reference"] = coupling_table(folder, vdd, "cell", column=3, columns=6)

    # cell current spread
    cells, prints = cell_samples()
    log = spice.run(spice.fill(template("cell_mismatch"), common | {"CELLS": cells, "PRINTS": prints,
                                                                   "SEED": CELL_SEED}),
                    folder, "cell_mismatch")
    samples = np.array(spice.figures(log).get("icell", []))
    if len(samples) != CELL_SAMPLES:
        raise spice.SimulationError(f"cell_mismatch: {len(samples)} of {CELL_SAMPLES} cell currents")
    found["cell_samples"] = samples

    # data and replica bitline charge
    spice.run(spice.fill(template("bitline_cap"), common | {"COLUMN": column_probe(), "OUT": "bitline.txt",
                                                            "CURRENT": f"{BITLINE_CURRENT:g}",
                                                            "STOP": BITLINE_STOP}),
              folder, "bitline_cap")
    found["level_bl"], found["charge_bl"] = charge_table(folder / "bitline.txt", BITLINE_CURRENT)
    spice.run(spice.fill(template("replica_cap"), common | {"OUT": "replica.txt", "CURRENT": f"{REPLICA_CURRENT:g}",
                                                            "STOP": REPLICA_STOP}),
              folder, "replica_cap")
    found["level_rbl"], found["charge_rbl"] = charge_table(folder / "replica.txt", REPLICA_CURRENT)

    # wordline waveforms of a read that follows another address
    log = spice.run(bench_deck("wordline_skew", header, netlist), folder, "wordline_skew")
    found["t_skew"] = spice.one(spice.figures(log), "t_skew_ps") * 1e-12
    time, found["wordline"], _, found["replica_wl"] = spice.table(folder / "wordlines.txt", columns=4)
    found["time"] = time

    # SE buffer threshold, then its delay on the model's own RBL fall
    log = spice.run(spice.fill(template("se_threshold"), common), folder, "se_threshold")
    found["vtrip"] = spice.one(spice.figures(log), "vtrip_mv") / 1e3
    path = read_path(found, vdd, t_se=0.0)
    found["replica_slope"] = rt_model.replica_slope(path)
    time, level = rt_model.replica_waveform(path)
    start = SE_RAMP_START - time[0]
    points = " ".join(f"{(moment + start) * 1e9:.4f}n {value:.4f}" for moment, value in zip(time, level))
    log = spice.run(spice.fill(template("se_delay"), common | {"RBL": f"0 {vdd:g} {points}",
                                                               "VTRIP": f"{found['vtrip']:.5f}"}),
                    folder, "se_delay")
    found["t_se"] = spice.one(spice.figures(log), "t_se_ps") * 1e-12

    # amplifier offset spread
    c_bl = rt_model.mean_capacitance(found["level_bl"], found["charge_bl"], vdd, vdd - 0.3)
    log = spice.run(spice.fill(template("offset_mc"), common | {"AMPLIFIERS": amplifier_samples(c_bl),
                                                               "SEARCH": offset_search(),
                                                               "SEED": AMPLIFIER_SEED}),
                    folder, "offset_mc")
    offsets = np.array(spice.figures(log).get("vos", []))
    if len(offsets) != AMPLIFIER_SAMPLES:
        raise spice.SimulationError(f"offset_mc: {len(offsets)} of {AMPLIFIER_SAMPLES} offsets")
    found["offsets"] = offsets / 1e3

    # the transistors: timed reads of the whole macro
    log = spice.run(read_deck(header, netlist), folder, "model_read")
    figures = spice.figures(log)
    found["dv_columns"] = np.array(figures.get("dv_se", [])) / 1e3
    found["t_wl_se"] = np.array(figures.get("t_wl_se", [])) * 1e-12
    reads = sum(cycle.get("timed", False) for cycle in write_decks.model_cycles())
    if len(found["dv_columns"]) != write_decks.BITS * reads or len(found["t_wl_se"]) != reads:
        raise spice.SimulationError(f"model_read: {len(found['dv_columns'])} column reads and "
                                    f"{len(found['t_wl_se'])} wordline times for {reads} reads")
    return found


def read_path(found, vdd, t_se):
    return rt_model.ReadPath(vdd=vdd,
                             level_bl=found["level_bl"], charge_bl=found["charge_bl"],
                             level_rbl=found["level_rbl"], charge_rbl=found["charge_rbl"],
                             cell=found["cell"], replica=found["replica"],
                             time=found["time"], wordline=found["wordline"], replica_wl=found["replica_wl"],
                             coupling_level=found["coupling_level"], coupling=found["coupling"],
                             coupling_read=found["coupling_read"],
                             coupling_reference=found["coupling_reference"],
                             vtrip=found["vtrip"], t_se=t_se)


# ------------------------------------------------------------------------------
# Model against transistors
# ------------------------------------------------------------------------------

def evaluate(found, vdd):
    path = read_path(found, vdd, t_se=found["t_se"])
    samples = found["cell_samples"]
    spread = rt_model.Spread(cell_relative=float(np.std(samples, ddof=1) / np.mean(samples)),
                             offset=float(np.std(found["offsets"], ddof=1)))

    dv_model = rt_model.differential(path)
    dv_sim = rt_model.worst(found["dv_columns"])
    sigma = rt_model.differential_sigma(path, spread)
    _, log_probability = rt_model.failure_probability(dv_model, sigma)
    t_wordline = rt_model.crossing(path, path.wordline)
    t_sense = rt_model.replica_trip(path) + path.t_se
    return {
        "i_cell_ua":       path.cell(vdd, vdd) * 1e6,
        "c_bl_ff":         rt_model.mean_capacitance(path.level_bl, path.charge_bl, vdd, vdd - dv_model) * 1e15,
        "c_rbl_ff":        rt_model.mean_capacitance(path.level_rbl, path.charge_rbl, vdd, path.vtrip) * 1e15,
        "vtrip_mv":        path.vtrip * 1e3,
        "c_rwl_rbl_ff":    float(np.interp(vdd / 2, path.coupling_level, path.coupling)) * 1e15,
        "c_wl_bl_ff":      float(np.interp(vdd / 2, path.coupling_level, path.coupling_read)) * 1e15,
        "rbl_slope_v_ns":  found["replica_slope"] * 1e-9,
        "t_se_ps":         path.t_se * 1e12,
        "t_skew_ps":       found["t_skew"] * 1e12,
        "t_wl_se_model_ps": (t_sense - t_wordline) * 1e12,
        "t_wl_se_sim_ps":  float(np.mean(found["t_wl_se"])) * 1e12,
        "sigma_icell_pct": spread.cell_relative * 100,
        "sigma_os_mv":     spread.offset * 1e3,
        "dv_first_order":  rt_model.differential_first_order(path) * 1e3,
        "dv_model":        dv_model * 1e3,
        "dv_sim":          dv_sim * 1e3,
        "dv_error":        rt_model.error_percent(dv_model, dv_sim),
        "sigma_dv_mv":     sigma * 1e3,
        "p_fail_log10":    log_probability,
    }


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not (header and netlist and vdd):
        print("model: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="model_"))
    folder.mkdir(parents=True, exist_ok=True)

    try:
        found = measure(folder, header, netlist, float(vdd))
        result = evaluate(found, float(vdd))
    except (spice.SimulationError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
