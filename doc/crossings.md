# rt16x16 crossing runs

The sign-off corners pair the slow process with high temperature and the fast process with low temperature. The crossings that they leave out were run once outside CI on the re-timed design with the precharge, replica column, SE buffer and sense amplifier drawn and extracted, and every other leaf schematic. Each run was `signoff sim signoff/rt16x16.toml func rw snm sense_idle bitcell_write --corner C --at ... --samples 0` (func alone in a second run where the first was stopped for lack of memory).

## 1. Process, supply and temperature

These runs were made before the rw bench forced its 20 ps time points (design failure note 13), so the differentials below are high by about 11% at tt, and the wordline-to-SE times by about 12 ps. They were not run again.

The results are given in the table below. func wrote and read its 32 words with no error in every crossing, every figure meets its limit and every row of the project's own holds.

| Crossing | func errors | tacc (ns) | dv_se least (mV) | dv_se greatest (mV) | WL to SE (ps) | lowest bitline (mV) | write (ns) | rsnm (mV) | sense-node droop (mV) |
|---|---|---|---|---|---|---|---|---|---|
| ss at 0 C, 1.62 V | 0 | 2.72 | 276 | 277 | 312 | 985 | 0.616 | 453 | 0.32 |
| ff at 85 C, 1.62 V | 0 | 1.83 | 223 | 225 | 234 | 1066 | 0.494 | 405 | 0.52 |
| sf at 0 C, 1.62 V | 0 | 2.39 | 315 | 317 | 270 | 882 | 0.521 | 394 | 0.21 |
| fs at 85 C, 1.62 V | 0 | 2.12 | 200 | 201 | 278 | 1149 | 0.593 | 459 | 0.50 |

The slowest write among the crossings is at ss and 0 C (0.616 ns), and at fs it is slower at 85 C (0.593 ns) than at 0 C (0.517 ns, a sign-off corner). All stay under the 0.671 ns of the ss corner and the row's 1.0 ns. Note that the access time at ss is longer at 0 C (2.72 ns) than at 85 C (2.57 ns), because the kit's threshold voltages rise more in the cold than the mobility gains at 1.62 V.

## 2. Passives against transistors

The macro has no resistor or capacitor of the kit, so the kit's own low and high passive sections move nothing in it. Its passives are the extracted wiring of the drawn core and the estimated wire loads. The crossing was therefore run on copies of the rw runs at ss and ff of the sign-off design in which every capacitor of the project's cells, of the drawn core's extraction and of the wire estimates was scaled by 0.85 at ss and by 1.15 at ff (the kit cells kept their extraction). The scaling was made by a scratch script outside the project and the decks were run in ngspice with the sign-off's start-up file.

| Crossing | tacc (ns) | dv_se (mV) | WL to SE (ps) | lowest bitline (mV) | e_read (pJ) |
|---|---|---|---|---|---|
| ss transistors, wire capacitance x 0.85 | 2.53 | 227 to 229 | 304 | 1071 | 5.63 |
| ff transistors, wire capacitance x 1.15 | 1.37 | 303 to 317 | 168 | 1234 | 9.19 |

## 3. Ratio over corners and crossings

Over the sign-off corners (README, section 3) and every crossing above together, the largest differential is 317 mV (ff with high wire capacitance, and sf at 0 C) and the smallest 200 mV (fs at 85 C), a ratio of 1.58 against the limit of 2.2.
