#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# write_decks.py: writes the whole-macro decks func, rw, limit_read, standby,
# launched and hold
# ------------------------------------------------------------------------------

import argparse
from pathlib import Path

PERIOD_NS = 5.0
FIRST_EDGE_NS = 5.0
EDGE_NS = 0.1
STEP_PS = 10
TMAX_PS = 50
MOVE_SHARE = 0.1
GRID_PS = 40
GRID_WINDOW_NS = (0.9, 2.5)
WORDS = 16
BITS = 16
CHECKERBOARD = (0x5555, 0xAAAA)
RW_WORDS = (0x5, 0xA)
RW_DATA = 0x5AC3
WEAK_COLUMN = 0
WEAK_DELVTO = 0.47
FULL = (1 << BITS) - 1
LAUNCH_ROWS = (0, 5, 10, 15)
LAUNCH_READS = (0, 5, 10, 15, 0)
HOLD_FIRST_NS = -0.30
HOLD_STEP_NS = 0.05
DATA_GROUPS = 3
ADDRESS_GROUPS = 4
DATA_AND_ADDRESS_CYCLES = 8
CONTROL_OFFSETS_NS = (-0.3, -0.2, -0.1) + tuple(round(HOLD_STEP_NS * step, 3) for step in range(10))
HOLD_SAMPLE_NS = 0.1
GATED_WINDOW_NS = 3.5
BIT_LIST = " ".join(str(bit) for bit in range(BITS))


# ------------------------------------------------------------------------------
# Cycle lists
# ------------------------------------------------------------------------------

def idle():
    return {"op": "idle", "address": 0, "data": 0}


def write(address, data):
    return {"op": "write", "address": address, "data": data}


def read(address, expect, timed=False):
    return {"op": "read", "address": address, "data": 0, "expect": expect, "timed": timed}


def func_cycles():
    """Checkerboard to every word, then read each word and write its inverse
    in ascending order, then read every inverse. An aliased address pair
    reads back the inverse written through its partner."""
    pattern = [CHECKERBOARD[word % 2] for word in range(WORDS)]
    cycles = [idle()]
    cycles += [write(word, pattern[word]) for word in range(WORDS)]
    for word in range(WORDS):
        cycles.append(read(word, pattern[word], timed=word > 0))
        cycles.append(write(word, pattern[word] ^ FULL))
    cycles.append(idle())
    cycles += [read(word, pattern[word] ^ FULL, timed=word > 0) for word in range(WORDS)]
    cycles.append(idle())
    return cycles


def rw_cycles():
    """Word b gets the inverse of X and word a gets X. The untimed read of b
    sets Q, so every bit switches in each timed read of a, b, a, b. A write of
    X to a follows the first timed read, so a read is followed by a write and
    the timed read of b follows a write of opposite data. The third timed read
    follows a read of its complement, and the last one follows an idle cycle."""
    first, second = RW_WORDS
    return [idle(), write(second, RW_DATA ^ FULL), write(first, RW_DATA),
            read(second, RW_DATA ^ FULL), read(first, RW_DATA, timed=True), write(first, RW_DATA),
            read(second, RW_DATA ^ FULL, timed=True), read(first, RW_DATA, timed=True), idle(),
            read(second, RW_DATA ^ FULL, timed=True)]


def model_cycles():
    """Timed reads of words a and b, stored at power-up as in rw, so that each
    column is read on both of its bitlines. An untimed read of b sets Q first,
    so every bit switches and each timed read follows a read of its
    complement."""
    first, second = RW_WORDS
    return [idle(), read(second, RW_DATA ^ FULL), read(first, RW_DATA, timed=True),
            read(second, RW_DATA ^ FULL, timed=True)]


def limit_cycles():
    """A read of word b, then the timed read of word a, its complement in
    every column, with both stored at power-up."""
    first, second = RW_WORDS
    return [idle(), read(second, RW_DATA ^ FULL), read(first, RW_DATA, timed=True)]


def stored():
    """Words a and b as rw writes them, for decks that start from them."""
    first, second = RW_WORDS
    return {first: RW_DATA, second: RW_DATA ^ FULL}


def launched_cycles():
    """Checkerboard words to four rows, then five reads that switch every
    bit. Two idle cycles come first, so that the launching registers hold
    defined levels before the first write, and two at the end, through
    which Q must not move."""
    cycles = [idle(), idle()]
    cycles += [write(row, CHECKERBOARD[row % 2]) for row in LAUNCH_ROWS]
    cycles += [read(row, CHECKERBOARD[row % 2], timed=number > 0) for number, row in enumerate(LAUNCH_READS)]
    return cycles + [idle(), idle()]


def standby_cycles():
    return [idle(), write(0, CHECKERBOARD[0]), read(0, CHECKERBOARD[0]), idle()]


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def edge(cycle):
    return FIRST_EDGE_NS + cycle * PERIOD_NS


def levels(cycles):
    """{pin: [level for each cycle]}, 1 or 0."""
    pins = {"ce": [], "we": []}
    pins |= {f"a{bit}": [] for bit in range(4)} | {f"d{bit}": [] for bit in range(BITS)}
    for cycle in cycles:
        pins["ce"].append(int(cycle["op"] != "idle"))
        pins["we"].append(int(cycle["op"] == "write"))
        for bit in range(4):
            pins[f"a{bit}"].append(cycle["address"] >> bit & 1)
        for bit in range(BITS):
            pins[f"d{bit}"].append(cycle["data"] >> bit & 1)
    return pins


def pwl(values):
    """Each cycle's level is set half a period before its rising edge."""
    points = [(0.0, values[0])]
    for cycle in range(1, len(values)):
        if values[cycle] != values[cycle - 1]:
            start = edge(cycle) - PERIOD_NS / 2
            points += [(start, values[cycle - 1]), (start + EDGE_NS, values[cycle])]
    words = " ".join(f"{time:.3f}n {'{vdd}' if level else '0'}" for time, level in points)
    return f"pwl({words})"


def clock(cycles):
    """Rising at each cycle's edge, falling half a period later, then held low."""
    points = [(0.0, 0)]
    for cycle in range(len(cycles)):
        for time, level in ((edge(cycle), 1), (edge(cycle) + PERIOD_NS / 2, 0)):
            points += [(time - EDGE_NS / 2, 1 - level), (time + EDGE_NS / 2, level)]
    words = " ".join(f"{time:.3f}n {'{vdd}' if level else '0'}" for time, level in points)
    return f"pwl({words})"


def drivers(cycles):
    lines = ["* clock and inputs, each through a kit buffer",
             f"vclk_src clk_src 0 {clock(cycles)}",
             "xclk_drive clk_src 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2"]
    for pin, values in levels(cycles).items():
        lines += [f"v{pin}_src {pin}_src 0 {pwl(values)}",
                  f"x{pin}_drive {pin}_src 0 0 vdrv vdrv {pin} sky130_fd_sc_hd__buf_2"]
    return lines


def launched_drivers(cycles):
    """CLK through a kit clock buffer, and every other pin from a kit
    register on the macro's CLK pin, as a controller on the same clock
    drives it. Each register takes its level one cycle ahead, so the pin
    changes a clock-to-output delay after the edge before the one that
    samples it."""
    lines = ["* clock through a kit clock buffer, inputs from kit registers on CLK",
             f"vclk_src clk_src 0 {clock(cycles)}",
             "xclk_drive clk_src 0 0 vdrv vdrv clk sky130_fd_sc_hd__clkbuf_4"]
    pins = levels(cycles)
    for pin, values in pins.items():
        lines += [f"v{pin}_src {pin}_src 0 {pwl(values[1:] + values[-1:])}",
                  f"x{pin}_launch clk {pin}_src 0 0 vdrv vdrv {pin} sky130_fd_sc_hd__dfxtp_1"]
    lines += ["", "* the launching registers start from the first cycle's levels"]
    nodes = [f"v({pin})=" + ("{vdd}" if values[0] else "0") for pin, values in pins.items()]
    for start in range(0, len(nodes), 8):
        lines.append((".ic " if start == 0 else "+ ") + " ".join(nodes[start:start + 8]))
    return lines


def macro():
    data = " ".join(f"d{bit}" for bit in range(BITS))
    outputs = " ".join(f"q{bit}" for bit in range(BITS))
    lines = ["* macro, on its own supply so that its charge can be measured",
             "vdd_macro vdd_macro 0 {vdd}",
             "vdd_drive vdrv 0 {vdd}",
             f"xdut clk ce we a0 a1 a2 a3 {data}",
             f"+ {outputs} vdd_macro 0 rt16x16",
             "", "* output loads"]
    lines += [f"cq{bit} q{bit} 0 10f" for bit in range(BITS)]
    return lines


def initial_state(contents=None):
    """Every cell starts from a stored 0, or from the word that CONTENTS
    ({word: data}) gives it, because the operating point of an idle symmetric
    latch is its metastable point."""
    contents = contents or {}
    nodes = [f"v(xdut.xcol{column}.xcell{row}.q)=" + ("{vdd}" if contents.get(row, 0) >> column & 1 else "0")
             for column in range(BITS) for row in range(WORDS)]
    lines = ["* power-up state of the array"]
    for start in range(0, len(nodes), 8):
        lines.append((".ic " if start == 0 else "+ ") + " ".join(nodes[start:start + 8]))
    return lines


def time_grid(cycles):
    """A source whose corners force a time point every GRID_PS through the
    wordline, SE and Q edges of each timed read."""
    start, stop = GRID_WINDOW_NS
    points = ["0 0"]
    for number, cycle in enumerate(cycles):
        if not cycle.get("timed"):
            continue
        steps = round((stop - start) * 1000 / GRID_PS)
        points += [f"{edge(number) + start + step * GRID_PS / 1000:.3f}n {step % 2}m" for step in range(steps + 1)]
    return [f"* A time point every {GRID_PS} ps through each timed read: with the 50 ps step",
            "* limit alone, dv_se read 11% high at tt, interpolated across the SE edge.",
            "* The step is cut after each corner, so points lie at most 16 ps apart there,",
            "* and dv_se and t_wl_se came within 0.6% and 1.3 ps of a 20 ps grid at ss.",
            f"vgrid grid 0 pwl({' '.join(points)})",
            "rgrid grid 0 1meg"]


def index(time_ns):
    return round(time_ns * 1000 / STEP_PS)


def compose(name, values):
    """A negative value is bracketed, since compose reads `1.3 -0.3` as one
    difference."""
    return f"compose {name} values " + " ".join(str(value) if value >= 0 else f"({value})" for value in values)


def transient(cycles, saved, tail_ns=0.0):
    stop = edge(len(cycles)) + tail_ns
    return [".control",
            f"save {' '.join(saved)}",
            f"tran {STEP_PS}p {stop:.3f}n 0 {TMAX_PS}p",
            "rusage time",
            "linearize",
            "let vh = v(vdd_macro)[0] / 2"]


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

CROSSING = """\
  * last Q crossing of this read, from the CLK crossing, on a window of one cycle
  let kc = idx - {back}
  let span = kend - kc
  let tw = time[kc, kend]
  let cw = v(clk)[kc, kend]
  let j = 1
  let level = cw[1]
  while (level lt vh) and (j lt span)
    let j = j + 1
    let level = cw[j]
  end
  let tclk = tw[j - 1] + (vh - cw[j - 1]) / (cw[j] - cw[j - 1]) * (tw[j] - tw[j - 1])
  let tlast = tclk
  let missing = 0
  foreach b {bits}
    let bit = floor(word / 2^$b) - 2 * floor(word / 2^($b + 1))
    let qw = v(q$b)[kc, kend]
    let k = j
    let found = 0

    * a bit already at its level when CLK crosses has no edge in this read
    let level = qw[k]
    let above = level gt vh
    if above eq bit
      let k = span
    end
    while k lt span
      let level = qw[k]
      let above = level gt vh
      if above eq bit
        let found = 1
        break
      end
      let k = k + 1
    end
    if found eq 0
      let missing = missing + 1
      let tq = tw[span]
    else
      let tq = tw[k - 1] + (vh - qw[k - 1]) / (qw[k] - qw[k - 1]) * (tw[k] - tw[k - 1])
    end
    if tq gt tlast
      let tlast = tq
    end
  end
"""


def timed_reads(cycles, timed):
    """Opens a loop over the timed reads that leaves tacc, the CLK crossing
    index kc + j and the window end kend for the lines that follow it."""
    return [compose("timed_edge", [index(edge(number)) for number in timed]),
            compose("timed_word", [cycles[number]["expect"] for number in timed]),
            "let r = 0",
            "while r lt length(timed_edge)",
            "  let idx = timed_edge[r]",
            "  let word = timed_word[r]",
            f"  let kend = idx + {index(PERIOD_NS) - 1}",
            CROSSING.format(back=index(PERIOD_NS / 4), bits=BIT_LIST).rstrip("\n"),
            "  let tacc = (tlast - tclk) * 1e9"]


def func_control(cycles):
    reads = [number for number, cycle in enumerate(cycles) if cycle["op"] == "read"]
    quiet = [number for number, cycle in enumerate(cycles) if cycle["op"] != "read" and number > reads[0]]
    timed = [number for number in reads if cycles[number]["timed"]]
    # The 50 ps step limit stays: at 200 ps, func read a whole word wrong at sf
    # and one bit in a mismatch sample (design failure note 15). A 20 ps grid
    # through every read with 200 ps steps elsewhere took 800 s a run, against
    # 470 to 570 s with the 50 ps limit alone.
    lines = transient(cycles, ["v(clk)", "v(vdd_macro)"] + [f"v(q{bit})" for bit in range(BITS)])

    # Device bypass skips the evaluation of devices whose terminals have not
    # moved. At sf it cut the analysis from 506 to 411 s with the same errors
    # and tacc_worst to 1 ps. rw keeps full evaluation, because bypass moved
    # its leftover differential by 1.2 mV.
    lines[1:1] = ["option bypass=1"]
    lines += ["", "* wrong bits at the strobe, just before the next rising edge",
              compose("strobe", [index(edge(number + 1) - 0.2) for number in reads]),
              compose("expect", [cycles[number]["expect"] for number in reads]),
              "let errors = 0",
              "let r = 0",
              "while r lt length(strobe)",
              "  let k = strobe[r]",
              "  let word = expect[r]",
              f"  foreach b {BIT_LIST}",
              "    let bit = floor(word / 2^$b) - 2 * floor(word / 2^($b + 1))",
              "    let level = v(q$b)[k]",
              "    let above = level gt vh",
              "    if above ne bit",
              "      let errors = errors + 1",
              "    end",
              "  end",
              "  let r = r + 1",
              "end",
              "",
              "* Q bits that move in a write or idle cycle after the first read",
              compose("quiet_from", [index(edge(number)) for number in quiet]),
              compose("quiet_to", [index(edge(number + 1)) for number in quiet]),
              "let r = 0",
              "while r lt length(quiet_from)",
              "  let k0 = quiet_from[r]",
              "  let k1 = quiet_to[r]",
              f"  foreach b {BIT_LIST}",
              "    let window = v(q$b)[k0, k1]",
              "    let swing = vecmax(window) - vecmin(window)",
              f"    if swing gt {MOVE_SHARE} * 2 * vh",
              "      let errors = errors + 1",
              "    end",
              "  end",
              "  let r = r + 1",
              "end",
              "",
              "* access time of reads that switch every bit",
              "let tacc_worst = 0"]
    lines += timed_reads(cycles, timed)
    lines += ["  if tacc gt tacc_worst",
              "    let tacc_worst = tacc",
              "  end",
              "  let r = r + 1",
              "end",
              "",
              'echo "errors = $&errors"',
              'echo "tacc_worst = $&tacc_worst"',
              ".endc"]
    return lines


def search(vector, index, start, holds, level="vh"):
    """Lines that leave in INDEX the first sample of VECTOR, from sample
    START to the end of the window, at which `sample HOLDS LEVEL` is false."""
    return [f"  let {index} = {start}",
            f"  let level = {vector}[{index}]",
            f"  while (level {holds} {level}) and ({index} lt span)",
            f"    let {index} = {index} + 1",
            f"    let level = {vector}[{index}]",
            "  end"]


def rising(vector, index, start="1", level="vh"):
    """The first sample at or above LEVEL. The timed reads search from the CLK
    crossing j, so an SE or wordline still high from the cycle before is not
    taken for this read's edge."""
    return search(vector, index, start, "lt", level)


def falling(vector, index, start):
    """The first sample below vh."""
    return search(vector, index, start, "ge")


def at_se(name, positive, negative):
    """Per column, the difference of two nodes at the SE crossing, signed by
    the expected bit, in mV."""
    return [f"    let split = v(xdut.xcol{{$b}}.{positive})[kc, kend] - v(xdut.xcol{{$b}}.{negative})[kc, kend]",
            "    let dv = split[ks - 1] + share * (split[ks] - split[ks - 1])",
            f"    let {name} = (2 * bit - 1) * dv * 1000",
            f'    echo "{name} = $&{name}"']


def rw_control(cycles):
    timed = [number for number, cycle in enumerate(cycles) if cycle.get("timed")]
    rows = sorted({cycles[number]["address"] for number in timed})
    written = [number for number, cycle in enumerate(cycles)
               if cycle["op"] == "write" and number and cycles[number - 1]["op"] == "read"]
    saved = ["v(clk)", "v(vdd_macro)", "i(vdd_macro)", "v(xdut.se)", "v(xdut.rbl)"]
    saved += [f"v(xdut.wl{row})" for row in rows]
    saved += [f"v(q{bit})" for bit in range(BITS)]
    saved += [f"v(xdut.xcol{bit}.bl) v(xdut.xcol{bit}.blb)" for bit in range(BITS)]
    saved += [f"v(xdut.xcol{bit}.sao) v(xdut.xcol{bit}.saob)" for bit in range(BITS)]
    selected = " + ".join(f"(row eq {row}) * v(xdut.wl{row})[kc, kend]" for row in rows)
    # The last timed read closes the deck, so the run goes on just past its
    # cycle for the energy window that starts at the CLK crossing.
    lines = transient(cycles, saved, tail_ns=0.5)
    lines += ["", "* access time, differential at SE and read energy of each timed read",
              compose("timed_row", [cycles[number]["address"] for number in timed])]
    lines += timed_reads(cycles, timed)
    # A bit with no edge in its read has no access time, which the clock
    # period would otherwise stand for, under the limit.
    lines += ["  if missing gt 0",
              '    echo "tacc = inf"',
              "  else",
              '    echo "tacc = $&tacc"',
              "  end",
              "",
              "  * SE crossing, then the bitlines of each column signed by its",
              "  * expected bit",
              "  let sw = v(xdut.se)[kc, kend]"]
    lines += rising("sw", "ks", "j")
    lines += ["  let share = (vh - sw[ks - 1]) / (sw[ks] - sw[ks - 1])",
              f"  foreach b {BIT_LIST}",
              "    let bit = floor(word / 2^$b) - 2 * floor(word / 2^($b + 1))"]
    lines += at_se("dv_se", "bl", "blb")
    lines += ["  end",
              "",
              "  * selected wordline to SE, both rising through VDD/2",
              "  let row = timed_row[r]",
              f"  let ww = {selected}"]
    lines += rising("ww", "kw", "j")
    lines += ["  let tw_wl = tw[kw - 1] + (vh - ww[kw - 1]) / (ww[kw] - ww[kw - 1]) * (tw[kw] - tw[kw - 1])",
              "  let tw_se = tw[ks - 1] + share * (tw[ks] - tw[ks - 1])",
              "  let t_wl_se = (tw_se - tw_wl) * 1e12",
              '  echo "t_wl_se = $&t_wl_se"',
              "",
              "  * differential of either sign left on the bitlines and the sense",
              "  * nodes of each column where the selected wordline passes VDD/10,",
              "  * before its cell conducts"]
    lines += rising("ww", "kl", "j", "vh / 5")
    lines += ["  let share_wl = (vh / 5 - ww[kl - 1]) / (ww[kl] - ww[kl - 1])",
              f"  foreach b {BIT_LIST}",
              "    let dv_left = 0",
              "    foreach side bl sao",
              "      let split = v(xdut.xcol{$b}.{$side})[kc, kend] - v(xdut.xcol{$b}.{$side}b)[kc, kend]",
              "      let left = abs(split[kl - 1] + share_wl * (split[kl] - split[kl - 1])) * 1000",
              "      if left gt dv_left",
              "        let dv_left = left",
              "      end",
              "    end",
              '    echo "dv_left = $&dv_left"',
              "  end",
              "",
              "  * SE to the selected wordline falling through VDD/2"]
    lines += falling("ww", "kf", "kw")
    lines += ["  let tw_end = tw[kf - 1] + (vh - ww[kf - 1]) / (ww[kf] - ww[kf - 1]) * (tw[kf] - tw[kf - 1])",
              "  let t_wl_end = (tw_end - tw_se) * 1e12",
              '  echo "t_wl_end = $&t_wl_end"',
              "",
              "  * replica bitline excursions above VDD and below ground in the cycle",
              "  let rw_window = v(xdut.rbl)[kc + j, kend]",
              "  let rbl_over = (vecmax(rw_window) - 2 * vh) * 1000",
              "  let rbl_under = vecmin(rw_window) * 1000",
              '  echo "rbl_over = $&rbl_over"',
              '  echo "rbl_under = $&rbl_under"',
              "",
              "  * lowest level of any bitline from this cycle's CLK crossing on",
              "  let lowest = 2 * vh",
              f"  foreach b {BIT_LIST}",
              "    foreach side bl blb",
              "      let level = vecmin(v(xdut.xcol{$b}.{$side})[kc + j, kend])",
              "      if level lt lowest",
              "        let lowest = level",
              "      end",
              "    end",
              "  end",
              "  let bl_low = lowest * 1000",
              '  echo "bl_low = $&bl_low"',
              "",
              "  * charge drawn by the macro over the cycle, from CLK to CLK",
              f"  let cycle = -i(vdd_macro)[kc + j, kc + j + {index(PERIOD_NS)}]",
              f"  let e_read = mean(cycle) * {PERIOD_NS}e-9 * 2 * vh * 1e12",
              '  echo "e_read = $&e_read"',
              "  let r = r + 1",
              "end",
              "",
              "* largest Q movement in a write that follows a read",
              "let q_write = 0"]
    for number in written:
        lines += [f"foreach b {BIT_LIST}",
                  f"  let window = v(q$b)[{index(edge(number))}, {index(edge(number + 1))}]",
                  "  let swing = vecmax(window) - vecmin(window)",
                  "  if swing gt q_write",
                  "    let q_write = swing",
                  "  end",
                  "end"]
    lines += ["let q_write_mv = q_write * 1000",
              'echo "q_write_mv = $&q_write_mv"',
              ".endc"]
    return lines


def limit_control(cycles):
    """Column WEAK_COLUMN of word a reads through an access device whose
    threshold is raised by WEAK_DELVTO, so that its bitlines split by about
    the specification's 60 mV at SE at ss. The bench counts that column's
    bit wrong at the strobe and prints its differential at SE."""
    first, _ = RW_WORDS
    number = len(cycles) - 1
    bit = RW_DATA >> WEAK_COLUMN & 1
    device = "xm2" if bit else "xm1"
    weak = f"xdut.xcol{WEAK_COLUMN}"
    lines = [".control",
             f"alter @m.{weak}.xcell{first}.{device}.msky130_fd_pr__nfet_01v8[delvto]={WEAK_DELVTO}"]
    lines += transient(cycles, ["v(clk)", "v(vdd_macro)", "v(xdut.se)", f"v(q{WEAK_COLUMN})",
                                f"v({weak}.bl)", f"v({weak}.blb)"])[1:]
    lines += ["", "* the weak column's differential at SE, signed by its bit",
              f"let k0 = {index(edge(number))}",
              f"let k1 = {index(edge(number + 1))}",
              "let span = k1 - k0",
              "let sw = v(xdut.se)[k0, k1]",
              f"let split = v({weak}.bl)[k0, k1] - v({weak}.blb)[k0, k1]"]
    lines += [line[2:] for line in rising("sw", "ks")]
    lines += ["let share = (vh - sw[ks - 1]) / (sw[ks] - sw[ks - 1])",
              f"let dv_weak = {2 * bit - 1} * (split[ks - 1] + share * (split[ks] - split[ks - 1])) * 1000",
              "",
              "* its bit at the strobe, just before the next rising edge",
              f"let level = v(q{WEAK_COLUMN})[{index(edge(number + 1) - 0.2)}]",
              "let above = level gt vh",
              f"let errors = above ne {bit}",
              'echo "dv_weak = $&dv_weak"',
              'echo "errors = $&errors"',
              ".endc"]
    return lines


def standby_control(cycles):
    stop = edge(len(cycles)) + 100
    window = 20
    return [".control",
            "save v(vdd_macro) i(vdd_macro)",
            f"tran {STEP_PS}p {stop:.3f}n 0 {TMAX_PS * 10}p",
            "rusage time",
            f"meas tran i_avg avg i(vdd_macro) from={stop - window:.3f}n to={stop:.3f}n",
            "let i_standby = -i_avg * 1e6",
            'echo "i_standby = $&i_standby"',
            ".endc"]


# ------------------------------------------------------------------------------
# Hold sweep
# ------------------------------------------------------------------------------

def hold_plan():
    """Every input toggles a set time after a rising edge, so each register
    either keeps the level from before the edge (hold met) or takes the new
    one. Cycle 0 is idle. In the next DATA_AND_ADDRESS_CYCLES writes, every
    D and A pin toggles in each cycle, pin b at base + b * HOLD_STEP_NS
    after the edge. Each pair of cycles moves the base on by the group's
    width in steps, through DATA_GROUPS bases for D (-0.30 to 2.05 ns, then
    again from the first) and ADDRESS_GROUPS for A (-0.30 to 0.45 ns), so
    each offset is met once rising and once falling. Then CE and WE fall
    together after the edge of a write and rise together after the edge of
    an idle cycle, once for each of CONTROL_OFFSETS_NS. A and CE, WE stop at
    0.45 ns, the largest bound of the hold rows, beyond which a group
    prints inf. Returns the cycle count, {pin: (start level, [(VDD/2
    crossing in ns, level)])} and the tests of each group."""
    first = 1
    control_first = first + DATA_AND_ADDRESS_CYCLES
    count = control_first + 2 * len(CONTROL_OFFSETS_NS)
    level = {f"d{bit}": bit % 2 for bit in range(BITS)} | {f"a{bit}": bit % 2 for bit in range(4)}
    level |= {"ce": 0, "we": 0}
    pins = {pin: (start, []) for pin, start in level.items()}
    tests = {"data": [], "address": [], "control": []}

    def toggle(pin, cycle, offset):
        before = level[pin]
        level[pin] = 1 - before
        pins[pin][1].append((edge(cycle) + offset, level[pin]))
        return before

    for pin in ("ce", "we"):
        level[pin] = 1
        pins[pin][1].append((edge(0) + PERIOD_NS / 2, 1))
    for number in range(DATA_AND_ADDRESS_CYCLES):
        cycle = first + number
        for group, width, groups, pin in (("data", BITS, DATA_GROUPS, "d"), ("address", 4, ADDRESS_GROUPS, "a")):
            base = HOLD_FIRST_NS + HOLD_STEP_NS * width * (number // 2 % groups)
            word = sum(toggle(f"{pin}{bit}", cycle, round(base + HOLD_STEP_NS * bit, 3)) << bit
                       for bit in range(width))
            tests[group].append({"cycle": cycle, "word": word, "base": round(base, 3)})
    for number in range(2 * len(CONTROL_OFFSETS_NS)):
        cycle = control_first + number
        offset = CONTROL_OFFSETS_NS[number // 2]
        before = toggle("ce", cycle, offset)
        toggle("we", cycle, offset)
        tests["control"].append({"cycle": cycle, "level": before, "offset": offset})
    return count, pins, tests


def hold_drivers(count, pins):
    """Ideal sources with 100 ps ramps on every pin, so that each change
    crosses VDD/2 at its planned time."""
    lines = ["* clock and inputs from ideal sources with 100 ps ramps",
             f"vclk clk 0 {clock(range(count))}"]
    for pin, (start, changes) in pins.items():
        points = [(0.0, start)]
        for time, new in changes:
            points += [(time - EDGE_NS / 2, 1 - new), (time + EDGE_NS / 2, new)]
        words = " ".join(f"{time:.3f}n {'{vdd}' if value else '0'}" for time, value in points)
        lines.append(f"v{pin} {pin} 0 pwl({words})")
    return lines


def figure_of(name, passed):
    """Lines that print NAME, the earliest tested offset that passed above
    every offset that failed, or inf when none did."""
    return [f"let {name} = {passed}",
            f"if {name} gt 999",
            f'  echo "{name} = inf"',
            "else",
            f'  echo "{name} = $&{name}"',
            "end"]


def register_group(name, tests, node, width):
    """Two passes over one group's tests: pass 1 finds the latest offset at
    which a register took the new level, pass 2 the earliest offset above it
    at which a register kept the old one."""
    lines = [f"* {name}: registers {node}0 to {node}{width - 1}, pin b toggling base + b * {HOLD_STEP_NS} ns after the edge",
             compose(f"{name}_sample", [index(edge(test["cycle"] + 1) - HOLD_SAMPLE_NS) for test in tests]),
             compose(f"{name}_word", [test["word"] for test in tests]),
             compose(f"{name}_base", [test["base"] for test in tests]),
             f"let {name}_failed = -1000",
             f"let {name}_passed = 1000",
             "foreach pass 1 2",
             "  let r = 0",
             f"  while r lt length({name}_sample)",
             f"    let k = {name}_sample[r]",
             f"    let word = {name}_word[r]",
             f"    foreach b {' '.join(str(bit) for bit in range(width))}",
             "      let bit = floor(word / 2^$b) - 2 * floor(word / 2^($b + 1))",
             f"      let level = v(xdut.{node}$b)[k]",
             "      let kept = (level gt vh) eq bit",
             f"      let offset = {name}_base[r] + $b * {HOLD_STEP_NS}",
             "      if $pass eq 1",
             f"        if (kept eq 0) and (offset gt {name}_failed)",
             f"          let {name}_failed = offset",
             "        end",
             "      else",
             f"        if (kept eq 1) and (offset gt {name}_failed) and (offset lt {name}_passed)",
             f"          let {name}_passed = offset",
             "        end",
             "      end",
             "    end",
             "    let r = r + 1",
             "  end",
             "end"]
    return lines


def hold_control(count, tests):
    control = tests["control"]
    saved = ["v(clk)", "v(vdd_macro)", "v(xdut.clkd)", "v(xdut.cer)", "v(xdut.wer)"]
    saved += [f"v(xdut.dr{bit})" for bit in range(BITS)] + [f"v(xdut.ar{bit})" for bit in range(4)]
    lines = transient(range(count), saved)

    # Device bypass as in func: its timing moves by about a picosecond, far
    # below the 50 ps step of the sweep.
    lines[1:1] = ["option bypass=1"]
    lines += [""]
    lines += register_group("data", tests["data"], "dr", BITS) + [""]
    lines += register_group("address", tests["address"], "ar", 4) + [""]
    lines += ["* control: CE and WE registers and the gated data clock. In a write the",
              "* gated clock must rise above 0.8 VDD, and in an idle cycle stay below",
              "* 0.1 VDD.",
              compose("control_sample", [index(edge(test["cycle"] + 1) - HOLD_SAMPLE_NS) for test in control]),
              compose("control_level", [test["level"] for test in control]),
              compose("control_offset", [test["offset"] for test in control]),
              compose("control_from", [index(edge(test["cycle"])) for test in control]),
              compose("control_to", [index(edge(test["cycle"]) + GATED_WINDOW_NS) for test in control]),
              "let control_failed = -1000",
              "let control_passed = 1000",
              "foreach pass 1 2",
              "  let r = 0",
              "  while r lt length(control_sample)",
              "    let k = control_sample[r]",
              "    let bit = control_level[r]",
              "    let offset = control_offset[r]",
              "    let k0 = control_from[r]",
              "    let k1 = control_to[r]",
              "    let top = vecmax(v(xdut.clkd)[k0, k1])",
              "    let kept = ((v(xdut.cer)[k] gt vh) eq bit) and ((v(xdut.wer)[k] gt vh) eq bit)",
              "    if bit eq 1",
              "      let kept = kept and (top gt 1.6 * vh)",
              "    else",
              "      let kept = kept and (top lt 0.2 * vh)",
              "    end",
              "    if $pass eq 1",
              "      if (kept eq 0) and (offset gt control_failed)",
              "        let control_failed = offset",
              "      end",
              "    else",
              "      if (kept eq 1) and (offset gt control_failed) and (offset lt control_passed)",
              "        let control_passed = offset",
              "      end",
              "    end",
              "    let r = r + 1",
              "  end",
              "end",
              "",
              "* hold of each group in ns from the CLK crossing, both through VDD/2"]
    for group, name in (("data", "hold_d"), ("address", "hold_a"), ("control", "hold_ctl")):
        lines += figure_of(name, f"{group}_passed")
    return lines + [".endc"]


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

HEADER = """\
* ------------------------------------------------------------------------------
* {name}.sp: {about}
* ------------------------------------------------------------------------------
* Generated by benches/write_decks.py; edit that script, not this deck.

.include ../spice/rt_column.spice
.include ../spice/rt_decoder.spice
.include ../spice/rt16x16.spice
"""


def deck(name, title, about, cycles, control, grid=False, contents=None):
    text = [title, HEADER.format(name=name, about=about).rstrip("\n"), ""]
    text += macro() + [""] + drivers(cycles) + [""] + initial_state(contents) + [""]
    text += (time_grid(cycles) + [""] if grid else []) + control(cycles) + [".end"]
    return "\n".join(text) + "\n"


def launched_deck():
    cycles = launched_cycles()
    text = ["rt16x16 function with every input launched on the same clock edge",
            HEADER.format(name="launched", about="writes and reads with inputs from kit registers on CLK").rstrip("\n"), ""]
    text += macro() + [""] + launched_drivers(cycles) + [""] + initial_state() + [""]
    text += func_control(cycles) + [".end"]
    return "\n".join(text) + "\n"


def hold_deck():
    count, pins, tests = hold_plan()
    text = ["rt16x16 hold of each input group",
            HEADER.format(name="hold", about="hold of the data, address and control inputs").rstrip("\n"), ""]
    text += macro() + [""] + hold_drivers(count, pins) + [""] + initial_state() + [""]
    text += hold_control(count, tests) + [".end"]
    return "\n".join(text) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=Path(__file__).parent, type=Path)
    folder = parser.parse_args().out
    decks = {
        "func": deck("func", "rt16x16 function: checkerboard, read and invert, inverse",
                     "whole-macro function, 32 writes and 32 reads", func_cycles(), func_control),
        "rw": deck("rw", "rt16x16 write then timed reads",
                   "access time, differential at SE, read energy", rw_cycles(), rw_control, grid=True),
        "limit_read": deck("limit_read", "rt16x16 read of a weak cell after its complement",
                           "a weak cell read right after a read of its complement", limit_cycles(),
                           limit_control, grid=True, contents=stored()),
        "standby": deck("standby", "rt16x16 standby current with the clock stopped",
                        "supply current after the clock stops", standby_cycles(), standby_control),
        "launched": launched_deck(),
        "hold": hold_deck(),
    }
    for name, text in decks.items():
        (folder / f"{name}.sp").write_text(text)


if __name__ == "__main__":
    main()
