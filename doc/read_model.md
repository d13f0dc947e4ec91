# rt16x16 read-path model

## 1. Relation

The replica bitline fires SE when it has fallen from VDD to the SE buffer's threshold, and the read bitline falls from the same wordline edge until SE. To first order, with step wordlines and constant currents and capacitances,

    dV_SE = (C_RBL / C_BL) (VDD - Vtrip) / k + (I_cell / C_BL) t_SE

The transistors of this macro depart from that form in three ways that each move dV_SE by more than the model's 15% allowance. The wordlines take about 150 ps to rise, so both the replica and the read cell reach full current only late in the read. RWL pushes charge onto RBL through the channels and overlaps of 32 access devices of L = 0.8 um, which lifts RBL about 0.2 V above VDD before it falls. The selected wordline does the same to both bitlines of the pair, more to the read side, whose access device forms a channel, than to the other. The model (model/rt_model.py) therefore solves the discharge of each bitline in time:

    C_RBL(V) dV_RBL/dt = -I_RBL(V_RWL(t), V_RBL) + C_c,RBL(V_RWL) dV_RWL/dt
    C_BL(V)  dV_BL/dt  = -I_cell(V_WL(t), V_BL)  + C_c,read(V_WL)  dV_WL/dt
    t_SENSE            = t(V_RBL = Vtrip) + t_SE
    dV_SE              = V_BLB(t_SENSE) - V_BL(t_SENSE),   V_BLB = VDD + Q_c,ref(V_WL) / C_BL

Here I_RBL is the current of all k replica cells together, the coupling capacitances C_c are the charge that a rising wordline pushes onto a bitline per volt of its rise, and Q_c,ref is that charge integrated for the bitline that carries no current. With step wordlines, no coupling and constant tables the equations reduce to the first-order relation, which tests/test_model.py checks.

## 2. Parameters

Each parameter comes from a block run at the corner, made by the command bench model (model/model_bench.py) through the sign-off tool's corner header and cell netlists. The drawn precharge, replica column, SE buffer and amplifier enter as their extracted layouts, the other leaves as schematics. The runs are listed in the next table.

| Parameter | Run (model/decks/, or benches/) | How |
|---|---|---|
| I_cell(V_WL, V_BL) | cell_current | DC sweep of both bitline and wordline on one cell holding 0 |
| I_RBL(V_RWL, V_RBL) | replica_current | the same on the replica column, with its precharge |
| C_BL(V) | bitline_cap | a 50 uA current drawn from BL of rt_column (16 cells, wire, precharge, write driver, amplifier left as a read leaves it by an SE pulse 1.6 ns before), Q(V) from the charge drawn |
| C_RBL(V) | replica_cap | the same on RBL with its precharge, the replica column, the SE buffer's input and the replica amplifier |
| C_c,RBL, C_c,read, C_c,ref | replica_coupling, cell_coupling | bitline held at VDD, wordline ramped over 100 ps and over 400 ps; the difference of the two currents over the difference of the slopes |
| V_WL(t), V_RWL(t) | benches/wordline_skew.sp | the macro's registers, rt_control, rt_decoder and the replica path, in a read of row 5 that follows an idle cycle at address 0 |
| Vtrip | se_threshold | DC sweep of RBL into the SE buffer with RDEN low, RBL where the first stage crosses VDD/2 |
| t_SE | se_delay | RBL replayed from the model's own solution into the SE buffer with its 17 amplifiers and the DONE load, RBL at Vtrip to SE at VDD/2 |
| sigma of I_cell | cell_mismatch | 100 cells in one run, each its own mismatch draw (seed 101) |
| sigma of the offset | offset_mc | 30 amplifiers in one run on bitline pairs of C_BL, each searched by bisection to 0.16 mV (seed 202) |

The transistors' figure, dv_sim, is the least dV_SE of 32 column reads in one run of the whole macro that reads word 5 and then word 10, made by the same generator and measurement as the rw bench. That run is the model's own, because benches share no results.

## 3. Agreement

The model's figures at each corner are given in the next table, from the model bench of the clean-clone CI run that the README of commit 79821b2 names, on the read path of that time; sections 6 to 8 follow the changes since. The first-order column evaluates the relation of section 1 with the same block figures, I_cell at full wordline and a bitline at VDD.

| Corner | dv_model (mV) | dv_sim (mV) | error (%) | first order (mV) | WL to SE, model (ps) | WL to SE, macro (ps) |
|---|---|---|---|---|---|---|
| tt | 245.1 | 246.8 | 0.7 | 317.5 | 213 | 206 |
| ss | 224.1 | 206.6 | 8.5 | 275.1 | 312 | 306 |
| ff | 253.7 | 268.9 | 5.7 | 348.7 | 154 | 146 |
| sf | 241.5 | 233.2 | 3.6 | 311.7 | 263 | 258 |
| fs | 221.0 | 213.7 | 3.4 | 280.2 | 258 | 251 |

The row model_agreement (at most 15%) holds with 8.5% at ss, its worst corner. The first-order relation would miss it by 29% at tt. The model's time from wordline to SE runs 5 to 8 ps longer than the macro's at every corner. Each step of the model was added because a comparison showed the effect, as follows:

1. Step wordlines and DC currents gave 290 mV at tt, but a wordline-to-SE time of 153 ps against the macro's 218 ps. The wordline edge was added.
2. The macro's own figure then moved by 11% with its time step (design failure note 13). With that mended, the model read 6 to 12% low at four corners and its wordline-to-SE time ran 8 to 30 ps short.
3. The wordline bench had its load cells at their metastable point (design failure note 14). Mended, the wordlines matched the macro's within 10 ps, and the short time remained.
4. A replay of the model's RBL against the wordline bench's own showed RBL lifted to 2.02 V at tt as RWL rose, which delayed the trip by 16 ps. The RWL coupling was added, and the model then read 4 to 19% high.
5. The same coupling on the read bitline, and the smaller one on the other bitline of the pair, gave the figures above.

What the model still leaves out is the kick of SE on the reference bitline (about 18 mV at fs, which raises dv_sim), the early conduction of the isolation devices as the pull-ups release, and the bitline's own fall coupling back onto the wordline.

## 4. Read failure per bit

A bit is read wrongly when its differential at SE, less the spreads, falls below the amplifier's offset. Three spreads are combined in quadrature: the read cell's current, which scales the read bitline's fall; the mean current of the k replica cells, whose spread is 1/sqrt(k) of one cell's and which moves the trip; and the amplifier's offset. The first two enter through the model's sensitivities, found by moving each current by 1% and solving again:

    sigma_dV^2 = (S_cell sigma_I/I)^2 + (S_replica sigma_I/I / sqrt(k))^2 + sigma_os^2
    P_fail     = Phi(-dV_SE / sigma_dV)

The figures of the same run are given in the next table. P_fail is printed as its base-10 logarithm, because it lies far below what a double can hold near 1 and far below what any transient run could reach.

| Corner | sigma_I/I (%) | sigma_os (mV) | sigma_dV (mV) | dV_SE / sigma_dV | log10 P_fail |
|---|---|---|---|---|---|
| tt | 1.86 | 7.64 | 8.85 | 27.7 | -168.5 |
| ss | 2.05 | 7.67 | 8.91 | 25.2 | -139.2 |
| ff | 1.65 | 7.56 | 8.63 | 29.4 | -189.5 |
| sf | 1.96 | 7.51 | 8.84 | 27.3 | -164.0 |
| fs | 2.30 | 7.52 | 9.00 | 24.6 | -132.8 |

Note that the amplifier's offset is most of sigma_dV at every corner, and that the model's offset sigma from lumped bitlines (7.6 mV at tt) is close to the offset bench's 6.98 mV on the column's own load. The Gaussian tails are taken as they are, so these figures say that mismatch of the kind the kit models cannot fail a read of this design. Defects, supply noise and the SE buffer's own mismatch are not in the model.

## 5. Running it

`make model CORNER=ss` runs the command bench at one corner. It prints every parameter, dv_model, dv_sim, dv_error and p_fail_log10, and exits non-zero when any run fails or prints no figure. One corner takes about 3.5 minutes of CPU, of which the macro read is 1.5 and the offset search 1.

## 6. Agreement on the gate-input read path

With the gate-input amplifier the model misses model_agreement at every corner. The macro read of the model bench now sets Q with an untimed read of word b and then times word a and word b, so that each timed read follows a read of its complement. The design run of `signoff sim signoff/rt16x16.toml model --corner tt,ss,ff,sf,fs --samples 0` on the final design gave the figures below.

| Corner | dv_model (mV) | dv_sim, worst column (mV) | dv_error (%) |
|---|---|---|---|
| tt | 383.6 | 290.3 | 32.1 |
| ss | 308.5 | 215.5 | 43.1 |
| ff | 454.5 | 368.8 | 23.2 |
| sf | 350.3 | 264.2 | 32.6 |
| fs | 336.6 | 244.8 | 37.5 |

The model's wordline-to-SE time agrees with the macro within 3% at every corner (265.5 against 258.4 ps at tt, 377.7 against 361.6 ps at ss), so the error is in the differential, not in the timing of SE. An earlier run of the same bench, whose first timed read followed an idle cycle, showed where it comes from. At fs its read after the idle cycle gave 322.7 mV, 4% under the model, and its read after the complement 249.6 mV. The same split appears on a 7 ns clock (325 and 258 mV), so it does not come from the restore. In a read after a read, CE is already high, so WLEN_B falls as soon as address_ready rises, about 25 ps earlier at ss than after an idle cycle, where it waits for the CE register. PR follows WLEN_B directly, while the PB line that selects the wordline still waits for the address bits, so RWL leads its wordline by about 60 ps at ss in a read after a read against about 30 ps after an idle cycle. The wordline_skew bench, from which the model takes both wordline waveforms, gives 27.6 ps at ss. SE then fires earlier against the wordline, and the read bitline has 20 to 30 ps less to fall.

The circuit keeps this leftover, so the model would have to carry it, and the fix belongs in the replica path. One attempt started RWL from a NOR of the four gated PB lines inside rt_replica_driver, so that RWL waits for the same decode as the wordline. RWL then lagged its wordline by 83 ps at tt and 118 ps at ss (wordline_skew, design run), because the NOR and the replica inverter into the strap of the replica column are slower than the row driver into its wordline, and it was not kept. A replica path that waits for the address decode and still leads the wordline by a bounded skew is the next step. model_agreement stays pending.

## 7. Agreement after the address copy and the tail restore

The address copy of design failure note 25 removed the history that section 6 found in the replica path, and every timed read then saw the same wordline-to-SE time within 6 ps at each corner. The model still gave 22.8 to 25.1% more differential than the macro at every corner, with its wordline-to-SE time within 1%. The macro's own reads showed why: those that followed a read got about 11% less differential than those that followed a write, because the amplifier's tail had not recovered and its input pair loaded both bitlines (design failure note 27), while the model's bitline charge is measured with the amplifier at rest. With the tail held at VDD while SE is low, the design run of `signoff sim signoff/rt16x16.toml model --corner tt,ss,ff,sf,fs --samples 0` gave the figures below.

| Corner | t_wl_se model (ps) | t_wl_se macro (ps) | dv_model (mV) | dv_sim, worst column (mV) | dv_error (%) |
|---|---|---|---|---|---|
| tt | 230.9 | 228.0 | 308.8 | 275.6 | 12.0 |
| ss | 334.8 | 335.2 | 257.3 | 232.6 | 10.6 |
| ff | 171.3 | 169.4 | 354.9 | 322.3 | 10.1 |
| sf | 286.9 | 287.0 | 286.9 | 261.5 | 9.7 |
| fs | 280.5 | 279.7 | 272.7 | 247.1 | 10.4 |

model_agreement is met at every corner. With the data registers' clock gate on the CLK pin (design failure note 28), the CI run of commit 0303239 gave 9.8 to 13.2%, with the macro's differential at tt 2.7 mV lower and the model's unchanged. Section 8 gives the part of the remaining excess that came from the amplifier's state.

## 8. Agreement with the amplifier as a read leaves it

With the 6 um input pair of design failure note 29, the model read 15.06% high at tt. Each timed read of the model bench's macro run follows a read, which pulls the amplifier's pair drains to about 0.14 V, and they recover only through the latch NMOS and the input pair. In that run at tt, rerun with the amplifier's nodes saved, they stood at 1.14 V when the next wordline rose, 0.73 V below the bitlines (1.46 V after a long idle), so the input pair was at its threshold and its channel loaded the bitline. The model's bitline charge had been measured with the amplifier at rest. The bitline_cap run now pulses SE for 250 ps in the precharge, 1.6 ns before its measuring current starts, and the design runs of `signoff sim signoff/rt16x16.toml model --corner C --samples 0` gave the figures below (design failure note 30), as did the CI run of commit ca1d771.

| Corner | C_BL (fF) | t_wl_se model (ps) | t_wl_se macro (ps) | dv_model (mV) | dv_sim, worst column (mV) | dv_error (%) |
|---|---|---|---|---|---|---|
| tt | 30.62 | 234.0 | 232.0 | 271.2 | 252.1 | 7.6 |
| ss | 31.78 | 339.9 | 340.4 | 225.1 | 214.2 | 5.1 |
| ff | 29.49 | 173.1 | 171.3 | 312.7 | 294.4 | 6.2 |
| sf | 30.25 | 290.9 | 290.8 | 251.2 | 238.7 | 5.2 |
| fs | 31.69 | 284.7 | 283.5 | 239.0 | 227.5 | 5.1 |

At tt the measurement with the amplifier at rest gave 28.64 fF. The model still reads 5 to 8% high. One difference that it does not hold, and that was not tested as the cause, is that the macro's bitlines start each read about 70 mV above VDD, lifted through the precharge devices' gates as PCH_B rises, with PCH_B still rising as the read bitline falls, where the model's charge table is measured from VDD downward.

Since the pair-drain restore of design failure note 31, the amplifier brings FA and FB back to VDD while SE is low, so a read leaves it as a long idle does, and the bitline_cap run's SE pulse no longer changes the state it measures. The CI run of commit 2d4db11 gave the figures below; the bitline capacitance fell by 1.3 to 2.2 fF, as the input pair's channel, now off before SE, would explain; that cause was not tested on its own.

| Corner | C_BL (fF) | t_wl_se model (ps) | t_wl_se macro (ps) | dv_model (mV) | dv_sim, worst column (mV) | dv_error (%) |
|---|---|---|---|---|---|---|
| tt | 28.86 | 237.6 | 235.2 | 294.6 | 277.0 | 6.4 |
| ss | 29.60 | 344.4 | 344.5 | 246.5 | 237.1 | 4.0 |
| ff | 28.17 | 176.0 | 173.9 | 335.9 | 316.4 | 6.2 |
| sf | 28.46 | 295.3 | 294.8 | 273.1 | 260.8 | 4.7 |
| fs | 29.66 | 288.7 | 287.1 | 261.1 | 251.8 | 3.7 |
