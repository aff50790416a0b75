# Hand analysis of sa_latch on SKY130

The estimates of farsen/analysis are set beside the benches at one point each, as *Farsen architecture*, section Hand analysis, asks. Each one runs in CI on the extracted sa_latch and fails CI when it leaves its band. The band is 0.67 to 1.5 times the simulated figure for every estimate, so an estimate or a bench that is wrong by a factor of 2 in either direction lands outside it while the ratio stays between 0.75 and 1.33. A swapped sign gives a ratio below zero.

| estimate | module | run in CI by | compared with | row or check |
|---|---|---|---|---|
| energy | farsen/analysis/energy.py | the energy bench's post | e_sense_fj at tt, the same run | energy_estimate |
| delay | farsen/analysis/delay.py | the delay bench's post | t_sense_ps at tt, the same run | delay_estimate |
| offset | farsen/analysis/offset.py | the command bench offset_estimate | the sigma of the 40 samples of offset_sigma at tt | `make estimates` after `signoff run` |
| fault offset | farsen/analysis/offset.py | the command bench offset_estimate | the mean of latch_w_half's 40 samples at tt, less the design's mean | `make estimates` after `signoff run` |
| bitline split | farsen/analysis/bitline.py | the column_read bench's post | split_bl_mv and split_q_mv of the read of 0 from cell 15 at tt, the same run | bitline_estimate and lag_estimate |

The offset and delay estimates take their operating points from one deck of farsen/analysis/operating.py. It holds two copies of the extracted sa_latch with SAE high, one with q joined to qb (the metastable point) and one with q and qb held at VDD (the start of the sense). Each estimate reads the one value of every figure that it needs through farsen/analysis/figures.py, which also holds the band.

The offset rows are statistics over samples that signoff runs one at a time, so no post of a single run sees the sigma. `make estimates KIT=sky130` (farsen/analysis/agree.py) reads each sample's vos_mv from the run folder of the last whole `signoff run`, the design's and those of the faults check's run of latch_w_half, and compares them with the figures that offset_estimate printed. .ci/run calls it after the SKY130 run.

The figures below come from `signoff run signoff/sky130.toml` at commit dd5c37c and from `make estimates KIT=sky130` on that run.

| estimate | estimate | simulated | ratio |
|---|---|---|---|
| energy (fJ) | 177.9 | 181.9 | 0.978 |
| delay (ps) | 244.9 | 227.1 | 1.078 |
| offset sigma (mV) | 6.23 | 5.28 | 1.179 |
| fault offset (mV) | 126.9 | 97.47 | 1.302 |

The energy estimate is described in *Sizing of sa_latch on SKY130*, section Energy.

## Offset

Each device's share is its threshold sigma from the kit times the offset bench's shift per volt of its threshold, and the estimate is the quadrature sum of the shares. This is the budget that *Farsen architecture*, section Blocks, designs against, with every device counted, and the project row offset_budget holds it at 6.5 mV or less.

The threshold sigma of one finger is read from the kit's model files, as the delvto of its subcircuit with a draw of one less the delvto with none. For sky130_fd_pr__nfet_01v8 that is 3.356 mV um over the root of W L, times the short-channel factor (0.008 x 8 / L + 0.992)(0.035 x 7 / W + 0.965)(0.001 x 56 / (W L) + 0.999). For sky130_fd_pr__pfet_01v8 it is 5.856 mV um over the root of W L with no factor. Each finger is its own instance with its own draw. The kit's oxide term is commented out in these models, and they hold no mobility term, so the threshold is the only mismatch.

The shift is measured by the offset bench itself, unchanged, on a copy of the extracted netlist in which one device's gate is fed through a source that lowers it by that device's sigma. For either type this moves the device's current as a threshold higher by the same amount would. One run with no source gives the offset with no mismatch, and each device's share is its run less that one. The bisection steps by 0.11 mV (half VDD either side in 16 trials), so a share below that reads as zero.

| devices | W / L (um) | sigma Vt (mV) | share of each finger (mV) |
|---|---|---|---|
| nmos pair, 2 fingers a side | 1.3 / 0.5 | 5.84 | 3.08 and 2.97 |
| pmos pair, 2 fingers a side | 0.42 / 0.15 | 23.33 | 0.77 and 0.71 |
| output inverter pmos | 1.26 / 0.15 | 13.47 | 0.22 |
| output inverter nmos | 0.64 / 0.15 | 32.77 | 0.11 on DOUT, 0 on DOUTB |
| tail, isolation gates, precharge, dummies | | 5.8 to 23.3 | 0 |

The nmos pair sets the offset. Its sensitivity is about 0.52 a finger, so a threshold shift of a whole side of two fingers reaches the input at about 1.04 to 1. The pmos pair's sensitivity is about 0.03, so its sigma of 23 mV a finger adds only 1.5 mV in quadrature. The quadrature sum is 6.23 mV against a sample sigma of 5.28 mV. A sample sigma of 40 is uncertain by about 11 %, and the sum treats each share as linear in its threshold.

## Fault offset

The planted fault latch_w_half draws side B of the nmos pair (drain qb, gate q) at half width. The estimate is a first-order model of the sense. While q and qb fall together from VDD to the latch's metastable point, each node is discharged by its pair device, and the latch integrates the difference of the two currents. With the side B devices at a ratio r of their width, side B carries r times the current of side A at the same gate voltage, and the current factors differ by (1 - r) / ((1 + r) / 2), two thirds for r of one half. The drain junction of side B on qb shrinks by the same part, so qb falls faster for its current, and the capacitances differ by the cut junction over the capacitance of qb. In square law the current of a pair device over its g_m is half its overdrive, and over the fall from an overdrive V_s to V_e the input that balances both differences is

    V_os = (1/2) x (V_s - V_e) / ln(V_s / V_e) x (current factor difference - capacitance difference)

that is, half the logarithmic mean of the overdrive over the fall. A positive V_os needs BL above BLB. Two operating points of the extracted netlist at tt give the overdrive of a side A finger, vgs less vth, with SAE high. One holds q and qb at VDD, the start of the sense, and the other ties q to qb, the metastable point. The junction is taken at zero bias with the tt constants of the netlist reader, and the capacitance of qb is its whole load on the extracted netlist.

| term | value |
|---|---|
| overdrive at the start of the sense | 0.8295 V |
| overdrive at the metastable point | 0.1459 V |
| logarithmic mean | 0.3934 V |
| current factor difference | 0.6667 |
| drain junction cut from qb | 0.566 fF of 26.36 fF |
| capacitance difference | 0.0217 |
| estimate | 126.9 mV |
| fault's shift in 40 samples at tt | 97.47 mV |

The model overstates the shift by 30 %. In a transient of the extracted netlist made by hand, which is not kept as a result, the tail took about 60 ps to fall after SAE rose, so the overdrive starts near zero and not at its value with the tail settled, and the model leaves out the pmos pair, which turns on once q and qb fall a threshold below VDD. The first estimate that the review of the isolated latch recorded (DR12), (root 2 - 1) times the overdrive at VDD, gives 0.34 V, three and a half times the shift.

The capacitance term is small here. On the extracted netlist with no mismatch, halving the width of side B alone gave 109 mV and halving its junctions as well 103 mV, a change of 6 mV, where the model gives 0.5 x 0.393 x 0.0217 = 4.3 mV. Those two runs were made by hand on a scratch copy of the deck and are not results.

## Delay

The estimate is the regeneration of the bench's input, t = (C / g_m) ln(V_swing / dV0), with dV0 the 100 mV of the delay bench and V_swing half VDD, the level at which the bench reads its outputs. An operating point of the extracted netlist at the corner, with q tied to qb and SAE high, gives the metastable point and the g_m and g_ds of each pair finger. C is the whole load of the slower node on the extracted netlist with the capacitance between q and qb counted twice, as the differential mode sees it, with gates at their full oxide capacitance and junctions at zero bias.

| term | value at tt |
|---|---|
| metastable point | q and qb at 0.7946 V |
| differential capacitance of qb | 29.49 fF |
| g_m of the nmos and pmos pair fingers on qb, less their g_ds | 271.9 uS less 7.28 uS |
| tau | 111.5 ps |
| ln(0.9 V / 0.1 V) | 2.197 |
| estimate | 244.9 ps |
| delay bench | 227.1 ps |

The post at commit dd5c37c also worked out two phases that the estimate does not add. The common fall of q and qb from VDD to the metastable point, at the current of the start of the sense, took 66.7 ps, and the rising output with its load to half VDD took 87.1 ps. Added to the regeneration in series they gave 398.7 ps, 1.76 times the bench, because the phases overlap. The difference between q and qb grows while the nodes fall, and the output leaves VSS as soon as its node falls below the metastable point, which lies at about the inverter's threshold. No figure rested on the two phases, so they were taken out of the post. The same ratio was 1.107 at ss_hot (363.1 ps against 328.0 ps) and 0.987 at ff_cold (153.7 ps against 155.6 ps) in runs of `signoff sim signoff/sky130.toml delay --corner CORNER` at commit 4a52d63, which the row does not hold.

## Bitline split

The estimate is the post of the column_read bench, farsen/analysis/bitline.py. It is compared with the read of 0 from cell 15, in which BL falls, at the bitlines and at q and qb inside sa_latch as SAE crosses half VDD. The cell's read current I flows into C_BL for the develop time less the time that the rise of the word line takes. C_BL counts the latch nodes behind the isolation gates and the input gates on them (*Design review of the Farsen plan*, DR9). q lies behind its isolation gate of resistance R and follows BL with the lag tau. q's window ends earlier than the bitline's by the time that the rise of SAE takes from the gate. qb lies behind its own gate, of resistance R_b, on BLB, which does not fall. It is tied to q through C_qqb and follows q's fall as a high-pass of gain C_qqb / C_qb and time constant tau_b. The split that the latch sees is the fall of q less the fall of qb.

    dV_BL = (I / C_BL) (t + (C_q / C_b) tau (1 - exp(-t / tau)))
    dV_q  = (I / C_BL) (t_q - tau (1 - exp(-t_q / tau)))
    dV_qb = (C_qqb / C_qb) (I / C_BL) tau_b (1 - exp(-t_q / tau_b) - tau (exp(-t_q / tau) - exp(-t_q / tau_b)) / (tau - tau_b))
    split at q = dV_q - dV_qb

C_b is C_BL - C_q, tau is R C_b C_q / C_BL and tau_b is R_b C_qb. t is the develop time less the word line's lost time, and t_q is t less the lost time of SAE. Every element is measured on the run's own models and cells. I is the current that BL gives with the word line at VDD after a write of 0. C_BL, C_q, C_qb and C_qqb are taken from an AC run at 1 MHz, in which the column, sa_latch and the write driver are idle at VDD and each latch node is driven while its bitline and the other node are held. R and R_b are taken from a DC sweep of each gate with its sides 10 mV apart, at the mean level of the gate's sides at the end of q's window. The word line's lost time is (t_end - t_wl) - Q / I, where t_wl is the word line's crossing of half VDD through the bench's driver and Q is the charge that the cell draws from BL, less that drawn from BLB, up to t_end. It is the time in which the cell at its whole current would draw the charge that it does not draw while its word line rises.

The isolation gate is a PMOS whose source is q, its higher side. It enters saturation once SAE passes the bitline's level less |V_tp|, and it stops conducting only when SAE reaches q's level less |V_tp|, which lies above half VDD. The lost time of SAE is therefore taken from the gate itself, as the integral over the rise of SAE of 1 - I_gate(SAE) / I_gate(SAE at rest), with the gate's sides at their levels at the end of q's window. The waveform of SAE comes from a transient of the helpers' sae_driver with the extracted sa_latch as its load. The pull of qb on q through C_qqb and the fall of BLB as qb draws charge through its gate are left out. In a linear network of the tt elements they move the split at q by about 3 % up and 1 % down.

The figures below come from `signoff run signoff/sky130.toml` in .ci/run on a clean clone of commit fd1b6a1. The rows bitline_estimate and lag_estimate hold tt only, and the post prints its figures at every corner.

| term | tt | ss_hot | ff_cold |
|---|---|---|---|
| read current I (uA) | 144.4 | 74.94 | 245.9 |
| C_BL (fF) | 37.40 | 38.73 | 36.63 |
| C_q, with qb held (fF) | 15.23 | 15.68 | 15.05 |
| C_qb, with q held (fF) | 15.08 | 15.71 | 14.94 |
| C_qqb (fF) | 3.447 | 3.577 | 3.508 |
| R (kohm) at its level (V) | 11.28 at 1.549 | 13.60 at 1.493 | 9.861 at 1.543 |
| R_b (kohm) at its level (V) | 9.23 at 1.78 | 12.08 at 1.61 | 7.317 at 1.944 |
| tau, tau_b (ps) | 101.9, 139.2 | 126.9, 189.7 | 87.43, 109.3 |
| lost time of the word line (ps) | 11.63 | 16.41 | 8.476 |
| lost time of SAE (ps) | 30.25 | 29.49 | 29.90 |
| window of the bitline, of q (ps) | 172.1, 141.8 | 175.0, 145.5 | 170.8, 140.9 |
| fall of q, of qb (mV) | 252.0, 40.78 | 114.0, 19.99 | 476.1, 72.53 |

| corner | bitline estimate (mV) | bitline bench (mV) | ratio | split at q, estimate (mV) | split at q, bench (mV) | ratio |
|---|---|---|---|---|---|---|
| tt | 884.5 | 887.8 | 0.996 | 211.2 | 200.5 | 1.053 |
| ss_hot | 463.6 | 474.8 | 0.977 | 94.03 | 94.33 | 0.997 |
| ff_cold | 1498 | 1440 | 1.041 | 403.6 | 341.2 | 1.183 |

The highest ratio is 1.183 at q at ff_cold, where BL falls to about 0.54 V. Its cause was not traced. Without the fall of qb and the lost time of the word line the ratio at q was 1.398 at tt in `signoff run signoff/sky130.toml` on a clean clone of commit 2908a2f, where an estimate half as large would still have lain inside the band (*Design review*, P18).

tests/test_bitline.py holds each term to a hand case, the closed form of qb's fall to a numerical integration, the elements of a hand network of known values read back through the post's own decks, the band just either side of each bound for each verdict, and an estimate at q twice or half the tt figure outside the band.

