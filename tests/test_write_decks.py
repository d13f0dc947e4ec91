# ------------------------------------------------------------------------------
# test_write_decks.py: sequences and measurements of the whole-macro decks
# ------------------------------------------------------------------------------

import itertools
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import write_decks as wd  # noqa: E402

VDD            = 1.8
I_COLUMN       = 100e-6
DELAY_NS       = 1.5
SE_DELAY_NS    = 1.0
WL_DELAY_NS    = 0.8
SPLIT_START_NS = 0.85
SPLIT_END_NS   = 2.8
SLOWEST_BIT    = 12
BIT_SPREAD_NS  = 0.03
GLITCH_V       = 0.5
SENSE_SHARE    = 0.6
RBL_OVER_V     = 0.12
RBL_UNDER_V    = -0.25
FIGURE         = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def figures(text):
    """Every `name = number` line, as {name: [values in order]}."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        found.setdefault(match.group(1), []).append(value)
    return found


def error_lines(text):
    return [line for line in text.splitlines() if re.match(r"\s*error\b", line, re.IGNORECASE)]


def run_ngspice(folder, text):
    userinit = folder / "userinit"
    userinit.mkdir()
    (userinit / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(userinit))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    return result.stdout + result.stderr


def assert_clean(folder, log):
    """No ngspice error, and no stray file, which is what a `<` or `>` read as
    a redirection in a control line leaves behind."""
    assert error_lines(log) == []
    assert sorted(path.name for path in folder.iterdir()) == ["deck.sp", "userinit"]


def reads_of(cycles):
    return [number for number, cycle in enumerate(cycles) if cycle["op"] == "read"]


def short_func_cycles():
    """A few cycles of the func pattern: writes before the first read, an
    untimed first read, writes between reads, a read that changes nothing and
    two timed reads."""
    first, second = wd.CHECKERBOARD
    return [wd.idle(), wd.write(0, first), wd.write(1, second), wd.read(0, first),
            wd.write(0, second), wd.read(1, second, timed=True), wd.read(0, second),
            wd.write(1, first), wd.read(1, first, timed=True), wd.idle()]


# ------------------------------------------------------------------------------
# Sequences
# ------------------------------------------------------------------------------

def test_func_counts():
    cycles = wd.func_cycles()
    writes = [cycle for cycle in cycles if cycle["op"] == "write"]
    reads = [cycle for cycle in cycles if cycle["op"] == "read"]
    assert len(writes) == 32 and len(reads) == 32
    assert {cycle["address"] for cycle in writes} == set(range(wd.WORDS))
    assert {cycle["address"] for cycle in reads} == set(range(wd.WORDS))


@pytest.mark.parametrize("make", [wd.func_cycles, wd.rw_cycles])
def test_timed_reads_switch_every_bit(make):
    cycles = make()
    reads = reads_of(cycles)
    timed = [number for number in reads if cycles[number]["timed"]]
    assert timed and reads[0] not in timed
    for number in timed:
        previous = cycles[max(read for read in reads if read < number)]
        assert previous["expect"] ^ cycles[number]["expect"] == wd.FULL


def decoders():
    """Row of each address: fault-free, one address bit ignored (stuck at 0
    or 1), or one bit tied to another."""
    maps = {"fault-free": lambda address: address}
    for bit in range(4):
        maps[f"a{bit} stuck at 0"] = lambda address, bit=bit: address & ~(1 << bit)
        maps[f"a{bit} stuck at 1"] = lambda address, bit=bit: address | 1 << bit
    for bit, other in itertools.permutations(range(4), 2):
        maps[f"a{bit} tied to a{other}"] = (
            lambda address, bit=bit, other=other:
            address & ~(1 << bit) | (address >> other & 1) << bit)
    return maps


def misreads(cycles, decode):
    """Reads whose word differs from the expect value, on a behavioural
    memory that powers up with every cell at 0."""
    rows = [0] * wd.WORDS
    wrong = 0
    for cycle in cycles:
        row = decode(cycle["address"])
        if cycle["op"] == "write":
            rows[row] = cycle["data"]
        elif cycle["op"] == "read":
            wrong += rows[row] != cycle["expect"]
    return wrong


@pytest.mark.parametrize("name", decoders())
def test_func_exposes_aliasing(name):
    decode = decoders()[name]
    wrong = misreads(wd.func_cycles(), decode)
    if name == "fault-free":
        assert wrong == 0
    else:
        assert len({decode(address) for address in range(wd.WORDS)}) < wd.WORDS
        assert wrong > 0


@pytest.mark.parametrize("make", [wd.rw_cycles, wd.standby_cycles, short_func_cycles])
def test_other_sequences_fault_free(make):
    assert misreads(make(), lambda address: address) == 0


def test_decks_leave_supply_to_corner():
    text = wd.deck("rw", "title", "about", wd.rw_cycles(), wd.rw_control)
    assert not [line for line in text.splitlines() if re.match(r"\.param\s+vdd\b", line, re.IGNORECASE)]


# ------------------------------------------------------------------------------
# Mock macro
# ------------------------------------------------------------------------------

BUFFER = """\
* behavioural kit buffer, the output follows the input
.subckt sky130_fd_sc_hd__buf_2 a vgnd vnb vpb vpwr x
efollow x 0 a 0 1
.ends
"""

COLUMN = f"""\
* mock column, bitlines copied from the top, sense nodes that follow them
* with SENSE_SHARE of their swing, and a constant supply load
.subckt mock_column bl_in blb_in vdd vss
ebl   bl   vss bl_in  vss 1
eblb  blb  vss blb_in vss 1
bsao  sao  vss v = {1 - SENSE_SHARE:g} * v(vdd, vss) + {SENSE_SHARE:g} * v(bl, vss)
bsaob saob vss v = {1 - SENSE_SHARE:g} * v(vdd, vss) + {SENSE_SHARE:g} * v(blb, vss)
iload vdd vss {I_COLUMN:g}
.ends
"""


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g}n {value:.6g}" for time, value in points) + ")"


def ramps(transitions, start):
    """Points of a level that changes at each (crossing time, level), with
    100 ps ramps centred on the crossing."""
    points = [(0.0, start)]
    level = start
    for time, value in sorted(transitions):
        if value != level:
            points += [(time - wd.EDGE_NS / 2, level), (time + wd.EDGE_NS / 2, value)]
            level = value
    return points


def split_of(column):
    """Bitline differential at the SE crossing, in V, different in each column."""
    return 0.04 + 0.01 * column


def q_points(cycles, bit, delays, wrong, glitches):
    transitions = []
    for number in reads_of(cycles):
        level = (cycles[number]["expect"] >> bit & 1) ^ ((number, bit) in wrong)
        delay = delays.get(number, DELAY_NS) - BIT_SPREAD_NS * abs(bit - SLOWEST_BIT)
        transitions.append((wd.edge(number) + delay, level * VDD))
    points = ramps(transitions, 0.0)

    # glitches in the middle of a cycle
    for number in (number for number, glitch_bit in glitches if glitch_bit == bit):
        middle = wd.edge(number) + wd.PERIOD_NS / 2
        base = [value for time, value in points if time < middle][-1]
        peak = base - GLITCH_V if base > VDD / 2 else base + GLITCH_V
        points += [(middle - 0.1, base), (middle, peak), (middle + 0.1, base)]
        points.sort()
    return points


def mock_macro(cycles, delays=None, wrong=(), glitches=(), flipped=(), charges=None,
               missing_q=(), with_se=True, wordline_delays=None, with_wordlines=True,
               deepest_first=False, wordline_ends=None, replica_dips=None, leftover=None):
    """delays: {cycle: access time in ns of the slowest bit}. wrong: (cycle,
    bit) read inverted. glitches: (cycle, bit) that moves by GLITCH_V
    mid-cycle. flipped: columns whose split has the wrong sign. charges:
    {cycle: pC drawn three quarters of a period after its edge}. wordline_delays: {cycle: ns from
    the edge to the selected wordline}. wordline_ends: {cycle: ns from the edge to
    its fall}. replica_dips: {cycle: lowest RBL in V}. deepest_first: column 0
    swings most. leftover: {cycle: V that BL stays below BLB until the split
    starts}."""
    leftover = leftover or {}
    delays = delays or {}
    wordline_delays = wordline_delays or {}
    wordline_ends = wordline_ends or {}
    replica_dips = replica_dips or {}
    reads = reads_of(cycles)
    lines = [BUFFER, COLUMN, "* mock macro",
             ".subckt rt16x16 clk ce we a0 a1 a2 a3",
             "+ " + " ".join(f"d{bit}" for bit in range(wd.BITS)),
             "+ " + " ".join(f"q{bit}" for bit in range(wd.BITS)) + " vdd vss"]

    # outputs
    for bit in range(wd.BITS):
        if bit not in missing_q:
            points = q_points(cycles, bit, delays, wrong, glitches)
            lines.append(f"vq{bit} q{bit} vss {pwl(points)}")

    # sense enable, cleared with the precharge
    if with_se:
        transitions = []
        for number in reads:
            transitions += [(wd.edge(number) + SE_DELAY_NS, VDD),
                            (wd.edge(number) + wd.PERIOD_NS * 0.6, 0.0)]
        lines.append(f"vse se vss {pwl(ramps(transitions, 0.0))}")

    # wordlines, high from their delay to the precharge
    if with_wordlines:
        for row in sorted({cycles[number]["address"] for number in reads}):
            transitions = []
            for number in (number for number in reads if cycles[number]["address"] == row):
                delay = wordline_delays.get(number, WL_DELAY_NS)
                end = wordline_ends.get(number, wd.PERIOD_NS * 0.6)
                transitions += [(wd.edge(number) + delay, VDD), (wd.edge(number) + end, 0.0)]
            lines.append(f"vwl{row} wl{row} vss {pwl(ramps(transitions, 0.0))}")

    # replica bitline, above VDD as its wordline rises and below ground as it falls
    points = [(0.0, VDD)]
    for number in reads:
        start = wd.edge(number)
        points += [(start + 0.7, VDD), (start + 0.8, VDD + RBL_OVER_V), (start + 0.9, VDD),
                   (start + 1.5, 0.0), (start + 2.0, replica_dips.get(number, RBL_UNDER_V)),
                   (start + 2.5, VDD)]
    lines.append(f"vrbl rbl vss {pwl(points)}")

    # bitlines, falling on the side of the cell node that stores 0
    for column in range(wd.BITS):
        split = split_of(wd.BITS - 1 - column if deepest_first else column)
        slope = split / (SE_DELAY_NS - SPLIT_START_NS)
        low = VDD - slope * (SPLIT_END_NS - SPLIT_START_NS)
        sides = {"bl": [(0.0, VDD)], "blb": [(0.0, VDD)]}
        for number in reads:
            bit = cycles[number]["expect"] >> column & 1
            falling = "blb" if bit ^ (column in flipped) else "bl"
            start = wd.edge(number)
            sides[falling] += [(start + SPLIT_START_NS, VDD), (start + SPLIT_END_NS, low),
                               (start + SPLIT_END_NS + 0.5, VDD)]
        for number, volts in leftover.items():
            start = wd.edge(number)
            sides["bl"] += [(start - 0.3, VDD), (start - 0.2, VDD - volts),
                            (start + SPLIT_START_NS - 0.02, VDD - volts), (start + SPLIT_START_NS, VDD)]
        for side, points in sides.items():
            points = sorted(dict(points).items())
            lines.append(f"v{side}{column} {side}{column} vss {pwl(points)}")
        lines.append(f"xcol{column} bl{column} blb{column} vdd vss mock_column")

    # charge pulses, 1 ns wide, late in the precharge phase
    if charges:
        points = [(0.0, 0.0)]
        for number, charge in sorted(charges.items()):
            start = wd.edge(number) + wd.PERIOD_NS * 0.75
            points += [(start, 0.0), (start + 0.1, charge * 1e-3),
                       (start + 1.0, charge * 1e-3), (start + 1.1, 0.0)]
        lines.append(f"ipulse vdd vss {pwl(points)}")
    lines.append(".ends rt16x16")
    return lines


def mock_deck(cycles, control, **faults):
    text = ["mock rt16x16 deck", ".param vdd=1.8", ""]
    text += mock_macro(cycles, **faults) + [""]
    text += wd.macro() + [""] + wd.drivers(cycles) + [""] + control(cycles) + [".end"]
    return "\n".join(text) + "\n"


# ------------------------------------------------------------------------------
# func
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(1.2, 1.9), (1.9, 1.2)])
def test_func_access_time(tmp_path, first, second):
    log = run_ngspice(tmp_path, mock_deck(short_func_cycles(), wd.func_control,
                                          delays={5: first, 8: second}))
    assert_clean(tmp_path, log)
    found = figures(log)
    assert found["errors"] == [0]
    assert found["tacc_worst"] == [pytest.approx(max(first, second), abs=0.005)]


def test_func_wrong_bit(tmp_path):
    log = run_ngspice(tmp_path, mock_deck(short_func_cycles(), wd.func_control, wrong=[(8, 13)]))
    assert figures(log)["errors"] == [1]


@pytest.mark.parametrize("cycle, errors", [(4, 1), (9, 1), (2, 0)])
def test_func_glitch(tmp_path, cycle, errors):
    log = run_ngspice(tmp_path, mock_deck(short_func_cycles(), wd.func_control,
                                          glitches=[(cycle, 11)]))
    assert_clean(tmp_path, log)
    assert figures(log)["errors"] == [errors]


def test_func_missing_q(tmp_path):
    log = run_ngspice(tmp_path, mock_deck(short_func_cycles(), wd.func_control, missing_q=[6]))
    found = figures(log)
    assert error_lines(log) or "errors" not in found or found["tacc_worst"] == [pytest.approx(wd.PERIOD_NS - 0.01, abs=0.02)]
    assert found.get("errors", [1]) != [0]


# ------------------------------------------------------------------------------
# rw and standby
# ------------------------------------------------------------------------------

RW_DELAYS = {4: 1.3, 6: 1.9, 7: 1.6, 9: 1.4}
FLIPPED = 5


def test_rw_figures(tmp_path):
    cycles = wd.rw_cycles()
    log = run_ngspice(tmp_path, mock_deck(cycles, wd.rw_control, delays=RW_DELAYS,
                                          flipped=[FLIPPED]))
    assert_clean(tmp_path, log)
    found = figures(log)
    assert found["tacc"] == [pytest.approx(delay, abs=0.005) for delay in RW_DELAYS.values()]
    column = [split_of(column) * 1000 * (-1 if column == FLIPPED else 1) for column in range(wd.BITS)]
    assert found["dv_se"] == [pytest.approx(value, abs=0.5) for value in column * 4]
    assert found["dv_left"] == [pytest.approx(0, abs=0.5)] * (4 * wd.BITS)
    energy = wd.BITS * I_COLUMN * wd.PERIOD_NS * 1e-9 * VDD * 1e12
    assert found["e_read"] == [pytest.approx(energy, rel=0.01)] * 4


@pytest.mark.parametrize("cycle, volts", [(6, 0.02), (9, 0.004)])
def test_rw_leftover(tmp_path, cycle, volts):
    log = run_ngspice(tmp_path, mock_deck(wd.rw_cycles(), wd.rw_control, leftover={cycle: volts}))
    assert_clean(tmp_path, log)
    expected = [volts * 1000 if number == cycle else 0.0 for number in RW_DELAYS]
    assert figures(log)["dv_left"] == [pytest.approx(value, abs=0.5) for value in expected for _ in range(wd.BITS)]


def lowest_bitline_mv():
    slope = split_of(wd.BITS - 1) / (SE_DELAY_NS - SPLIT_START_NS)
    return (VDD - slope * (SPLIT_END_NS - SPLIT_START_NS)) * 1000


@pytest.mark.parametrize("deepest_first", [False, True])
def test_rw_wordline_and_bitline(tmp_path, deepest_first):
    wordline_delays = {4: 0.55, 6: 0.85, 7: 0.7, 9: 0.6}
    log = run_ngspice(tmp_path, mock_deck(wd.rw_cycles(), wd.rw_control,
                                          wordline_delays=wordline_delays,
                                          deepest_first=deepest_first))
    assert_clean(tmp_path, log)
    found = figures(log)
    assert found["t_wl_se"] == [pytest.approx((SE_DELAY_NS - delay) * 1000, abs=2)
                                for delay in wordline_delays.values()]
    assert found["bl_low"] == [pytest.approx(lowest_bitline_mv(), abs=2)] * 4


@pytest.mark.parametrize("ends", [{4: 1.2, 6: 1.5, 7: 1.1, 9: 1.3}, {4: 1.5, 6: 1.1, 7: 1.2, 9: 1.4}])
def test_rw_wordline_end(tmp_path, ends):
    log = run_ngspice(tmp_path, mock_deck(wd.rw_cycles(), wd.rw_control, wordline_ends=ends))
    assert_clean(tmp_path, log)
    assert figures(log)["t_wl_end"] == [pytest.approx((end - SE_DELAY_NS) * 1000, abs=2)
                                        for end in ends.values()]


def test_rw_replica_bitline(tmp_path):
    log = run_ngspice(tmp_path, mock_deck(wd.rw_cycles(), wd.rw_control, replica_dips={6: -0.4}))
    assert_clean(tmp_path, log)
    found = figures(log)
    assert found["rbl_over"] == [pytest.approx(RBL_OVER_V * 1000, abs=2)] * 4
    assert found["rbl_under"] == [pytest.approx(value, abs=2) for value in (RBL_UNDER_V * 1000, -400, RBL_UNDER_V * 1000,
                                                                             RBL_UNDER_V * 1000)]


@pytest.mark.parametrize("cycle, moved", [(5, GLITCH_V * 1000), (2, 0.0), (1, 0.0)])
def test_rw_q_in_write_after_read(tmp_path, cycle, moved):
    """Only the write that follows a read is watched; Q is unknown before the
    first read, so the earlier writes would count a power-up level."""
    log = run_ngspice(tmp_path, mock_deck(wd.rw_cycles(), wd.rw_control, glitches=[(cycle, 9)]))
    assert_clean(tmp_path, log)
    assert figures(log)["q_write_mv"] == [pytest.approx(moved, abs=5)]


def test_rw_without_wordlines(tmp_path):
    log = run_ngspice(tmp_path, mock_deck(wd.rw_cycles(), wd.rw_control, with_wordlines=False))
    assert error_lines(log) or len(figures(log).get("t_wl_se", [])) < 4


def test_rw_energy_window(tmp_path):
    charges = {3: 2.0, 4: 5.0, 5: 1.0, 6: 4.0, 7: 3.0, 8: 0.5, 9: 2.5}
    log = run_ngspice(tmp_path, mock_deck(wd.rw_cycles(), wd.rw_control, charges=charges))
    assert_clean(tmp_path, log)
    base = wd.BITS * I_COLUMN * wd.PERIOD_NS * 1e-9 * 1e12
    assert figures(log)["e_read"] == [pytest.approx((base + charges[number]) * VDD, rel=0.01)
                                      for number in RW_DELAYS]


def test_rw_without_se(tmp_path):
    log = run_ngspice(tmp_path, mock_deck(wd.rw_cycles(), wd.rw_control, with_se=False))
    assert error_lines(log) or len(figures(log).get("dv_se", [])) < 4 * wd.BITS


def test_rw_bit_already_set(tmp_path):
    """A bit that reached its level before the clock (a wrong earlier read)
    gives no access time inside the cycle, so that read prints inf."""
    log = run_ngspice(tmp_path, mock_deck(wd.rw_cycles(), wd.rw_control, delays={4: -2.0, 6: 1.9, 7: 1.6, 9: 1.4}))
    assert_clean(tmp_path, log)
    assert figures(log)["tacc"] == [float("inf")] + [pytest.approx(value, abs=0.02) for value in (1.9, 1.6, 1.4)]


def test_rw_missing_q(tmp_path):
    log = run_ngspice(tmp_path, mock_deck(wd.rw_cycles(), wd.rw_control, missing_q=[6]))
    tacc = figures(log).get("tacc", [])
    assert error_lines(log) or len(tacc) < 4 or max(tacc) == float("inf")


def test_standby_current(tmp_path):
    log = run_ngspice(tmp_path, mock_deck(wd.standby_cycles(), wd.standby_control))
    assert_clean(tmp_path, log)
    assert figures(log)["i_standby"] == [pytest.approx(wd.BITS * I_COLUMN * 1e6, rel=0.01)]


# ------------------------------------------------------------------------------
# limit_read
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("wrong, errors", [((), 0), (((2, wd.WEAK_COLUMN),), 1), (((2, 3),), 0)])
def test_limit_read(tmp_path, wrong, errors):
    """Only the weak column's bit counts; the mock has no device to alter, so
    the alter line is dropped here."""
    cycles = wd.limit_cycles()
    text = mock_deck(cycles, wd.limit_control, wrong=wrong)
    text = "\n".join(line for line in text.splitlines() if not line.startswith("alter")) + "\n"
    log = run_ngspice(tmp_path, text)
    assert_clean(tmp_path, log)
    found = figures(log)
    assert found["errors"] == [errors]
    bit = wd.RW_DATA >> wd.WEAK_COLUMN & 1
    assert found["dv_weak"] == [pytest.approx(split_of(wd.WEAK_COLUMN) * 1000 * (1 if bit else 1), abs=0.5)]


def test_limit_read_without_se(tmp_path):
    cycles = wd.limit_cycles()
    text = mock_deck(cycles, wd.limit_control, with_se=False)
    text = "\n".join(line for line in text.splitlines() if not line.startswith("alter")) + "\n"
    log = run_ngspice(tmp_path, text)
    assert error_lines(log) or "dv_weak" not in figures(log)


# ------------------------------------------------------------------------------
# hold and launched
# ------------------------------------------------------------------------------

def mock_registers(holds, count, tests):
    """Register outputs and the gated clock of a mock macro whose groups keep
    the level from before the edge when the pin changes at or after the
    group's hold in HOLDS ({group: ns}), and take the new level otherwise."""
    nodes = {f"dr{bit}": [] for bit in range(wd.BITS)} | {f"ar{bit}": [] for bit in range(4)}
    nodes |= {"cer": [], "wer": [], "clkd": []}
    for group, prefix, width in (("data", "dr", wd.BITS), ("address", "ar", 4)):
        for test in tests[group]:
            for bit in range(width):
                before = test["word"] >> bit & 1
                offset = round(test["base"] + wd.HOLD_STEP_NS * bit, 3)
                kept = offset >= holds[group] - 1e-9
                nodes[f"{prefix}{bit}"].append((wd.edge(test["cycle"]) + 0.5, before if kept else 1 - before))
    for test in tests["control"]:
        kept = test["offset"] >= holds["control"] - 1e-9
        level = test["level"] if kept else 1 - test["level"]
        for name in ("cer", "wer"):
            nodes[name].append((wd.edge(test["cycle"]) + 0.5, level))
        if level:
            nodes["clkd"] += [(wd.edge(test["cycle"]) + 0.3, 1), (wd.edge(test["cycle"]) + 2.8, 0)]
    lines = []
    for name, changes in nodes.items():
        points = [(0.0, 0.0)]
        for time, level in changes:
            points += [(time - wd.EDGE_NS / 2, points[-1][1]), (time + wd.EDGE_NS / 2, level * VDD)]
        lines.append(f"v{name} {name} vss {pwl(points)}")
    return lines


def hold_mock_deck(holds):
    count, pins, tests = wd.hold_plan()
    text = ["mock rt16x16 hold deck", ".param vdd=1.8", "",
            ".subckt rt16x16 clk ce we a0 a1 a2 a3",
            "+ " + " ".join(f"d{bit}" for bit in range(wd.BITS)),
            "+ " + " ".join(f"q{bit}" for bit in range(wd.BITS)) + " vdd vss"]
    text += mock_registers(holds, count, tests)
    text += [f"rq{bit} q{bit} vss 1meg" for bit in range(wd.BITS)] + ["rload vdd vss 1meg", ".ends rt16x16", ""]
    text += wd.macro() + [""] + wd.hold_drivers(count, pins) + [""] + wd.hold_control(count, tests) + [".end"]
    return "\n".join(text) + "\n"


def test_hold_plan_offsets():
    """Each group meets every offset of its range rising and falling."""
    count, pins, tests = wd.hold_plan()
    data = {(round(test["base"] + wd.HOLD_STEP_NS * bit, 3), test["word"] >> bit & 1)
            for test in tests["data"] for bit in range(wd.BITS)}
    assert len(data) == 2 * wd.BITS * wd.DATA_GROUPS
    address = {(round(test["base"] + wd.HOLD_STEP_NS * bit, 3), test["word"] >> bit & 1)
               for test in tests["address"] for bit in range(4)}
    assert len(address) == 2 * 4 * wd.ADDRESS_GROUPS
    control = {(test["offset"], test["level"]) for test in tests["control"]}
    assert len(control) == 2 * len(wd.CONTROL_OFFSETS_NS)
    assert count == tests["control"][-1]["cycle"] + 1


@pytest.mark.parametrize("holds, expected", [
    ({"data": 0.12, "address": 0.33, "control": -0.12}, (0.15, 0.35, -0.1)),
    ({"data": 1.41, "address": -0.5, "control": 0.42}, (1.45, -0.3, 0.45)),
    ({"data": 0.2, "address": 0.6, "control": 0.5}, (0.2, float("inf"), float("inf"))),
    ({"data": 3.0, "address": 2.0, "control": 2.0}, (float("inf"),) * 3),
])
def test_hold_figures(tmp_path, holds, expected):
    log = run_ngspice(tmp_path, hold_mock_deck(holds))
    assert_clean(tmp_path, log)
    found = figures(log)
    assert [found[name][0] for name in ("hold_d", "hold_a", "hold_ctl")] == [pytest.approx(value) for value in expected]


def test_launched_sequence():
    """Four writes, then five reads that switch every bit, on a behavioural
    memory; each launching register holds its pin's level one cycle ahead."""
    cycles = wd.launched_cycles()
    assert misreads(cycles, lambda address: address) == 0
    reads = reads_of(cycles)
    assert len(reads) == 5 and len([cycle for cycle in cycles if cycle["op"] == "write"]) == 4
    lines = wd.launched_drivers(cycles)
    assert sum("sky130_fd_sc_hd__dfxtp_1" in line for line in lines) == 2 + 4 + wd.BITS
