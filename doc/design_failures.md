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
