#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# write_decks.py: writes the whole-macro decks func, rw and standby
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
    return f"compose {name} values " + " ".join(str(value) for value in values)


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
    }
    for name, text in decks.items():
        (folder / f"{name}.sp").write_text(text)


if __name__ == "__main__":
    main()
