# Sizing of sa_latch on SKY130

sa_latch is an isolated cross-coupled latch. Two PMOS isolation gates join BL to the latch node q and BLB to qb while SAE is low. When SAE rises, the isolation gates turn off and part the nodes from the bitlines, and an NMOS tail fires the NMOS cross-coupled pair, which is the input of the latch, and the PMOS cross-coupled pair restores the high node. While PRE_N is low a precharge group of two PMOS and an equaliser holds q and qb at VDD. DOUT is driven from qb and DOUTB from q, so DOUT rises when BL lies above BLB.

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

| event | time in the cycle, at the driver inputs |
|---|---|
| PRE_N rises, the lowered bitline falls | 1.0 ns |
| SAE rises | 1.55 ns, 0.55 ns after PRE_N |
| SAE falls | 2.2 ns |
| PRE_N falls | 2.5 ns, 0.3 ns after SAE |
| precharge time, PRE_N low | 1.0 ns |

Every edge takes 50 ps, and the times are those of the start of each edge. The offset bench holds its second SAE and PRE_N high for 2 ns, so that an input near the offset has time to regenerate.

## Sizes

The sizes live in designs/sky130/sa_latch.toml. Each finger is its own SPICE instance.

| device | fingers | W (um) | L (um) |
|---|---|---|---|
| isolation gates | 1 each | 0.42 | 0.15 |
| NMOS cross-coupled pair, each side | 2, drawn AABB with a dummy at each end, the dummies tied to VSS | 1.30 | 0.50 |
| PMOS cross-coupled pair, each side | 2, drawn AABB with a dummy at each end | 0.42 | 0.15 |
| tail | 2 | 1.30 | 0.15 |
| precharge group | 3 | 0.42 | 0.15 |
| output inverter | 1 | n 0.64, p 1.26 | 0.15 |

The SAE driver and the PRE_N driver of the benches are two inverters of n 0.42 and p 0.84, and the output load is four inverters of that size.

## Results

The figures below come from `signoff run signoff/sky130.toml` at commit 8d53e08, on the extracted layouts.

| row | limit | tt | ss_hot | ff_cold | state |
|---|---|---|---|---|---|
| offset_sigma (mV) | at most 8 | 5.28 | | | met |
| offset_3sigma (mV) | within 24 of zero | -16.14 and +15.57 | | | met |
| delay (ps) | at most 400 | 227.1 | 328.0 | 155.6 | met |
| energy (fJ) | at most 150 | 181.9 | 145.6 | 223.7 | missed |
| area (um2) | at most 150 | 103.6 | | | met |

The mean offset of the 40 samples is -0.29 mV. The project's own rows in the same run were met. q_balance gave 0.00059 fF and q_coupling 0.028 fF, each against 0.05 fF. energy_estimate gave a ratio of 0.978 at tt, and energy_steady a change of 9.1e-5 from one cycle to the next.

| energy by source (fJ) | tt | ss_hot | ff_cold |
|---|---|---|---|
| latch supply | 86.4 | 73.4 | 98.8 |
| SAE driver | 37.5 | 30.4 | 45.7 |
| share of the PRE_N driver | 6.7 | 5.5 | 8.0 |
| bitline sources | 51.3 | 36.3 | 71.2 |
| total | 181.9 | 145.6 | 223.7 |

The bitline sources count only the energy that they deliver. The latch nodes push charge back into the lowered bitline as they follow it after PRE_N rises, and that energy is not taken off.

## Layout

The floor plan has two NMOS rows and two PMOS rows, each region in its guard ring, and is mirror-symmetric about the middle. The q side lies on the left and the qb side on the right.

| row | devices | gates face | strips face |
|---|---|---|---|
| NMOS 1, bottom | tail | the VSS rail | the NMOS pair |
| NMOS 2 | the DOUT and DOUTB inverter NMOS, the NMOS pair | the PMOS region | the tail row |
| PMOS 1 | the inverter PMOS, the isolation gates, the PMOS pair | the NMOS region | the precharge row |
| PMOS 2, top | the precharge group | the VDD rail | the PMOS pair |

Each pair is drawn in two-finger groups around one drain strip, so q and qb each have one shared drain strip and the same diffusion. Four fingers a side are drawn AABBBBAA by the same primitive, and the sizing studies below found that four fingers of 0.65 um give a larger spread than two of 1.3 um, so the pair keeps two fingers a side, drawn AABB. That pair is not common-centroid, so a process gradient across it is not cancelled. The models hold no gradient, so no row of the specification sees it, and the pending list carries it as miss:pair_not_common_centroid.

The dummies of the NMOS pair have their gates and outer strips on VSS. Tied to the tail, as first drawn, they added two end strips and a full-width track to the tail.

A cross-coupled pair cannot be wired as an exact mirror image, because q runs from its drains on the left to its gates on the right and qb the other way. The gates of each half are therefore routed as a net of their own, the far half of q or of qb, with its own metal2 column at the mirror slot of the other. The two halves of q are joined by a metal1 link in the gap between the NMOS and PMOS rings, and the halves of qb by the mirror link one level up. A metal1 shield on the NMOS ring lies below the two links and another over the PMOS ring above them, both on VSS, so that each link sees one shield, the other link and the same metal2 crossings. The upper shield has no contact to the n+ ring under it and takes VSS from the VSS columns. A net with no mirror partner takes the middle column slot or two mirror slots.

The balance check, `python3 -m farsen.analysis.balance` on the netlist that `signoff extract` writes, gave on the layout of commit 8d53e08:

| coupled to | q (fF) | qb (fF) |
|---|---|---|
| VDD | 1.700 | 1.728 |
| VSS | 2.675 | 2.648 |
| DOUT | 0.126 | 0.298 |
| DOUTB | 0.298 | 0.126 |
| BL | 0.082 | 0.006 |
| BLB | 0.006 | 0.082 |
| tail | 0.322 | 0.322 |
| SAE | 0.430 | 0.430 |
| the other node | 1.745 | 1.745 |
| total with junctions | 9.5243 | 9.5249 |

The row q_balance holds the totals within 0.05 fF, and the row q_coupling holds the coupling of q to each net within 0.05 fF of the coupling of qb to its mirror net (DOUT to DOUTB, BL to BLB, any other net to itself). The greatest such difference is 0.028 fF, to VDD, where the two links lie over rings of different nets.

The first floor plan of the isolated latch packed the tracks of q and qb on neighbouring levels wherever their spans overlapped, and gave 0.23 fF to 0.53 fF of imbalance, about 11 mV to 26 mV of offset. A later one had a VSS shield below the links and a VDD shield above them, which left the totals equal but gave q 0.46 fF more to VSS and qb 0.46 fF more to VDD, so that a dip of VDD against VSS would have become a difference between the nodes.

## Sizing study on the schematic

studies/sizing/sizing.py takes cases of sizes that differ from the design file, renders each with the junction area and perimeter of the strips that the layout draws, and runs the offset bench over the 40 samples at tt, the delay bench at ss_hot and the energy bench at ff_cold through `signoff sim --schematic`. The table is studies/sizing/table.md.

The table was made by `python3 studies/sizing/sizing.py` at commit 8d53e08.

| case | changed sizes | sigma (mV) | mean (mV) | ss_hot delay (ps) | ff_cold energy (fJ) | SA supply (fJ) | SAE driver (fJ) | PRE_N driver (fJ) | bitlines (fJ) | gate area (um2) |
|---|---|---|---|---|---|---|---|---|---|---|
| committed | none | 5.44 | -0.89 | 239.7 | 164.4 | 69.0 | 30.4 | 6.0 | 59.0 | 5.55 |
| tail_narrower | tail.w 1.3 → 0.75 | 5.42 | -0.89 | 253.6 | 155.7 | 66.9 | 23.9 | 6.0 | 58.9 | 5.39 |
| tail_narrowest | tail.w 1.3 → 0.5 | 5.40 | -0.91 | 275.8 | 150.6 | 65.0 | 20.9 | 6.0 | 58.8 | 5.31 |
| pair_narrow | latch_n.w 1.3 → 1.0 | 6.51 | -1.07 | 242.7 | 151.3 | 60.8 | 30.4 | 5.9 | 54.2 | 4.65 |
| pair_short | latch_n.l 0.5 → 0.4 | 6.27 | -1.07 | 203.7 | 155.2 | 62.3 | 30.4 | 6.0 | 56.5 | 4.77 |
| pair_four_fingers | latch_n.fingers 2 → 4, latch_n.w 1.3 → 0.65 | 7.06 | +1.16 | 246.7 | 163.4 | 68.9 | 30.4 | 6.0 | 58.1 | 4.90 |
| pmos_wide | latch_p.w 0.42 → 0.6 | 5.34 | -0.88 | 240.0 | 164.7 | 68.4 | 30.4 | 6.0 | 59.9 | 5.71 |
| isolation_wide | isolation.w 0.42 → 0.6 | 5.37 | -0.88 | 240.5 | 173.7 | 66.1 | 32.1 | 5.9 | 69.6 | 5.61 |
| lean | latch_n.w 1.3 → 1.0, tail.w 1.3 → 0.5 | 6.48 | -1.10 | 272.6 | 138.3 | 58.0 | 20.9 | 5.9 | 53.4 | 4.41 |
| lean_short | latch_n.w 1.3 → 1.2, latch_n.l 0.5 → 0.4, tail.w 1.3 → 0.5 | 6.66 | -1.15 | 235.1 | 138.2 | 56.8 | 20.9 | 5.9 | 54.5 | 4.29 |

The NMOS pair sets the offset. A width of 1.0 um or a length of 0.4 um takes the sigma past 6.2 mV, and four fingers of 0.65 um give more than two of 1.3 um. The tail sets the delay and the SAE driver's share of the energy, and the PMOS pair and the isolation gates change neither offset nor delay by much.

## Energy

The energy row is not met. The hand estimate of farsen/analysis/energy.py on the extracted netlist of commit 8d53e08 at 1.98 V (`python3 -m farsen.analysis.energy build/extracted/sa_latch.spice --vdd 1.98`) gives the share of each switched net.

| net | wiring (fF) | gate (fF) | junction (fF) | swing (V) | energy (fJ) |
|---|---|---|---|---|---|
| qb, falling | 7.42 | 6.01 | 2.11 | 1.98 | 60.9 |
| q, held | 7.42 | 16.84 | 2.11 | 0.70 | 36.5 |
| tail | 2.11 | 2.56 | 4.53 | 1.15 | 21.0 |
| SAE | 3.23 | 5.82 | 0.30 | 1.98 | 36.7 |
| SAE driver, inner node | | 2.03 | 0.30 | 1.98 | 9.1 |
| PRE_N | 0.45 | 1.71 | | 1.98 | 8.5 |
| DOUT with its load | 1.43 | 7.71 | 1.19 | 1.98 | 40.5 |
| total | | | | | 213.2 |

The falling node leaves out the channel of the NMOS pair device that it gates (10.8 fF), since that device's source falls with its gate.

The falling node alone costs about 61 fJ at 1.98 V, the held node 37 fJ, SAE with the tail gate 37 fJ and the output with its fixed load 41 fJ. The NMOS pair's gate, which the offset needs, lies on both nodes. The schematic study above puts the floor with junctions at 138.3 fJ for the leanest case that keeps the sigma near 6.5 mV, and 164.4 fJ for the committed sizes. The layout adds about 7.4 fF on each latch node, 2.1 fF on the tail and 3.2 fF on SAE, and the drawn latch takes 59 fJ more than its schematic. The links, shields and columns that make q and qb equal carry most of the wiring on the latch nodes.

The attempts below were drawn and extracted by the same script, `python3 studies/sizing/sizing.py --extracted --cases studies/sizing/extracted.toml --table studies/sizing/extracted.md` at commit 8d53e08. The case dummies_on_tail is the layout as first drawn, with the NMOS pair's dummies on the tail.

| case | changed sizes | sigma (mV) | mean (mV) | ss_hot delay (ps) | ff_cold energy (fJ) | SA supply (fJ) | SAE driver (fJ) | PRE_N driver (fJ) | bitlines (fJ) | gate area (um2) |
|---|---|---|---|---|---|---|---|---|---|---|
| committed | none | 5.28 | -0.29 | 328.0 | 223.7 | 98.8 | 45.7 | 8.0 | 71.2 | 5.55 |
| dummies_on_tail | latch_n.tie VSS → tail | 5.94 | -0.22 | 347.9 | 238.7 | 106.2 | 47.7 | 8.0 | 76.8 | 5.55 |
| pair_four_fingers | latch_n.fingers 2 → 4, latch_n.w 1.3 → 0.65 | 8.96 | +24.28 | 410.2 | 249.2 | 118.6 | 47.8 | 8.0 | 74.7 | 4.90 |
| small_tail | tail.w 1.3 → 0.5 | 6.36 | +0.90 | 392.3 | 206.9 | 91.8 | 35.7 | 8.0 | 71.4 | 5.31 |
| small_tail_small_inverter | tail.w 1.3 → 0.5, inverter.wn 0.64 → 0.42, inverter.wp 1.26 → 0.84 | 5.60 | -1.08 | 419.8 | 200.6 | 86.9 | 35.7 | 8.0 | 69.9 | 5.12 |
| small_inverter | inverter.wn 0.64 → 0.42, inverter.wp 1.26 → 0.84 | 6.99 | +1.26 | 356.8 | 216.7 | 93.2 | 45.7 | 8.0 | 69.7 | 5.36 |
| narrow_pair | latch_n.w 1.3 → 1.0 | 5.58 | +1.41 | 344.3 | 210.9 | 90.2 | 45.4 | 8.0 | 67.3 | 4.65 |
| short_pair | latch_n.l 0.5 → 0.4 | 5.99 | -0.37 | 285.2 | 215.1 | 91.1 | 47.3 | 8.0 | 68.7 | 4.77 |

| attempt | ff_cold energy (fJ) | what limited it |
|---|---|---|
| dummies to VSS, a layout change | 223.7 against 238.7 | the devices and the wiring that stay |
| small_tail_small_inverter, the lowest energy drawn | 200.6 | the delay row, 419.8 ps at ss_hot |
| narrow_pair, the lowest with every row met | 210.9 | the design sigma, 6.51 mV on the schematic against the 6.5 mV that the offset is designed to |
| short_pair | 215.1 | the design sigma, 6.27 mV on the schematic |

The sigma of 40 samples moves by about 11 % between layouts, since the extracted devices come in another order and draw other mismatch, so the offset of each case is judged by its schematic figure as well. A pair of four fingers of 0.65 um drawn AABBBBAA is not a mirror image of its own q and qb, and gave a mean offset of +24.3 mV with a sigma of 8.96 mV. The committed design takes 223.7 fJ and keeps 72 ps of room under the delay limit at ss_hot. The row stays on the pending list with the best figure, 210.9 fJ with every other row met.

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
