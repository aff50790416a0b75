# Sizing of sa_latch on SKY130

sa_latch is a StrongARM latch. An NMOS tail gated by SAE pulls the sources of the input pair down, the input pair discharges di and dib at a rate set by BL and BLB, and the NMOS and PMOS cross-coupled pairs regenerate lat and latb. While SAE is low, four reset PMOS hold lat, latb, di and dib at VDD, and an equaliser joins each pair. Two inverters drive DOUT from lat and DOUTB from latb, so DOUT rises when BL lies above BLB.

## Sizes

The sizes live in designs/sky130/sa_latch.toml. Each finger is its own SPICE instance.

| device | fingers | W (um) | L (um) |
|---|---|---|---|
| tail | 4 | 0.75 | 0.15 |
| input pair, each side | 4, in ABBA groups of two | 1.00 | 0.25 |
| input dummies | 1 at each end | 1.00 | 0.25 |
| NMOS cross-coupled pair, each side | 2 | 0.80 | 0.15 |
| PMOS cross-coupled pair, each side | 2 | 0.42 | 0.15 |
| reset PMOS and equalisers | 1 each, 6 in all | 0.42 | 0.15 |
| output inverter | 1 | n 0.42, p 0.84 | 0.15 |

The benches drive SAE through benches/sky130/helpers.sp. Its sae_driver is two inverters, n 0.42 and p 0.84 in both stages, and its fo4_load is four inverters of the output inverter's size.

## Results

The figures below come from `signoff run signoff/sky130.toml` at commit 464c8f3, on the extracted sa_latch. The sizes and the layout of sa_latch are those of commit beecd6c, which gave the same figures.

| row | limit | tt | ss_hot | ff_cold | state |
|---|---|---|---|---|---|
| delay (ps) | at most 400 | 242.6 | 368.0 | 163.5 | met |
| energy (fJ) | at most 150 | 211.6 | 174.6 | 252.8 | missed |
| area (um2) | at most 150 | 114.4 | | | met |

DRC, LVS and extraction pass for prim_diffpair, prim_xcpair, prim_precharge and sa_latch in the same run.

## Layout parasitics

The first floor plans gave each net its own metal1 track across the block and placed the devices without regard to symmetry. Their extracted delay at ss_hot was 626 ps to 694 ps, against 285 ps on the schematic with the input pair at 0.50/0.50. The cause was found by running ngspice on the deck that `signoff sim` had written, with the extracted netlist edited. With every wiring capacitor removed the delay fell to between 321 ps and 358 ps, and with only the capacitors of dib removed the latch decided wrongly. The wiring both loaded the latch and unbalanced it.

The present floor plan is mirror-symmetric. The NMOS cross-coupled pair, the output inverters and the PMOS cross-coupled pair are placed as mirror halves about the tail and the reset PMOS. Tracks are packed by the left-edge rule, a mirror pair on opposite halves shares one track level, and a pair whose spans overlap gets equal spans on neighbouring levels, with the inner level taken in turn from row to row. The metal2 columns of a pair lie at mirror positions. With the sizes of commit e3d1e80 this floor plan gave 653 ps at ss_hot, with the two input signs within 8 ps of each other.

## Delay

The delay row is held at ss_hot. The sizes were raised from a slow starting point one step at a time, and each step was laid out, extracted and simulated with `signoff sim signoff/sky130.toml delay --corner C` and `signoff sim signoff/sky130.toml energy --corner C` on the tree of commit e3d1e80 with the sizes changed as listed. The output inverter column gives the PMOS width of the output inverter and of each load inverter.

| step | input W/L | tail | NMOS pair W | output p | ss_hot delay (ps) | ff_cold energy (fJ) | tt energy (fJ) |
|---|---|---|---|---|---|---|---|
| 1 | 0.50/0.50 | 2 x 0.50 | 0.42 | 0.42 | 652.6 | 198.2 | 164.3 |
| 2 | 0.50/0.50 | 4 x 0.75 | 0.42 | 0.42 | 557.8 | 219.3 | 181.1 |
| 3 | 0.50/0.30 | 4 x 0.75 | 0.42 | 0.42 | 544.4 | 203.9 | 168.8 |
| 4 | 1.00/0.25 | 4 x 0.75 | 0.42 | 0.42 | 502.5 | 232.2 | 193.9 |
| 5 | 1.00/0.25 | 4 x 0.75 | 0.60 | 0.42 | 426.9 | 234.6 | 196.4 |
| 6 | 1.00/0.25 | 4 x 0.75 | 0.60 | 0.84 | 385.8 | 248.0 | 207.3 |
| 7 | 1.00/0.25 | 4 x 0.75 | 0.80 | 0.84 | 364.0 | 251.8 | 210.8 |

Step 7 is the committed design. A driver with a second stage of n 0.84 and p 1.68 took step 6 to 354.3 ps at 260.9 fJ, and was not kept.

## Energy

The energy bench counts the charge drawn from the latch's supply and from the SAE driver's supply, from the SAE fall that ends one complete sense, through the reset and the next sense, to the next SAE fall. It integrates the cycle after that as well, and the two agreed within 2 parts per million at every corner. A window from the operating point, where the deck starts in reset with every inner net at VDD, to the first SAE fall gives 103.0 fJ at tt and 125.2 fJ at ff_cold, under the limit, because the recharge of the inner nets falls outside it (the planted fault energy_from_reset, in the same run).

The energy row is not met at any corner, and it stays on the pending list with the figure of the committed design. Step 1, the lowest energy reached, still drew 198.2 fJ at ff_cold and missed the delay row by 253 ps.

The hand estimate in farsen/analysis/energy.py reads the extracted netlist and sums C V VDD over the nets that switch in one reset and one sense. `python3 -m farsen.analysis.energy build/extracted/sa_latch.spice --vdd 1.98` on the extraction of commit beecd6c gives the table below. It takes junctions at zero bias and gates at full oxide capacitance, so it reads about a quarter above the bench (315.5 fJ against 252.8 fJ at ff_cold, and 258.4 fJ against 211.6 fJ at tt).

| net | wiring (fF) | gate (fF) | junction (fF) | swing (V) | energy (fJ) |
|---|---|---|---|---|---|
| tail | 3.70 | 2.71 | 10.42 | 1.18 | 39.3 |
| di | 4.03 | 1.43 | 3.19 | 1.98 | 33.9 |
| dib | 3.94 | 1.43 | 3.19 | 1.98 | 33.6 |
| lat, held side | 5.73 | 6.29 | 1.39 | 0.69 | 18.3 |
| latb, falling side | 5.88 | 6.29 | 1.39 | 1.98 | 53.2 |
| input channel | | 16.65 | | 1.36 | 44.8 |
| SAE | 3.02 | 8.79 | 0.30 | 1.98 | 47.5 |
| SAE driver, inner node | | 2.03 | 0.30 | 1.98 | 9.1 |
| DOUTB with its load | 0.66 | 7.63 | 0.82 | 1.98 | 35.7 |

The limit allows about 38 fF at 1.98 V. The channel of a 1 um2 input pair alone costs about 45 fJ, because reset pulls that channel up from VDD, and the SAE net, the falling latch node and the output with its load each cost 35 fJ to 55 fJ. The sizes that meet the delay row at ss_hot add gate and junction capacitance to these nets. No step of the table came within 48 fJ of the limit, and without any wiring the estimate still gives about 230 fJ for the committed design.

## Offset

The offset rows have no bench yet. To see whether the sizes can meet them later, a scratch deck outside the repository, at commit beecd6c, bisected the input difference in 13 trials over plus and minus 200 mV, one mismatch sample a run, with `signoff sim` and 40 samples at tt. The figures are indications for the offset bench, not results.

| sizes | netlist | sigma (mV) |
|---|---|---|
| committed design | schematic | 28.1 |
| committed design | extracted | 41.9 |
| reset PMOS 1.68/0.6, both cross-coupled pairs 1.0/0.3 | schematic | 9.1 |
| the same with the input pair at 2.0/0.5 | schematic | 4.4 |
| the same with the input pair at 2.0/0.5 | extracted | 5.6 |

Larger reset PMOS, cross-coupled pairs and input pair each lowered the spread. A run with an ideal SAE edge of 5 ps in place of the driver still gave 32.9 mV on the schematic, so the spread does not come from the SAE edge. The extracted netlist adds a systematic offset of 8.5 mV at tt, with no mismatch, from the remaining asymmetry of the wiring. Meeting the offset rows would need the larger devices of the last rows. Laid out and extracted, those sizes took 566 fJ at ff_cold, 404 ps at tt and 152 um2. No size tried meets the offset, delay and energy rows together on SKY130. The present sizes meet the delay row and leave the energy and offset rows open.
