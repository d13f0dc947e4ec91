=============================
rt16x16 design review record
=============================

1. Findings on the plan
=======================

The plan was broken by hand calculation before any design work. Each finding below is given with its failing case, its severity, the fix that was built and the bench, row or test that covers it. The status column says whether that cover runs and passes in CI now.

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 26 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by, status
   * - R1
     - fatal
     - WEN timed by CLK alone drove the write drivers with the previous write's WE and D for one register clock-to-Q after precharge ended, so the first read after a write returned the old data and wrote it back.
     - WEN is WLEN and the registered WE, and WLEN rises only after the matched address delay.
     - func (every read of the read-and-invert pass follows a write to the same word, every corner); rw (the first read follows a write of opposite data). Runs in CI. The planted fault tests/faults/wen_from_clk.patch (WEN taken from CLK) is caught by access_time at every corner.
   * - R2
     - fatal
     - NAND2 predecoders give active-low outputs, so NAND3 row drivers selected nine wrong rows.
     - AND2 predecoder (NAND2 and inverter); WL = PA and PB and WLEN.
     - func writes and reads all 16 addresses. Runs in CI.
   * - R3
     - serious
     - With SE low in a write, the isolation devices let a bitline driven to 0 V pull a sense node low, so the output latch moved Q.
     - ISO holds the isolation devices off in writes and idle cycles. The func error count includes every Q bit that moves in a write or idle cycle.
     - func. Runs in CI.
   * - R4
     - serious
     - The kit's skew sections were read backwards, so the hardest read-stability corner (fast N, slow P, hot, low supply) was simulated nowhere.
     - sf runs at 1.62 V and 85 C, fs at 1.62 V and 0 C. The crossings outside CI (sf at 0 C, fs at 85 C) are run once before the corners are closed.
     - snm and func at every corner, run in CI and passing. The crossings (ss at 0 C, ff at 1.62 V and 85 C, sf at 0 C, fs at 85 C) were run once outside CI with func, rw, snm, sense_idle and bitcell_write on the re-timed design with its drawn core, and pass, and so do slow transistors with low wire capacitance and fast transistors with high wire capacitance (design note "rt16x16 crossing runs").
   * - R5
     - serious
     - CI time was underestimated 2.5 to 5 times for a 3,000-device transient.
     - One tt func run was timed before the run counts were trusted. The whole-macro decks set TMAX, print their CPU time and have a minutes bound. Faults are aimed at short benches.
     - The CPU time that each whole-macro deck prints and the CI time in the README.
   * - R6
     - serious
     - The read energy budget could not close with 22 registers clocked every cycle.
     - The 16 data registers are clocked through the kit clock gate only in writes.
     - rw e_read at tt (read_energy). Runs in CI. Not met, listed as pending with its figure and six recorded attempts (design note "rt16x16 read energy").
   * - R7
     - serious
     - The measurements could not give their numbers (no Q edge on an unchanged word, unsigned differential, worst column only).
     - rw writes a and b with inverse data, reads b untimed, then times a, b, a. dv_se is signed by the expected bit and printed for every column of every timed read. func times only reads whose word differs in every bit from the previous read.
     - rw and func decks, and the tests of the deck writer in tests/. Run in CI.
   * - R8
     - minor
     - The kit's standard-cell SPICE has no junction areas.
     - Every kit cell runs from the kit's layout, extracted with capacitance.
     - Every whole-macro bench. Runs in CI.
   * - R9
     - minor
     - The March C- controller had no memory interface.
     - mem_ce, mem_we, mem_address, mem_data and mem_q ports.
     - bist and flow benches. Not built yet, listed as pending.
   * - R10
     - minor
     - The replica relation left out the term that does not track the cell current.
     - dV_SE includes (I_cell / C_BL) t_SE, with t_SE from the SE buffer bench at each corner.
     - model bench (model_agreement). Not built yet, listed as pending.
   * - R11
     - minor
     - The access-time chain at ss could not close at 2.0 ns with the kit register's own clock-to-Q.
     - Budget rebuilt at 2.35 ns at ss, target 2.5 ns.
     - rw tacc at every corner (access_time). Runs in CI.

2. Cases from the second review
===============================

.. list-table::
   :header-rows: 1
   :widths: 5 45 30 20

   * - Case
     - Failing case
     - Fix
     - Covered by, status
   * - S1
     - Between reads the sense nodes float with the footer off for milliseconds. Leakage lets the cross-coupled pair pull one node low, the output latch takes it as data, and at the next read the low node shares charge with the bitline.
     - PMOS pull-ups in rt_sense hold both sense nodes high while ISO is high (writes, idle cycles and every precharge phase) and release when ISO falls at the start of a read, before the wordline rises.
     - Rows sense_idle_droop and sense_idle_q of the project's configuration (bench sense_idle: a read, then 20 us with ISO high, at every corner), and func, which counts Q moves in write and idle cycles. Run in CI and pass.
   * - S2
     - With data that depends on A[0] alone, a decoder that aliases addresses 8 to 15 onto 0 to 7 passes the function bench.
     - func writes the checkerboard to every word, then in ascending order reads each word and writes its inverse, then reads every inverse. An aliased pair reads back the inverse written through its partner.
     - func at every corner, and a replay of the func sequence on a behavioural memory with each of 20 single address-bit aliasing faults in tests/test_write_decks.py (every fault gives a misread). Run in CI and pass. The planted transistor-level decoder fault is not built yet.

3. Cases from the review of the first whole macro
=================================================

The first whole macro was reviewed by running it: CI on a clean clone, the rw bench at tt with the read path saved as waveforms, the cell's read current beside the kit's own SRAM cell, and the read SNM recomputed from broken-loop sweeps.

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 26 20

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by, status
   * - V1
     - serious
     - SE came about 200 ps after the wordline while the bitline fell at 4.9 V/ns, so dv_se was about 1.0 V at tt, the wordline fell 220 ps after SE and every bitline swung to ground. Read energy 7.25 pJ.
     - Read path re-timed (design note "rt16x16 read path", section 1): access devices of L = 0.8 um (about 60 uA), 16 replica cells, an SE buffer with a high threshold and a DONE gate of its own, and a smaller sense latch.
     - rw at every corner (access_time, bl_diff, the ratio goal, read_energy, wordline_to_se, bitline_low), bl_diff_mismatch, and the crossing runs. Run in CI. read_energy is still missed and stands in signoff/pending.
   * - V2
     - serious
     - CI took 33 minutes and 242 CPU minutes, and would pass 120 minutes on 2 cores.
     - KLU for every transient, a shorter func clock, and the CPU time measured and estimated for 2 cores.
     - CI's wall and CPU time in the README's notes on CI, from the clean-clone run.
   * - V3
     - minor
     - The offset bench drove the amplifier from 60 fF behind 1 kOhm, and a bracket that the amplifier did not cross would print as 40 mV.
     - The bitlines carry a column's own load (16 cells, 8 fF of wire, precharge and write driver) and are set through 50 kOhm. The bench checks that the decision flips between -60 mV and +60 mV and prints no figure otherwise.
     - offset (sa_offset). Runs in CI.
   * - V4
     - minor
     - The README said the replica bitline falls several times faster than a data bitline. It fell twice as fast.
     - The README gives the measured figure of the re-timed design.
     - rw waveforms at tt, recorded in the design note "rt16x16 read path", section 4.
   * - V5
     - minor
     - RBL undershot to -71 mV at tt as RWL fell.
     - Looked at ff, where it is largest. With 16 replica cells of L = 0.8 um the channel charge is larger, and RBL falls to -0.57 V at ff (rerun of the sign-off deck with RBL saved). It forward-biases the replica access junctions only into the nanoampere range, reaches no data bitline and does not move SE, so it was kept (design note "rt16x16 read path", section 4).
     - rw at ff, recorded in the design note "rt16x16 read path", section 4.
   * - V6
     - minor
     - `make main` started the ten mismatch samples of rw beside the tt run and ended in make's Error 1 on a missed row.
     - `make main` runs one rw simulation at the chosen corner with --samples 0, prints its figures and names the rows that they miss, and exits 0.
     - `make main` on a fresh clone.

4. Cases from the review of the re-timed read path
==================================================

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 26 20

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by, status
   * - W1
     - serious
     - Replica cells that copy a weaker cell stretch the replica trip unless k I_cell stays near 800 uA.
     - All 16 cells of the replica column discharge RBL, about 1 mA at tt, and two row drivers in parallel drive RWL with the drawn column's strap.
     - wordline_to_se (rw.t_wl_se, at most 350 ps) at every corner. Runs in CI.
   * - W2
     - serious
     - An SE buffer of 135 ps makes the untracked term most of dv_se, so the ratio over corners and crossings reaches 2.2 to 2.5.
     - SE buffer with a high threshold (0.8 V at tt), a stronger set stack and driver, and a delay of about 100 ps at tt.
     - The ratio goal in CI, and the ratio over the corners and crossings together in the design note "rt16x16 crossing runs".
   * - W3
     - serious
     - The 3.4 pJ budget did not close on the levers named.
     - A budget and a lever for each block group, with the measured figure beside it, in the design note "rt16x16 read energy", section 1. Offset target near 7 mV.
     - read_energy (pending with three recorded attempts), sa_offset. Run in CI.
   * - W4
     - serious
     - After SE the bitline falls 1.5 times faster, and 190 ps of further conduction adds 0.3 to 0.6 V of swing.
     - DONE starts from the replica trip through a gate of its own, and the row driver ends the wordline sooner.
     - bitline_low (rw.bl_low, at least 500 mV) at every corner. Runs in CI. The SE to wordline fall time is still about 170 ps at tt, not 50 ps, see the design note "rt16x16 read path", section 3.
   * - W5
     - serious
     - A longer access device without a longer pull-up slows the write at fs.
     - Pull-up L = 1.6 um, twice the access length.
     - write_time (bitcell_write.write_ns, at most 1.0 ns) at every corner, and fs at 0 C and 85 C among the crossings.

5. Cases from building the read-path model and the self-test
=============================================================

The model was built against one read of the whole macro at each corner, and every disagreement was followed to its cause. The controller was reviewed through its bench, whose fault cases were each run on a copy with a known defect.

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 26 20

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by, status
   * - X1
     - serious
     - With a 50 ps step limit, rw read dV_SE 11% high at tt (273 to 276 mV against 242 to 245 mV with a 5 ps limit), because the SE crossing and the bitline split were interpolated across one step (design failure note 13).
     - A source in rw and in the model's macro read forces a time point every 20 ps through each timed read.
     - rw at every corner and in the mismatch samples, and the model's macro read. Run in CI. The crossing runs and the trials of the design note "rt16x16 read path" were made before the fix, and their dV_SE figures are high by about as much.
   * - X2
     - serious
     - A replica wordline that rises after the selected wordline adds bitline swing that no replica cell tracks, and no row bounded it. One replica row driver left out moved RWL 22 to 33 ps behind the wordline.
     - New row replica_wordline_skew: RWL at 50% no later than the selected wordline and at most 50 ps ahead, in a read that follows another address.
     - replica_wordline_skew (wordline_skew.t_skew_ps) at every corner. The planted fault is now tests/faults/replica_fast_driver.patch, since the replica wordline has a driver of its own (section 6). Run in CI.
   * - X3
     - minor
     - The first wordline bench left its load cells at their metastable point and held the address still, and gave RWL 4 ps ahead where the macro showed 22 ps (design failure note 14).
     - Load cells start from a stored 0, and the bench clocks the macro's registers and rt_control into a read that follows another address.
     - replica_wordline_skew and the model's wordline waveforms. Run in CI.
   * - X4
     - serious
     - The first-order relation of the read path overestimates dV_SE by 29% at tt, mostly because RWL lifts RBL about 0.2 V above VDD through the 32 long access devices before it falls, and the wordline edge delays both cells' current.
     - The model solves both bitlines in time with the wordline waveforms, the measured current tables and the wordline coupling (design note "rt16x16 read-path model").
     - model_agreement at every corner, 8.5% worst on the earlier read path; 16.8% at ss on the leaner one, pending. Run in CI.
   * - X5
     - minor
     - The controller compared Q with a plain inequality, which an unknown Q passes in simulation.
     - The compare uses the case inequality, and the bench also counts an unknown Q after a read as a failure.
     - bist (bist_bench) around the behavioural memory. Run in CI.

6. Cases from the review of the drawn core
==========================================

The macro with its core drawn was reviewed by running it, with the replica bitlines, sense nodes and control saved at ff. The read path that followed (design note "rt16x16 read energy", section 3) answers these cases, and each is held by a row in CI or by a recorded run.

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 26 20

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by, status
   * - Y1
     - serious
     - RBL rose to 2.23 V and fell to -0.575 V at ff in every read, RBLB reached 2.55 V in writes, and thin-oxide devices saw up to 2.55 V.
     - RBLB tied to VDD at the replica precharge, column and amplifier. A 2 um PMOS gated by RWL restores RBL as RWL falls, and rt_replica_driver lets RWL fall slowly. DONE is held from X, so the restored RBL cannot restart the wordline.
     - replica_bitline_high (rw.rbl_over, at most 300 mV) and replica_bitline_low (rw.rbl_under, at least -300 mV) at every corner. Run in CI.
   * - Y2
     - serious
     - The sense nodes lagged the bitlines through two series PMOS, and the latch resolved while still tied to them. bl_diff and a settled offset bench could not show it.
     - One 1.5 um isolation PMOS a side, gated by SEI, which rises before the central footer's SE, so the sense nodes are frozen before the latch resolves. The offset bench ramps both bitlines at the column's slope, so both sense nodes lag as in a read, and the lower one leads by the searched differential.
     - The gate-input amplifier of section 7 has no isolation path: its decision inputs are the gates on BL and BLB, so the differential at its inputs is dv_se itself, held by bl_diff and bl_diff_mismatch at 60 mV (more than five offset limits) at every corner and in 10 mismatch samples. The rows sense_margin and sense_margin_mismatch, which measured the isolated sense nodes, were removed with those nodes. sa_offset on the ramp bench. Run in CI.
   * - Y3
     - serious
     - The sign-off took 340 CPU minutes on a clean clone.
     - func on a 5 ns clock, rw with its closing idle cycle replaced by the write after a read, the design benches of the old decoder removed.
     - CI's times in the README: about 170 CPU minutes estimated, over the aim of 150, not met; the whole CI's CPU time was not measured in a green run.
   * - Y4
     - serious
     - With steps up to 200 ps, func read a word wrong at sf.
     - Rerun with the failing read's nodes saved: one 117 ps step through the latch decision reversed the sign of the regenerating latch (time constant about 30 ps), not a race (design failure note 15). func keeps the 50 ps limit.
     - func at every corner and in 3 mismatch samples. Run in CI.
   * - Y5
     - minor
     - SE fell before ISO rose, so a low sense node reconnected to a bitline under precharge.
     - ISO and SEI are gone. The gate-input amplifier of section 7 restores its own sense nodes while SE is low, and no sense node reaches a bitline.
     - sense_idle rows and func (Q checked through every write and idle cycle). Run in CI.
   * - Y6
     - minor
     - The fix for ISO pulsing low in a write depended on a 36 to 44 ps gap, and rw had no read followed by a write.
     - ISO and SEI are gone. In a write SE stays low, so the sense nodes are held at VDD and no RDEN pulse can reach the amplifiers. rw writes word a right after its first timed read and then reads word b.
     - q_hold_in_write (rw.q_write_mv, at most 100 mV) at every corner. Run in CI.

7. Cases from the review of the leaner read path
================================================

The leaner read path was reviewed by running it on func's 5 ns clock with reads of a word and its complement alternately. The amplifier was then replaced by a gate-input latch with its own footer and local restore (design note "rt16x16 sense path"). Each case below names the row or run that covers it. The figures are from the clean-clone CI run named in the README unless a design run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 26 20

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by, status
   * - Z1
     - serious
     - At ss on the 5 ns clock the low sense node was restored through its bitline, and the next read began with -21 mV on the bitlines and -26 mV on the sense nodes, of the wrong sign for a read of the complement, with the shared tail 0.3 V below its rest.
     - The bitlines drive only the input gates, every amplifier has its own footer, and the sense nodes, the pair drains and the tail are restored inside the amplifier while SE is low (design failure notes 21 and 31). A read after a write needed the write wordline to end sooner and a 2 um equalizer (design failure note 22). rw runs the 5 ns clock and times a read after its complement. The amplifier's tail S is now held at VDD while SE is low (M10, design failure note 27), since the input pair alone left it below its rest after a read. The bitlines float only from address_ready to the wordline (design failure note 26).
     - restore_leftover (rw.dv_left, the larger of BL-BLB and SAO-SAOB of either sign where the selected wordline passes VDD/10, at most 5 mV) at every corner: 0.70 mV worst (sf), 0.51 mV at tt. read_at_limit (limit_read.errors, a cell weakened by a 0.47 V higher access threshold to 59.9 mV at SE at ss on the extracted core, read right after its complement, 0 errors) at every corner: 0 errors. The four timed reads of rw agree within 4% in dv_se at each corner. CI run of commit f7a3990.
   * - Z2
     - serious
     - model_agreement failed at ss because rw compared the model with a read that carried the restore's history.
     - The amplifier's history is gone (Z1), the address copy follows the address registers in every read (design failure note 25), and the tail restore (design failure note 27) makes the bitline load after a read the same as in the model's charge table. The comparison is still on the read that follows its complement.
     - model_agreement at every corner: 9.7 to 12.0%, met. CI run of commit f7a3990.
   * - Z3
     - minor
     - SE and SEI crossed 50% within a few picoseconds, so the footer conducted while the isolation devices still did.
     - SEI and the isolation devices are gone, so no edge is left for SE to follow.
     - no row needed; func and rw at every corner. Run in CI.
   * - Z4
     - minor
     - The drawn amplifier had 9.81 mV of offset without mismatch at tt, balanced by a tuned drain length.
     - rt_sense is drawn again as a mirror image about its centre line, with a cross-quad input pair and shielded crossing buses, and no tuned length.
     - sa_offset_nominal (offset.vos_abs, at most 2 mV) at every corner of rt16x16 and at tt, ss, ff of rt_sense's own configuration: 0.39 mV worst over the five corners (ff) and on the cell alone (ff), with the tail restore drawn on the centre line. CI run of commit f7a3990.
   * - Z5
     - minor
     - rw timed no read after an idle cycle, where the wordline-to-SE time at ss was 368 ps.
     - rw ends with an idle cycle and a timed read. The address copy made every read start alike, the PR stack is 2.2 um and the SE driver 20 um (design failure notes 25 and 27).
     - wordline_to_se at every corner: 337 ps worst (ss), the four reads within 4 ps of each other at each corner, met. CI run of commit f7a3990.
   * - Z6
     - minor
     - Sense nodes and bitlines rose 68 to 86 mV above VDD during the restore, and SEI's rise lifted both bitlines.
     - SEI is gone and the sense nodes are restored by PMOS to VDD, not through the bitlines. The bitlines still rise about 80 mV above VDD as PCH_B rises, by gate coupling of the precharge devices.
     - rw at every corner (bl_low, dv_left). Run in CI.
   * - Z7
     - serious
     - The offset bench ramped both bitlines through the decision, reading the offset about 1.5 times low (10.6 mV held).
     - Held differential; 6 um pair, 0.42 um footer (design failure note 29).
     - sa_offset, run in CI.
   * - Z8
     - serious
     - After a read the pair drains stayed near 1.14 V; the offset after a read was 9.00 mV.
     - Bench reads ahead; M11, M12 restore FA, FB (design failure note 31).
     - sa_offset, run in CI.

8. Cases from the input timing
==============================

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 26 20

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by, status
   * - T1
     - serious
     - D needed 0.65 to 1.45 ns of hold, so a register on the same edge wrote the next cycle's data.
     - Clock gate dlclkp_4 on the CLK pin (design failure note 28).
     - func_launched and hold rows. Run in CI.
   * - T2
     - minor
     - Documents said an access completes while CLK is high, but at ss Q settles about 0.7 ns after CLK falls.
     - Q is given as valid the access time after the rising edge.
     - access_time, run in CI (commit ca1d771).
   * - T3
     - minor
     - Documents said a kit register on the clock meets the hold; a dfrtp_1 on CE and WE failed at ff.
     - Section 3 names the dfxtp_1 and the controller's hold margin.
     - Documents only.
