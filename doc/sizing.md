# Sizing of sa_latch on SKY130

sa_latch is an isolated cross-coupled latch. Two PMOS isolation gates join BL to the latch node q and BLB to qb while SAE is low. When SAE rises, the isolation gates open the nodes from the bitlines and an NMOS tail fires the NMOS cross-coupled pair, which is the input of the latch, and the PMOS cross-coupled pair restores the high node. While PRE_N is low a precharge group of two PMOS and an equaliser holds q and qb at VDD. DOUT is driven from qb and DOUTB from q, so DOUT rises when BL lies above BLB.

The StrongARM latch that sa_latch was before is described at the end, as the reason for the change.

## Ports

| port | use |
|---|---|
| BL, BLB | bitlines, joined to q and qb while SAE is low |
| SAE | sense enable, high to decide |
| PRE_N | the column's precharge signal, low to reset q and qb |
| DOUT, DOUTB | outputs, DOUT high when BL was above BLB |
| VDD, VSS | supplies |

## Timing

The benches drive PRE_N and SAE through the drivers of benches/sky130/helpers.sp in one cycle of 2.5 ns, which is the timing that a column must give sa_latch.

| event | time in the cycle |
|---|---|
| PRE_N rises, the lowered bitline falls | 1.0 ns |
| SAE rises | 1.55 ns, 0.55 ns after PRE_N |
| SAE falls | 2.2 ns |
| PRE_N falls | 2.45 ns, 0.25 ns after SAE |
| precharge time, PRE_N low | 1.0 ns |

## Sizes

The sizes live in designs/sky130/sa_latch.toml. Each finger is its own SPICE instance.

| device | fingers | W (um) | L (um) |
|---|---|---|---|
| isolation gates | 1 each | 0.42 | 0.15 |
| NMOS cross-coupled pair, each side | 2, drawn AABB with a dummy at each end | 1.30 | 0.50 |
| PMOS cross-coupled pair, each side | 2, drawn AABB with a dummy at each end | 0.42 | 0.15 |
| tail | 2 | 1.30 | 0.15 |
| precharge group | 3 | 0.42 | 0.15 |
| output inverter | 1 | n 0.64, p 1.26 | 0.15 |

The SAE driver and the PRE_N driver of the benches are two inverters of n 0.42 and p 0.84, and the output load is four inverters of that size.

## Results

The figures below come from `signoff run signoff/sky130.toml` at commit 5b226af, on the extracted layouts.

| row | limit | tt | ss_hot | ff_cold | state |
|---|---|---|---|---|---|
| offset_sigma (mV) | at most 8 | 5.94 | | | met |
| offset_3sigma (mV) | within 24 of zero | -18.04 and +17.61 | | | met |
| delay (ps) | at most 400 | 240.8 | 348.2 | 164.6 | met |
| energy (fJ) | at most 150 | 186.7 | 150.8 | 226.2 | missed |
| area (um2) | at most 150 | 106.3 | | | met |

The mean offset of the 40 samples is -0.21 mV. The project's own rows in the same run were met. q_balance gave 0.00033 fF against 0.05 fF. energy_estimate gave a ratio of 1.041 at tt, and energy_steady a change of 1.7e-4 from one cycle to the next.

| energy by source (fJ) | tt | ss_hot | ff_cold |
|---|---|---|---|
| latch supply | 93.2 | 79.0 | 106.4 |
| SAE driver | 38.9 | 31.5 | 47.5 |
| share of the PRE_N driver | 6.7 | 5.5 | 8.0 |
| bitline sources | 47.8 | 34.8 | 64.4 |
| total | 186.7 | 150.8 | 226.2 |

## Layout

The floor plan has two NMOS rows and two PMOS rows, each region in its guard ring, and is mirror-symmetric about the middle. The q side lies on the left and the qb side on the right.

| row | devices | gates face | strips face |
|---|---|---|---|
| NMOS 1, bottom | tail | the VSS rail | the NMOS pair |
| NMOS 2 | the DOUT and DOUTB inverter NMOS, the NMOS pair | the PMOS region | the tail row |
| PMOS 1 | the inverter PMOS, the isolation gates, the PMOS pair | the NMOS region | the precharge row |
| PMOS 2, top | the precharge group | the VDD rail | the PMOS pair |

Each pair is drawn in two-finger groups around one drain strip, so q and qb each have one shared drain strip and the same diffusion. Four fingers a side are drawn AABBBBAA by the same primitive, and the sizing study below found that four fingers of 0.65 um give a larger spread than two of 1.3 um, so the pair keeps two fingers a side.

A cross-coupled pair cannot be wired as an exact mirror image, because q runs from its drains on the left to its gates on the right and qb the other way. The gates of each half are therefore routed as a net of their own, the far half of q or of qb, with its own metal2 column at the mirror slot of the other. The two halves of q are joined by a metal1 link in the gap between the NMOS and PMOS rings, and the halves of qb by the mirror link one level up. A metal1 shield on the NMOS ring (VSS) lies below the two links and a metal1 shield on the PMOS ring (VDD) above them, so that each link sees one shield, the other link and the same metal2 crossings. The wiring of q and qb is then equal, and only the two shields differ in net. A net with no mirror partner takes the middle column slot or two mirror slots.

The balance check, `python3 -m farsen.analysis.balance` on the extracted netlist, gave on the layout of commit 5b226af:

| coupled to | q (fF) | qb (fF) |
|---|---|---|
| VDD | 2.261 | 2.720 |
| VSS | 1.654 | 1.196 |
| DOUT | 0.116 | 0.320 |
| DOUTB | 0.320 | 0.116 |
| tail | 0.964 | 0.962 |
| SAE | 0.420 | 0.420 |
| the other node | 1.838 | 1.838 |
| total with junctions | 9.7999 | 9.7995 |

The first floor plan of the isolated latch packed the tracks of q and qb on neighbouring levels wherever their spans overlapped, and gave 0.23 fF to 0.53 fF of imbalance, about 11 mV to 26 mV of offset.

## Sizing study on the schematic

studies/sizing/sizing.py takes cases of sizes that differ from the design file, renders each with the junction area and perimeter of the strips that the layout draws, and runs the offset bench over the 40 samples at tt, the delay bench at ss_hot and the energy bench at ff_cold through `signoff sim --schematic`. The table is studies/sizing/table.md.

The table was made by `python3 studies/sizing/sizing.py` at commit 5b226af.

| case | changed sizes | sigma (mV) | mean (mV) | ss_hot delay (ps) | ff_cold energy (fJ) | SA supply (fJ) | SAE driver (fJ) | PRE_N driver (fJ) | bitlines (fJ) | gate area (um2) |
|---|---|---|---|---|---|---|---|---|---|---|
| committed | none | 5.42 | -0.89 | 245.1 | 154.7 | 70.8 | 30.4 | 6.0 | 47.6 | 5.55 |
| tail_narrower | tail.w 1.3 → 0.75 | 5.41 | -0.90 | 262.2 | 145.2 | 68.4 | 23.9 | 6.0 | 47.0 | 5.39 |
| tail_narrowest | tail.w 1.3 → 0.5 | 5.39 | -0.90 | 289.2 | 139.7 | 66.2 | 20.9 | 6.0 | 46.6 | 5.31 |
| pair_narrow | latch_n.w 1.3 → 1.0 | 6.49 | -1.08 | 247.0 | 140.9 | 61.8 | 30.4 | 6.0 | 42.8 | 4.65 |
| pair_short | latch_n.l 0.5 → 0.4 | 6.27 | -1.08 | 208.5 | 145.8 | 63.7 | 30.4 | 6.0 | 45.7 | 4.77 |
| pair_four_fingers | latch_n.fingers 2 → 4, latch_n.w 1.3 → 0.65 | 7.05 | +1.18 | 249.4 | 150.3 | 69.7 | 30.4 | 6.0 | 44.2 | 4.90 |
| pmos_wide | latch_p.w 0.42 → 0.6 | 5.33 | -0.88 | 245.4 | 156.5 | 70.4 | 30.4 | 6.0 | 49.8 | 5.71 |
| isolation_wide | isolation.w 0.42 → 0.6 | 5.36 | -0.87 | 246.0 | 156.4 | 66.3 | 32.1 | 5.9 | 52.2 | 5.61 |
| lean | latch_n.w 1.3 → 1.0, tail.w 1.3 → 0.5 | 6.48 | -1.10 | 282.7 | 126.5 | 58.4 | 20.9 | 5.9 | 41.3 | 4.41 |
| lean_short | latch_n.w 1.3 → 1.2, latch_n.l 0.5 → 0.4, tail.w 1.3 → 0.5 | 6.65 | -1.16 | 245.9 | 127.0 | 57.3 | 20.9 | 6.0 | 42.9 | 4.29 |

The NMOS pair sets the offset. A width of 1.0 um or a length of 0.4 um takes the sigma past 6.2 mV, and four fingers of 0.65 um give more than two of 1.3 um. The tail sets the delay and the SAE driver's share of the energy, and the PMOS pair and the isolation gates change neither offset nor delay by much.

## Energy

The energy row is not met. The hand estimate of farsen/analysis/energy.py on the extracted netlist of commit 5b226af at 1.98 V (`python3 -m farsen.analysis.energy build/extracted/sa_latch.spice --vdd 1.98`) gives the share of each switched net.

| net | wiring (fF) | gate (fF) | junction (fF) | swing (V) | energy (fJ) |
|---|---|---|---|---|---|
| q, falling | 7.69 | 6.01 | 2.11 | 1.98 | 62.0 |
| qb, held | 7.69 | 16.84 | 2.11 | 0.70 | 36.9 |
| tail | 5.78 | 1.92 | 9.07 | 1.15 | 38.2 |
| SAE | 3.79 | 5.82 | 0.30 | 1.98 | 38.9 |
| SAE driver, inner node | | 2.03 | 0.30 | 1.98 | 9.1 |
| PRE_N | 0.45 | 1.71 | | 1.98 | 8.4 |
| DOUTB with its load | 1.48 | 7.71 | 1.19 | 1.98 | 40.7 |
| total | | | | | 234.3 |

The falling node leaves out the channel of the NMOS pair device that it gates (10.8 fF), since that device's source falls with its gate. The estimate reads 1.04 times the bench at tt.

The falling node alone costs about 62 fJ at 1.98 V, the held node 37 fJ, and the output with its fixed load 41 fJ. The NMOS pair's gate, which the offset needs, lies on both nodes. The schematic study above puts the floor with junctions at 126.5 fJ for the leanest case that keeps the sigma near 6.5 mV, and the layout adds about 7.7 fF on each latch node, 5.8 fF on the tail and 3.8 fF on SAE, which is about 70 fJ at 1.98 V. No case comes within 50 fJ of the limit once it is drawn.

The attempts below were drawn and extracted by the same script, `python3 studies/sizing/sizing.py --extracted --cases studies/sizing/extracted.toml --table studies/sizing/extracted.md` at commit e58161e, whose design file equals that of commit 5b226af.

| case | changed sizes | sigma (mV) | mean (mV) | ss_hot delay (ps) | ff_cold energy (fJ) | SA supply (fJ) | SAE driver (fJ) | PRE_N driver (fJ) | bitlines (fJ) | gate area (um2) |
|---|---|---|---|---|---|---|---|---|---|---|
| committed | none | 5.94 | -0.21 | 348.2 | 226.2 | 106.4 | 47.5 | 8.0 | 64.4 | 5.55 |
| small_tail | tail.w 1.3 → 0.5 | 5.45 | -1.04 | 433.5 | 207.6 | 98.4 | 37.4 | 8.0 | 63.8 | 5.31 |
| small_tail_small_inverter | tail.w 1.3 → 0.5, inverter.wn 0.64 → 0.42, inverter.wp 1.26 → 0.84 | 6.42 | +0.91 | 461.6 | 201.0 | 93.6 | 37.4 | 8.0 | 62.0 | 5.12 |
| small_inverter | inverter.wn 0.64 → 0.42, inverter.wp 1.26 → 0.84 | 5.72 | +0.66 | 378.2 | 218.9 | 100.8 | 47.5 | 8.0 | 62.7 | 5.36 |
| narrow_pair | latch_n.w 1.3 → 1.0 | 8.39 | -0.49 | 363.3 | 211.9 | 96.5 | 47.2 | 8.0 | 60.3 | 4.65 |
| short_pair | latch_n.l 0.5 → 0.4 | 6.83 | +0.12 | 304.5 | 216.1 | 97.9 | 47.5 | 8.0 | 62.6 | 4.77 |

| attempt | ff_cold energy (fJ) | what limited it |
|---|---|---|
| small_tail_small_inverter, the lowest energy drawn | 201.0 | the delay row, 461.6 ps at ss_hot |
| narrow_pair | 211.9 | the offset rows, a sigma of 8.39 mV with the extracted wiring against 6.5 mV on the schematic |
| short_pair | 216.1 | the offset design target, a sigma of 6.83 mV |
| small_inverter, the lowest with every other row met | 218.9 | the delay row, 378.2 ps at ss_hot with 22 ps of room |

The committed design takes 226.2 fJ and keeps 52 ps of room under the delay limit at ss_hot. The row stays on the pending list with the best figure, 218.9 fJ with the delay and offset rows met.

## The StrongARM latch

The first sa_latch was a StrongARM latch. An NMOS tail gated by SAE pulls the sources of the input pair down, the input pair discharges di and dib at a rate set by BL and BLB, and the NMOS and PMOS cross-coupled pairs regenerate lat and latb. While SAE is low, four reset PMOS hold lat, latb, di and dib at VDD, and an equaliser joins each pair. Two inverters drive DOUT from lat and DOUTB from latb, so DOUT rises when BL lies above BLB.

### Sizes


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

### Results

The figures below come from `signoff run signoff/sky130.toml` at commit 464c8f3, on the extracted sa_latch. The sizes and the layout of sa_latch are those of commit beecd6c, which gave the same figures.

| row | limit | tt | ss_hot | ff_cold | state |
|---|---|---|---|---|---|
| delay (ps) | at most 400 | 242.6 | 368.0 | 163.5 | met |
| energy (fJ) | at most 150 | 211.6 | 174.6 | 252.8 | missed |
| area (um2) | at most 150 | 114.4 | | | met |

DRC, LVS and extraction pass for prim_diffpair, prim_xcpair, prim_precharge and sa_latch in the same run.

### Layout parasitics

The first floor plans gave each net its own metal1 track across the block and placed the devices without regard to symmetry. Their extracted delay at ss_hot was 626 ps to 694 ps, against 285 ps on the schematic with the input pair at 0.50/0.50. The cause was found by running ngspice on the deck that `signoff sim` had written, with the extracted netlist edited. With every wiring capacitor removed the delay fell to between 321 ps and 358 ps, and with only the capacitors of dib removed the latch decided wrongly. The wiring both loaded the latch and unbalanced it.

The floor plan of commit 752fd84 was mirror-symmetric. The NMOS cross-coupled pair, the output inverters and the PMOS cross-coupled pair are placed as mirror halves about the tail and the reset PMOS. Tracks are packed by the left-edge rule, a mirror pair on opposite halves shares one track level, and a pair whose spans overlap gets equal spans on neighbouring levels, with the inner level taken in turn from row to row. The metal2 columns of a pair lie at mirror positions. With the sizes of commit e3d1e80 this floor plan gave 653 ps at ss_hot, with the two input signs within 8 ps of each other.

### Delay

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

Step 7 was the design of commit 752fd84. A driver with a second stage of n 0.84 and p 1.68 took step 6 to 354.3 ps at 260.9 fJ, and was not kept.

### Energy

The energy bench counts the charge drawn from the latch's supply and from the SAE driver's supply, from the SAE fall that ends one complete sense, through the reset and the next sense, to the next SAE fall. It integrates the cycle after that as well, and the two agreed within 2 parts per million at every corner. A window from the operating point, where the deck starts in reset with every inner net at VDD, to the first SAE fall gives 103.0 fJ at tt and 125.2 fJ at ff_cold, under the limit, because the recharge of the inner nets falls outside it (the planted fault energy_from_reset, in the same run).

The energy row was not met at any corner. Step 1, the lowest energy reached, still drew 198.2 fJ at ff_cold and missed the delay row by 253 ps.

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

### Offset

The offset rows have no bench yet. To see whether the sizes can meet them later, a scratch deck outside the repository, at commit beecd6c, bisected the input difference in 13 trials over plus and minus 200 mV, one mismatch sample a run, with `signoff sim` and 40 samples at tt. The figures are indications for the offset bench, not results.

| sizes | netlist | sigma (mV) |
|---|---|---|
| committed design | schematic | 28.1 |
| committed design | extracted | 41.9 |
| reset PMOS 1.68/0.6, both cross-coupled pairs 1.0/0.3 | schematic | 9.1 |
| the same with the input pair at 2.0/0.5 | schematic | 4.4 |
| the same with the input pair at 2.0/0.5 | extracted | 5.6 |

Larger reset PMOS, cross-coupled pairs and input pair each lowered the spread. A run with an ideal SAE edge of 5 ps in place of the driver still gave 32.9 mV on the schematic, so the spread does not come from the SAE edge. The extracted netlist adds a systematic offset of 8.5 mV at tt, with no mismatch, from the remaining asymmetry of the wiring. Meeting the offset rows would need the larger devices of the last rows. Laid out and extracted, those sizes took 566 fJ at ff_cold, 404 ps at tt and 152 um2. No size tried meets the offset, delay and energy rows together on SKY130. Those sizes met the delay row and left the energy and offset rows open, and sa_latch was changed to the isolated latch above.
