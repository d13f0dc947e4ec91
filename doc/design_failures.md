# rt16x16 design failures

Each failure met while building the macro is recorded below with its symptom, its cause and its fix.

## 1. Every read of the function bench wrong after 100 ns

Symptom: the first func run at tt counted 512 errors, every bit of every read, although the rw bench read correctly.

Cause: benches/write_decks.py printed PWL times with four significant digits, so 104.95 ns and 105.05 ns both became 105 ns. ngspice warned of non-increasing PWL points and the clock and inputs lost their edges after 100 ns.

Fix: PWL times are printed in ns with three decimals, and a check that every PWL is strictly increasing was run on the three decks.

## 2. Access time of 9.9 ns with Q switching at 1.4 ns

Symptom: the rw bench printed tacc = 9.89 ns and a differential of a few microvolts, while the waveforms showed every Q bit switching 1.4 ns after the clock.

Cause: in ngspice's control language `>` and `<` redirect output to a file, so `let above = level > vh` wrote a file named vh and left `above` equal to `level`. The crossing search never matched the expected bit.

Fix: the decks compare with `gt`, `lt`, `eq` and `ne` only, and index a vector into a scalar before comparing it.

## 3. Replica bitline lighter than a data bitline

Symptom: the replica bitline fell 3.7 times faster than a data bitline at tt instead of about 6 times, so the part of the differential that tracks the cell current was a third of its design value.

Cause: in a read a data bitline carries its sense node through the isolation devices, while the replica bitline carried only one isolation device held off.

Fix: the replica bitline pair drives an rt_sense and an rt_output_latch of its own, with the macro's SE and ISO, so both bitlines see the same amplifier load in every phase.

## 4. Replica wordline lighter than a wordline

Symptom: RWL rose ahead of the data wordlines.

Cause: RWL carries the access gates of six replica cells (12 gates) and a wordline carries 16 cells (32 gates).

Fix: rt_replica_column loads RWL with one NMOS whose gate equals 20 access devices.

## 5. Offset that followed the stored Q

Symptom: without mismatch, the sense amplifier's offset moved by about 6 mV between a stored Q of 0 and of 1.

Cause: a NAND set-reset latch wired straight to SAO and SAOB loaded the two sense nodes differently according to its state, because both nodes dip to about 1.0 V while the amplifier resolves and the NAND devices begin to conduct.

Fix: rt_output_latch takes the sense nodes through two equal inverters into a NOR latch, so both nodes see the same load in either state. The offset without mismatch is now within the 0.1 mV resolution of the search.

## 6. ISO pulsed low in a write that followed a read

Symptom: in the control_phases bench, ISO fell for about 0.15 ns at the start of a write or idle cycle that followed a read.

Cause: the registered CE and WE change one register clock-to-Q after PCH_B rises, so RDEN briefly saw the previous cycle's read.

Fix: RDEN also waits for the matched address delay (address_ready), by which time the registers have settled.

## 7. Energy figures merged in the control bench

Symptom: a compose of several measured values gave one value where two were expected.

Cause: ngspice's `compose NAME values $&a $&b` reads a value that starts with a minus sign as a subtraction from the value before it.

Fix: each value in such a list is put in parentheses.

## 8. Access time of 1.6e7 ns

Symptom: with WEN taken from CLK alone (the planted fault of review finding R1), the rw bench printed tacc = 1.58e7 ns for the first timed read, where the read had simply failed to move Q.

Cause: the crossing search started at the CLK crossing. A Q bit that was already at its expected level there was taken as crossing at the first sample, and the interpolation divided by the difference of two equal samples.

Fix: a bit that is already at its level when CLK crosses has no edge in that read, and its crossing is set to the end of the window, so the read prints the whole window as its access time. A test of the deck writer covers it.

## 9. First read after a write that could not show R1

Symptom: with WEN taken from CLK alone, every figure of the rw bench stayed within its limit at tt, although func fails on such a macro.

Cause: rw wrote word a and then word b, and its first read was of b, the word just written with the same data. The write drivers that the fault leaves on at the start of that read pulled the bitline that the read pulls anyway.

Fix: rw writes b first and a second, so the untimed read of b follows a write of opposite data. With the fault, the untimed read returns a's data, the first timed read then sees no Q edge, and access_time fails.

## 10. Differential raised by the drawn replica column

Symptom: dV_SE at tt rose from 373 mV to 410 mV and the wordline-to-SE time from 213 ps to 287 ps when the drawn replica column replaced its schematic.

Cause: the drawn column adds 28 fF of RWL wire (a metal2 strap down the 86 um column) and 11 fF of RBL wire, so the replica trips later, while the data wordlines keep an estimated 10 fF.

Fix: the RWL wire estimate of the decoder was dropped (the replica row driver stands beside the column), the data bitline estimate was raised to the replica's extracted 11 fF, and the SE threshold PMOS was widened from 6 to 10 um, which trips the buffer earlier in the replica fall. dV_SE at tt is 389 mV with the three drawn blocks of that trial.

## 11. Offset over the limit on the drawn amplifier

Symptom: the drawn rt_sense gave an offset sigma of 8.79 mV over the 30 samples of its own configuration, against 8 mV, where the schematic of the same sizes gave 6.87 mV.

Cause: the kit's nfet_01v8 scales its threshold mismatch by a factor of each instance's width and area, (0.035 x 7 / w + 0.965)(0.001 x 56 / (w l) + 0.999), and takes w as the instance's total width whatever nf is. The extraction gives each 1.5 um finger of the latch pair its own instance, which then draws about 15% more threshold sigma than the schematic's one instance of 3 um with nf = 2. Merging the fingers back in a scratch copy gave 7.89 mV, so the layout's parasitics added little. The systematic part was mended before this, by lengthening the shared SAOB drain of the ABBA row (saob_drain in the script), which took the offset without mismatch from -23.8 mV to -0.06 mV.

Fix: the latch was widened to 4 um NMOS and 2 um PMOS (nf = 2). The drawn amplifier now gives 6.89 mV over the same 30 samples, and its offset without mismatch is 0.41, 1.93 and -1.00 mV at tt, ss and ff.

## 12. Wordline to SE over its budget at ss with the drawn core

Symptom: the first sign-off run with all four core blocks drawn missed the row wordline_to_se at ss (414 ps against 350 ps), and at sf and fs (358 and 357 ps), where the schematic had given 304 ps at ss.

Cause: the replica wordline carries the drawn column's metal2 strap, 28 fF, about three times the wire of a data wordline, but was driven by one copy of the row driver. RWL therefore rose later than the wordlines, and the replica tripped later at every corner.

Fix: two row drivers in parallel drive RWL, so it rises about 20 ps ahead of the data wordlines at tt. The time is 218 ps at tt and 312 ps at ss in the clean-clone CI run, and dV_SE at tt fell from 400 to 275 mV.

## 13. Differential at SE read 11% high by the whole-macro benches

Symptom: the read-path model, whose block benches run with steps of 2 to 5 ps, gave a wordline-to-SE time within a few picoseconds of the macro's but a differential that differed by more than the model's own spread. One read of the macro at tt gave dV_SE from 273 to 276 mV with the bench's 50 ps step limit, and from 242 to 245 mV with a 5 ps limit.

Cause: ngspice took 50 ps steps through the wordline edge and the SE rise (the raw time points of the run show it), and the measurement interpolated the SE crossing and the bitline split linearly across one such step while the read bitline was accelerating. Access time moved by only 30 ps, so the coarse step had gone unnoticed.

Fix: benches/write_decks.py places a source in rw and in the model's macro read whose corners force a time point every 20 ps from 0.9 to 2.5 ns after each timed read's clock edge. One read at tt then gives dV_SE from 242.3 to 245.0 mV and a wordline-to-SE time of 207 ps (242.0 mV and 206 ps with a 5 ps limit everywhere), in 60 s of analysis against 42 s before and 247 s with the 5 ps limit. func keeps the 50 ps limit, because it judges bits at strobes 6.8 ns after each edge.

## 14. Wordline bench with its load cells at their metastable point

Symptom: the first wordline_skew bench put RWL 4 ps ahead of the selected wordline at tt, where the macro showed 22 ps, and its wordline rose from 0.2 to 0.9 V in 56 ps against the macro's 84 ps.

Cause: the 16 bitcells that load the wordline had no initial state. With both bitlines at VDD and the wordline low, the operating point left each cell at its metastable point, so neither access device formed a channel until the wordline passed mid-supply, and the wordline carried far less gate charge than in the array. The address was also held still, while in the macro the predecoders switch as WLEN rises.

Fix: each load cell starts from a stored 0, and the bench now clocks the macro's own input registers and rt_control through an idle cycle at address 0 into a read of row 5. RWL leads the wordline by 20 ps at tt and by 17 to 26 ps over the corners, and the wordline's shape at fs lies within 10 ps of the macro's from 0.2 to 1.5 V.

## 15. Wrong reads in func with a 200 ps step limit

Symptom: to cut CI time, func was run with its steps allowed to grow to 200 ps between edges. At tt alone it gave no error in 578 s of analysis against 922 s, but the next clean-clone CI run gave 16 wrong bits at sf (one whole word read wrong, with no Q edge in its window) and one wrong bit in mismatch sample 2, where the 50 ps limit had given none in two runs.

Cause: a step through the latch decision, not a race. The failing read was rerun on the design of that run (commit 375f8f7) at sf with the nodes of the read path saved, once with the 200 ps limit and once with 5 ps time points through that read. The two runs agree sample for sample up to the wordline rise, and the order and timing of PCH_B, RDEN, WLEN, ISO, RWL, the wordlines, RBL, DONE and SE are the same in both within 50 ps, with no pair of events closer than 18 ps (DONE and SE, parallel outputs of the trip). The 200 ps run then takes one 117 ps step from SE at 0.37 V, where every latch had the right sign (SAO minus SAOB at -27.7 mV), to a point where all 16 latches have the wrong sign (+98.5 mV), while the bitlines are 318 mV apart in the right direction. The latch regenerates with a time constant of about 30 ps, and the trapezoidal rule reverses the sign of a growing mode over a step longer than twice that: it predicts about -3.4 times the starting differential, close to what the run shows. The run with 5 ps points reads the word correctly. A third run with the 200 ps limit and 20 ps points from 0.9 to 2.5 ns after every read edge gave no error at sf.

Fix: func keeps the 50 ps limit, which holds every step through the latch decision below twice its time constant. Its clock was shortened instead (design note "rt16x16 read path", section 6).

## 16. Sense nodes held back by a tail at VDD

Symptom: the first run of the shared-tail amplifier at tt gave a bitline differential of 331 to 339 mV at SE but only 36 to 43 mV between the sense nodes.

Cause: a small PMOS held the shared tail at VDD between reads, so that a sense node floating in a write could not drift. With the tail at VDD each latch NMOS is a source follower from the tail into its sense node, and it pulled the falling sense node back up as it tried to follow its bitline.

Fix: the tail pull-up was removed, so the tail rests one threshold below VDD, charged through the latch NMOS. The sense nodes are held at VDD in writes by two 0.42 um PMOS gated by WEB instead. The sense-node differential at tt rose to 147 to 153 mV.

## 17. SE still high at the next read at ss

Symptom: the first five-corner rw run of the new read path printed a wordline-to-SE time of -3,394 ps for two of the three timed reads at ss.

Cause: X, and so SE, is cleared only once RDEN has fallen, so the clear never fights the set stack. RDEN falls through a 0.42 um PMOS gated by PCH_B, and at ss SE fell 5.4 ns after the clock edge, past the start of the next read's measurement window, where the search took the old SE for the new one.

Fix: that PMOS (rt_control MP42) was widened to 1 um, and the rw searches for SE and the wordline now start at the read's own CLK crossing. The lowest bitline and the replica bitline excursions are taken from the same point, because a window that began in the write before the read counted the write's own bitline at 0 V.

## 18. Offset of 27 to 39 mV on the first ramp bench

Symptom: the offset bench rebuilt to drive the amplifier with a bitline ramp gave a sigma of 27.4 mV on the drawn amplifier and 16.6 mV on its schematic, where a settled differential gave 7.05 mV on the same schematic.

Cause: two effects. The bench ramped only the lower bitline and started it just before SEI, so for a small differential its sense node had barely begun to follow through the isolation device, and the sense-node differential grew with the square of the bitline differential near zero. A small offset at the sense nodes then showed as a large one at the bitlines. The NAND output latch tried with the new amplifier also moved the flip point by about 46 mV between a stored 0 and 1, because both sense nodes dip to about 1 V while the latch resolves and the NAND gates kick back.

Fix: the bench ramps both bitlines at the column's slope for 150 ps before SEI, so both sense nodes lag alike, and the lower one starts earlier by the searched differential. The lag itself is held by the sense_margin rows of rw. The output latch with input inverters came back. The latch NMOS went from 4 to 6 um and the isolation devices from 1 to 1.5 um, which gave 7.57 and 8.04 mV on the schematic one at a time and 7.93 mV on the drawn cell together.

## 19. Q moved in every write that followed a read

Symptom: the first clean-clone CI run of the leaner read path counted 256 errors in func at tt, 16 bits in each of the 16 writes that follow a read, and rw read wrong at ss.

Cause: the sense nodes are isolated in a write by SEI, which rises from WEB, the complement of the registered WE. WEB was driven by a 1 and 0.5 um inverter into the SEI NAND and the 34 write-hold devices, and SEI was pulled up in writes by a 2 um PMOS into the isolation line of 17 amplifiers. At tt WEB fell only 90 ps before WEN, and SEI rose 430 ps after WEB, so the write driver pulled a sense node to 75 mV through its isolation device and the output latch took it as data. In a read after a write, WEB rose late in the same way, so SEI was still high when the wordline rose, which made the read after a write at ss wrong.

Fix: the WEB inverter is 4 and 2 um and the SEI pull-up in rt_se_buffer 6 um.

## 20. The first gate-input amplifier drew 137 fJ a column

Symptom: the supply split of the first rw run of the gate-input amplifier at tt (schematic) gave 2.2 pJ to the 16 amplifiers, against about 78 fJ a column in the amplifier's own energy bench.

Cause: while SE is low the footer is off and the input pair, with its gates on the precharged bitlines, charges the tail node S to about 1.05 V. S carries the channel capacitance of both input devices (2 um2 of gate each), so every restore draws about 40 fC from VDD through the pair. The energy bench let SE fall while its bitlines were still low and never restored them, so S charged only later and outside its window.

Fix: the energy bench restores the bitlines before SE falls, as the macro does (131 fJ). The restore devices of the pair's drains were removed, since the drains follow the sense nodes up through the latch NMOS, and the footer went from 2 to 1 um (113 fJ, 5.09 mV sigma). Attempts 11 to 13 in the design note "rt16x16 read energy" give the figures.

## 21. A read after a read began with 11 mV on the sense nodes at ss

Symptom: restore_leftover read 11.0 to 11.7 mV at ss and 11.2 mV at sf for every timed read that followed another read, and 0.8 mV for the read after an idle cycle.

Cause: SE falls about 4.1 ns after the clock edge at ss, and the low sense node was restored through a 0.42 um PMOS that also charges the pair drain and the tail through the latch NMOS. It reached VDD 1.6 ns later, after the next wordline had started.

Fix: the two restore devices are 1 um. The read after a read then starts with at most 0.6 mV at ss.

## 22. A read after a write began with 12 mV on the bitlines at ss

Symptom: with the faster restore, restore_leftover still read 12.1 mV at ss for the read that follows a write of the opposite data, on the bitlines of every column.

Cause: in the write the wordline fell 1.3 ns after CLK, because WLEN_B rose through a 0.84 um PMOS into the five NOR gates of the high predecoder, and PCH_B fell another 0.6 ns after WEN into the 17 precharge cells. The bitline written to 0 V then had 1.3 ns to recover before the next wordline, and the 0.42 um equalizer left about 12 mV between the pair.

Fix: the WLEN_B pull-up in rt_control is 3 um and the PCH_B pull-down 4 um, and the equalizer is 2 um (its cell redrawn). The read after a write starts with 4.1 mV at ss on the schematic.

## 23. SE rose in 250 ps on the drawn amplifiers

Symptom: the first rw run with the drawn amplifier and SE buffer gave a wordline-to-SE time of 314 to 327 ps at tt and 451 ps at ss, where the schematic gave 155 ps and 259 ps, and the wordline fell only 38 ps after SE.

Cause: SE now runs into the footer and the two 1 um restore devices of each of the 16 amplifiers, and the drawn cells add their SE wiring, about three times the load that the 6 um SE driver was sized for. DONE, driven straight from X, ended the wordline while SE was still rising.

Fix: the SE driver is 12 and 4 um (its cell redrawn).

## 24. The offset bench lost its calibration on the drawn amplifier

Symptom: the offset search printed no figure for the drawn gate-input amplifier at tt, and none on the schematic at ss.

Cause: the calibration measured the bitline slope from the first crossings after time zero, and on the extracted load the precharge release dips the bitlines through the same level at 1.1 ns, so the slope came out negative. At ss SE crossed VDD/2 after the 3.5 ns end of the calibration run.

Fix: the slope crossings are searched from 1.9 ns, the calibration runs to 4.5 ns and each search to 5 ns.

## 25. The replica wordline led by twice as much in a read after a read

Symptom: the read-path model matched the read that follows an idle cycle within 4% but gave 23 to 43% more differential than the read that follows its complement. In that read RWL led its wordline by about 60 ps at ss, against about 30 ps after an idle cycle.

Cause: address_ready came from a transistor copy of the address register whose slave was precharged and had no latch to overturn. At ss it switched about 250 ps before the extracted dfxtp_1 address registers. After an idle cycle WLEN_B waited for the CE register, so it fell after the decode. With CE already high it fell on address_ready alone, at the same time as the predecoder NAND2 outputs, and the four PB lines rose 26 to 50 ps later than PR, which waits for WLEN_B only. The same bench that gives the model its waveforms read after an idle cycle, so it never showed the difference.

Fix: the copy is the kit's own dfxtp_1, toggled by an inverter and compared through a pass-gate XOR with a latch of its value before the edge, so address_ready follows the address registers in every cycle and WLEN_B falls after the decode. With RWL and the wordline both started by WLEN_B, the lead fell to 13 ps at ss and RWL lagged at ff, so the PR pull-up stack went from 2.0 to 2.2 um. Its lead moves by about 20 ps for every 0.2 um. The copy added about 110 to 160 ps to the access time at ss, because WLEN_B now waits for the slowest address register in every read (an XOR2 cell from the kit in place of the pass gates had added about 250 ps).

## 26. Leakage left 5.4 mV on the bitlines at ss

Symptom: with the kit-cell address copy, restore_leftover read 5.3 to 5.4 mV at ss for the read that follows a write, where it had read 4.4 mV.

Cause: the precharge was released when CLK rose, and the bitlines floated until the wordline rose about 1.5 ns later. At ss and 85 C the 14 other cells of the column, all holding 0 from power-up, leak through their access devices into one bitline of each pair, and the later wordline gave them longer. The bitline pair drifted about 5 mV apart after its full restore.

Fix: PCH_B is held high by address_ready instead of CLK, so the bitlines float only for the few hundred picoseconds before the wordline. RDEN then no longer waits for PCH_B, which would have held X back beyond the replica trip, and address_ready falling clears it before the precharge starts. The leftover is below 0.5 mV at ss.

## 27. A read after a read got 11% less differential

Symptom: with every timed read on the same wordline-to-SE time, rw at tt still gave 260 to 265 mV at SE for the reads that follow a read and 278 to 291 mV for those that follow a write or an idle cycle, in every column alike. The model, whose bitline charge is measured with the amplifier at rest, was 23 to 25% above the macro.

Cause: the amplifier's tail S is pulled to VSS in every read and was recharged only through the input pair, whose current dies away as S nears VDD less one threshold. At the next wordline S was still below its rest, so the input pair was further on and its gate channel loaded both bitlines more. A write or an idle cycle leaves S alone.

Fix: a 0.42 um PMOS (M10) holds S at VDD while SE is low, so the pair is off before every read. The reads then spread by 3 to 4% at each corner. Its gate adds to the SE line, so the SE driver went from 16 to 20 um to keep the wordline-to-SE time at ss within 350 ps.

## 28. The data registers took the next cycle's D from a register on the same edge

Symptom: with every input from a kit dfxtp_1 on the macro's CLK pin (the launched bench), the four writes stored the next cycle's data and the reads returned 72 wrong bits at ff and at ss and 0 C. The hold bench gave D0 to D15 a hold of 0.65 ns at ff, 0.85 ns at tt and 1.45 ns at ss and 0 C, against 0.20, 0.25 and 0.40 ns for A, CE and WE. Every func and rw deck changes the inputs half a period before the edge, so none of them launched an input after the edge.

Cause: the data registers were clocked by a dlclkp_1 behind the clock buffer. Driving the 16 registers and 25 fF of wire, it raised CLKD (in the first 13 ns of the hold deck, rerun with the clock nets saved) 654 ps after the CLK pin at ff, 789 ps at tt and 1,275 ps at ss and 0 C, where CLKI reached the address registers after 192, 232 and 356 ps. No pin figure or constraint carried that delay.

Fix: the clock gate is a dlclkp_4 on the CLK pin beside the clock buffer, so CLKD rises 191 ps (ff), 247 ps (tt) and 373 ps (ss, 0 C) after the pin, against 178, 217 and 332 ps for CLKI, which lost the gate's load. The hold of D is 0.20 ns at ff and 0.40 ns at ss and 0 C, within one 50 ps step of A. launched then reads and writes with no error at both corners (all figures here from design runs, `signoff sim signoff/rt16x16.toml BENCH --corner C --samples 0`). The controller's constraints carry the 0.25 ns hold of the fast corner as the minimum output delay toward the macro. rw at tt gave 7.17 to 7.34 pJ for the read energy, against 7.19 to 7.35 pJ before, and an access time 15 ps shorter.

## 29. The offset bench read the amplifier's offset about 1.5 times low

Symptom: with the differential held through the decision at the precharge level (one bitline there, the other below it, both floating from 30 ps before SE's half crossing), the drawn amplifier's offset sigma over 30 samples at tt was 10.64 mV (10.56 mV on its own configuration), against 8 mV. The sign-off bench had given 6.77 mV.

Cause: the offset bench ramped both bitlines at the column's slope from 150 ps before SE and on through the decision, so at SE both input gates were about 200 mV below their rest and still falling, a common mode that no read presents. At the precharge level the input pair runs at its largest overdrive and has the least gain ahead of the latch. Design runs of the offset bench without mismatch, with a 10 mV source in series with one gate, moved the flip by 10.3 mV for an input device and by 6.0 mV for a latch NMOS (2/0.15 um, whose threshold sigma is 11.1 mV in 60 single-device samples), so the latch NMOS carried about 85% of the variance. A longer or wider latch NMOS raised that shift as much as it cut its sigma.

Fix: the bench holds the differential as above and measures it at SE's half crossing. The input pair went from 4 to 6 um (two 3 um fingers, L 0.5 um) and the footer from 1 to 0.42 um, which lower the pair's overdrive, and the latch NMOS shift fell to 3.9 mV per 10 mV. The sigma is 5.57 mV (5.50 mV on the cell's own configuration) in the CI run of commit ca1d771. An 8 um pair gave 4.52 mV, but its gate on the replica bitline moved the wordline-to-SE time at ss from 337 to 349 ps (limit 350); the 6 um pair gives 342 ps. With the 8 um pair, restore devices of 0.6 um, tried to win that back, cut the differential at SE at ss to 147 mV in two of the four timed reads (205 to 213 mV with 1 um), so they stay at 1 um. That trial also left M10's gate open in the layout, because the M8 and M9 gates stopped just past their own narrower diffusion, short of M10's feed; LVS caught it, and the gates now run up to the feed at any width. The wider pair costs about 0.4 pJ of read energy at tt. The other figures here are from design runs, `signoff sim signoff/rt16x16.toml BENCH --corner C` and `signoff run signoff/rt_sense.toml`.

## 30. The read-path model missed its agreement at tt with the wider input pair

Symptom: with the 6 um input pair of note 29, model_agreement read 15.06% at tt (limit 15%): the model gave 290.0 mV at SE and the macro 252.1 mV, where the 4 um pair had given 308.8 and 272.9 mV (13.2%).

Cause: each timed read of the model bench's macro run follows a read, which pulls the amplifier's pair drains FA and FB to about 0.14 V. While SE is low they recover only through the latch NMOS and the input pair, and in the model bench's macro read at tt (rerun with the amplifier's nodes saved) they stood at 1.14 V when the next wordline rose, 0.73 V below the bitlines, against 1.46 V after a long idle. The input pair is then at its threshold and its channel loads the bitline. The model's bitline charge was measured with the amplifier at rest, so it missed that load, and a wider pair made the miss larger.

Fix: the bitline-charge run of the model pulses SE for 250 ps in the precharge, 1.6 ns before its measuring current starts, so the amplifier is as a read leaves it. The bitline capacitance at tt went from 28.6 to 30.6 fF and the agreement to 5.1 to 7.6% at the five corners (design runs, `signoff sim signoff/rt16x16.toml model --corner C --samples 0`).

## 31. The offset grew when a read followed a read on the 5 ns clock

Symptom: the offset bench decided once from the DC operating point, so the amplifier decided at rest. With a read ahead on the same amplifier at the macro's own SE and precharge timing at tt (SE high 2.39 ns, low 2.66 ns, the precharge on from 1.88 to 4.59 ns after SE's rise), the drawn amplifier's offset sigma over mismatch samples 1 to 30 at tt was 9.00 mV, against 8 mV and 5.57 mV from rest. Each sample kept its sign and grew; the figure returned to the rested one only after about 8 ns of SE low.

Cause: a read pulls the input pair's drains FA and FB low. While SE was low they recovered only through the latch NMOS and the input pair, to about 1.14 V at the next read at tt, the level that design failure note 30 found in the model's macro run. The pair then started near its threshold, so the latch NMOS mismatch reached the input with less gain ahead of it. The offset bench and the amplifier's own configuration had decided from rest, which no read on the 5 ns clock does.

Fix: the offset bench runs the read ahead, once reading 0 and once reading 1, with the higher bitline at 1.884 V where the precharge leaves it (1.88 V in the macro). In rt_sense two minimum PMOS on SE (M11, M12, 0.42/0.15 um) hold FA and FB at VDD while SE is low, so they stand at 1.800 V at the measured read's SE. The sense-node restores M8 and M9 went from 1 to 0.6 um, which keeps the gate on SE at 0.432 um2 an amplifier; the 0.6 um trial of note 29 had lost differential because the pair drains were then restored through M3 and M4, and with their own restore rw at ss gives 237 to 241 mV at SE. Attempt 1, the only one: 6.75 mV sigma with the read ahead (`signoff run signoff/rt_sense.toml`, and both configurations in the CI run of commit 2d4db11), and 6.51 mV (M8, M9 at 1 um) and 6.60 mV (at 0.6 um) on a hand-edited copy of the earlier extracted netlist with the two devices added. The cost, from design runs of rw (`signoff sim signoff/rt16x16.toml rw --corner C --samples 0`): wordline to SE at ss 346.2 ps (342 before, limit 350), from 0.65 fF more SE wiring an amplifier; access time 3.27 ns at ss (3.17 before); read energy at tt 7.95 to 8.11 pJ (7.53 to 7.70 before).
