# rt16x16 sense path

## 1. Design

Each data column ends in one rt_sense, a latch-type sense amplifier, and one rt_output_latch that holds Q between reads. One rt_se_buffer watches the replica bitline and fires SE into all 16 amplifiers.

In rt_sense, the sense nodes SAO and SAOB are the drains of a cross-coupled pair of inverters whose NMOS sources share a tail. An NMOS footer gated by SE connects the tail to VSS. Each sense node reaches its bitline through two PMOS devices in series, one gated by ISO on the bitline side and one gated by SE on the sense-node side. Series devices were chosen over a local NOR because SE turns the inner device off directly, so the bitlines are cut off as the footer turns on, with no gate delay between the two. While ISO is high, two 1 um PMOS pull-ups (driven by a local inverter of ISO) hold both sense nodes at VDD. Without them, the nodes would float between reads, leakage could tip the latch, and the output latch would take that as data.

A read proceeds as follows:
1. ISO falls at the start of the access phase. The pull-ups release and the sense nodes follow the precharged bitlines.
2. The bitline differential develops while SE is low.
3. SE rises. The isolation devices turn off, the footer discharges the tail and the latch resolves. SAOB falls for a 1 and SAO falls for a 0.
4. PCH_B falls, which clears SE. ISO rises and the pull-ups restore both sense nodes.

rt_output_latch has the function of a NAND set-reset latch on the sense nodes: SAOB low sets Q = 1, SAO low sets Q = 0 and both high hold. It is built as two input inverters that drive a NOR latch. A NAND latch wired straight to SAO and SAOB loaded the two nodes differently according to the stored state, because both sense nodes dip to about 1.0 V while the amplifier resolves and the NAND devices begin to switch. That shifted the offset by about 6 mV between Q = 0 and Q = 1. The inverters present the same load in both states, and their threshold lies below the dip.

rt_se_buffer compares RBL with the threshold of an inverter whose output is TRIP. TRIP and RDEN pull a node X low through a two-device stack, and X drives SE and DONE through inverters. While PCH_B is low, a PMOS holds X high, so SE and DONE are low. A keeper on X holds the set state after RDEN falls, and its NMOS leg is cut off by PCH_B, so clearing X does not fight it. RBL falls slowly (about 1 V/ns), so TRIP would otherwise ramp with it. A PMOS gated by X therefore pulls TRIP up once X starts to fall. It is off while X is high and does not move the threshold.

## 2. Ports

The ports are listed below in netlist order.

| Cell | Ports |
|---|---|
| rt_sense | BL BLB SE ISO SAO SAOB VDD VSS |
| rt_output_latch | SAO SAOB Q VDD VSS |
| rt_se_buffer | RBL RDEN PCH_B SE DONE VDD VSS |

Inner nets that benches probe are xse.trip (the threshold stage output) and xsa.tail.

## 3. Device sizes

All devices are nfet_01v8 or pfet_01v8 with the junction areas of the kit's xschem template. Sizes are in micrometres.

| Cell | Device | W | L | Reason |
|---|---|---|---|---|
| rt_sense | M1, M2 latch NMOS | 6 (nf=4) | 0.25 | 1.5 um2 of gate for an offset sigma near 5.5 mV, at L = 0.25 for speed |
| rt_sense | M3, M4 latch PMOS | 3 (nf=2) | 0.25 | 0.75 um2 of gate, half the NMOS area |
| rt_sense | M5 footer | 3 (nf=2) | 0.15 | small, because SE fans out to 17 amplifiers and the input is large |
| rt_sense | M6, M8 isolation, ISO | 1 | 0.15 | light load on the bitline |
| rt_sense | M7, M9 isolation, SE | 1 | 0.15 | same as M6 |
| rt_sense | M10, M11 idle pull-ups | 1 | 0.15 | restore the sense node well within the precharge |
| rt_sense | M12, M13 ISO inverter | 0.84, 0.42 | 0.15 | drives two small gates |
| rt_output_latch | M1, M3 input inverter PMOS | 1 | 0.15 | drives the NOR pull-up |
| rt_output_latch | M2, M4 input inverter NMOS | 0.42 | 0.15 | holds R and S low while idle |
| rt_output_latch | M5, M6 Q pull-up stack | 2.5 | 0.15 | two in series raise 10 fF, with access time to spare |
| rt_output_latch | M7, M8 Q pull-down | 0.75 | 0.15 | clears Q in one stage |
| rt_output_latch | M9, M10 QB pull-up stack | 1 | 0.15 | QB rise is not timed |
| rt_output_latch | M11, M12 QB pull-down | 1.5 | 0.15 | drops QB fast to set Q |
| rt_se_buffer | M1, M2 threshold inverter | 4, 1 | 0.15 | ratio 4 puts Vtrip near 0.77 V |
| rt_se_buffer | M3, M4 set stack | 8 (nf=4) | 0.15 | discharges about 50 fF on X |
| rt_se_buffer | M5 clear | 4 | 0.15 | raises X within the precharge |
| rt_se_buffer | M6 keeper PMOS | 0.42 | 0.5 | weak, the set stack overrides it |
| rt_se_buffer | M7, M8 keeper NMOS | 0.42 | 0.15 | holds X low after RDEN falls |
| rt_se_buffer | M9, M10 SE driver | 16 (nf=4), 4 (nf=2) | 0.15 | 17 amplifiers of 5 um gate and 20 fF of wire |
| rt_se_buffer | M11, M12 DONE driver | 2, 1 | 0.15 | the DONE NOR in rt_control, 10 um of gate |
| rt_se_buffer | M13 threshold snap | 1 | 0.15 | pulls TRIP up once X falls |

Each sense amplifier loads SE with the 3 um footer and two 1 um PMOS gates. It loads each bitline, and therefore the replica bitline, with one 1 um by 0.15 um isolation device (M6 or M8) and, while ISO is low, the sense node behind it.

## 4. Results

Every figure below is printed by a bench under benches/. The block benches were run with `signoff sim signoff/rt16x16.toml sense_resolve se_buffer_delay offset --samples 0 --corner tt,ss,ff,sf,fs --out build/signoff/blocks2`, and the offset sigma comes from the 30 mismatch samples at tt of the sign-off run in the README (`signoff run signoff/rt16x16.toml`), all on the schematic netlists.

The offset, at the five corners without mismatch and as the sigma of 30 mismatch samples at tt, is given below. The search resolves 0.1 mV, so the values without mismatch are at the resolution of the search.

| Figure | tt | ss | ff | sf | fs | Unit |
|---|---|---|---|---|---|---|
| vos, no mismatch | 0.04 | 0.04 | 0.04 | 0.04 | 0.12 | mV |
| vos, sigma of 30 samples | 5.27 | | | | | mV |

The sense_resolve bench reads 0, 1 and 0 with a 60 mV input, and its worst polarity is listed below. resolve is from SE at 50% to the falling sense node at 10% of VDD, q is from SE at 50% to Q at 50%, and latch is from the falling sense node at 50% to Q at 50%.

| Figure | tt | ss | ff | sf | fs | Unit |
|---|---|---|---|---|---|---|
| resolve_ps | 120 | 174 | 89 | 145 | 151 | ps |
| q_ps | 235 | 331 | 176 | 291 | 282 | ps |
| latch_ps | 181 | 248 | 138 | 227 | 212 | ps |

The se_buffer_delay bench ramps RBL down at 1 V/ns into rt_se_buffer with SE loaded by 16 rt_sense and 20 fF. vtrip is RBL when TRIP crosses VDD/2, and tse, tdone and tclear are measured from that instant (tclear from PCH_B falling) to SE or DONE at 50%.

| Figure | tt | ss | ff | sf | fs | Unit |
|---|---|---|---|---|---|---|
| vtrip | 0.768 | 0.646 | 0.899 | 0.634 | 0.669 | V |
| tse_ps | 122 | 167 | 79 | 145 | 163 | ps |
| tdone_ps | 98 | 138 | 60 | 116 | 137 | ps |
| tclear_ps | 302 | 353 | 262 | 334 | 325 | ps |

## 5. Open points

The amplifier's footer was cut from 8 um to 3 um and the output latch to half its first size to save read energy, since the macro presents the amplifier with several hundred millivolts at SE. The resolve and latch delays grew accordingly, and the access time still has more than half of its limit to spare at ss. The SE delay is 122 ps at tt against a target of 100 ps.
