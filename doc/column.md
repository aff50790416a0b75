# The 16-cell column on SKY130

column16 is the test load of the sense amplifier. It is a bitline column of 16 of the project's own 6T cells with a precharge group, drawn to logic rules, and the column_read, column_march and kickback benches join it to sa_latch on the extracted netlists. This document gives the cell, the column, the benches and their timing rules, the results and the planted fault. The figures of the benches come from `signoff run signoff/sky130.toml` in .ci/run on a clean clone of commit fd1b6a1, on the extracted layouts, and a run of the same command on a clean clone of commit 2908a2f gave the same spec/values.csv. The bitline-split estimate is given in *Hand analysis of sa_latch on SKY130*, section Bitline split.

## Cells

| cell | ports | circuit |
|---|---|---|
| bitcell | BL BLB WL VDD VSS | two access nfets on WL, a cross-coupled pair of inverters, q read on BL and qb on BLB, a p+ ring around the nfets and an n+ ring around the pfets |
| column16 | BL BLB WL0 to WL15 PRE_N VDD VSS | 16 bitcells stacked by mirroring, cell 0 at the bottom next to the sense amplifier, and above cell 15 a precharge group of two pfets from VDD to BL and BLB and an equaliser, on PRE_N |

The sizes are held in designs/sky130/bitcell.toml, and column16 takes its cells' sizes from that file, so that the two cannot differ.

| device | W/L (um) | reason |
|---|---|---|
| access | 0.42/0.15 | the least width of the kit |
| pull-down | 0.84/0.15 | a cell ratio (W/L of the pull-down over W/L of the access device) of 2.0, the least that the article's Eq. 29 allows (*SRAM Chips*, section The Memory Cell) |
| pull-up | 0.42/0.15 | the least width, which keeps the write easy against the access device |
| precharge and equaliser | 1.0/0.15 | a bitline of about 37 fF back to VDD well within the 1.0 ns precharge |

## Layout

The cell is drawn by the floor plan of sa_latch (farsen/blocks/floorplan.py). The nfet row holds the access device on BL, the pull-down pair on one diffusion with VSS in the middle, and the access device on BLB, mirrored. The pfet row above holds the pull-up pair with VDD in the middle. BL, BLB, VDD and VSS run in metal2 columns through the whole height of the cell, at mirror slots for BL and BLB, so that cells stacked above each other join them without other wiring. q and qb take mirror columns between their tracks.

In column16 each odd cell is the cell mirrored about the x axis. Neighbours share one ring side and one supply rail, so the cell pitch runs from the centre of the VSS rail to the centre of the VDD rail. The precharge group is drawn by the same floor plan, as wide as a cell and with BL, BLB and VDD fixed to the cell's column slots, and its n-well lies the kit's p tap to n-well spacing (difftap.11) above cell 15's ring. The ring check of farsen/ring_taps.py checks a cell built of placed cells part by part, because the shared ring sides of mirrored neighbours merge into no ring of one width in the flat shapes.

| cell | width (um) | height (um) | area (um2) | cell pitch (um) |
|---|---|---|---|---|
| bitcell | 4.770 | 6.705 | 32.46 | 6.21 from rail to rail |
| column16 | 4.770 | 102.790 | 490.79 | |

The extracted column puts 15.6 fF of wiring on each bitline, of which about 0.52 fF a cell lies to VSS, 0.33 fF to the cell's own storage node and 0.13 fF to VDD. Each storage node carries about 3.0 fF of wiring.

## Read margin and write time

studies/bitcell/margins.py measures the read margin and the write time of the cell and writes studies/bitcell/margins.md, which names its command and commit. The read margin is the trip point of the cell's inverter less the read bump, the rise of the 0 node with BL, BLB and WL at VDD. The write time runs from WL at half VDD to the written node falling below the other node, with the written line pulled to VSS by an nfet of 1.00/0.15 and the other line held at VDD. Each crossing is chosen by the on-currents of a 0.42/0.15 device at 1.62 V and 27 C. The kit's section fs gives the weak nfet and strong pfet (120.1 and 73.2 uA against 146.8 and 57.1 uA at tt), and sf gives the reverse (174.5 and 41.3 uA).

| corner | section | supply (V) | temperature (C) | read margin (V) | write time (ps) |
|---|---|---|---|---|---|
| tt | tt | 1.80 | 27 | 0.624 | 83.1 |
| ss_hot | ss | 1.62 | 125 | 0.604 | 152.9 |
| ff_cold | ff | 1.98 | -40 | 0.646 | 54.0 |
| weak nfet, hot | fs | 1.62 | 125 | 0.692 | 160.2 |
| weak nfet, cold | fs | 1.62 | -40 | 0.702 | 115.5 |
| strong nfet, cold | sf | 1.62 | -40 | 0.471 | 63.6 |

These are the figures of the extracted cell. The layout adds about 3.0 fF of wiring to each storage node, which doubles the write time against the schematic and leaves the read margin unchanged. A hand estimate of the read bump, with the access device and the pull-down taken as resistors in series, lies within 1.05 to 1.17 times the simulated bump at every corner.

## Benches

Each bench is a plain ngspice deck that serves both kits, with the column's drivers in benches/KIT/helpers.sp. The decks join the extracted column16 and sa_latch at BL and BLB. The SAE and PRE_N drivers and the output loads are those of the other benches.

| bench | deck | figures |
|---|---|---|
| column_read | benches/column_read.sp | read_ok, cell_kept, t_read_ps, split_q_mv, split_bl_mv, memory_mv, and a line for each read with develop_ps and the splits |
| column_march | benches/column_march.sp, written by benches/march.py | pattern_ok and reads_right |
| kickback | benches/kickback.sp | kick_mv, the larger of up_mv and down_mv |

| helper | circuit |
|---|---|
| write_driver | two inverters from the bench's pulse and an nfet of 1.0/0.15 from the line to VSS, so that the other line floats at its precharge |
| column_word_line_driver | two inverters, as sae_driver, for one column's word line |

### Timing rules

A cycle lasts 2.2 ns and is counted from the fall of PRE_N at the driver inputs. Every edge at a driver input ramps in 50 ps.

| rule | time |
|---|---|
| precharge, PRE_N low | 1.0 ns |
| PRE_N rises before the word line rises | 0.1 ns |
| fixed delay from the word line to SAE | 0.15 ns |
| word line falls after SAE rises | 0.55 ns |
| SAE falls after the word line falls | 0.2 ns |
| PRE_N falls after SAE falls | 0.2 ns |
| a write holds its driver from the rise of PRE_N until after the word line falls | 0.1 ns |

The fixed delay is that of the schematic study (*Column and ripple studies*, section Cell and column), which left at least 253 mV at q at every corner there. The word line falls and PRE_N falls only after the decision, so the cell that is read is never on while the bitlines precharge. benches/march.py takes the same numbers, and tests/test_benches.py holds the two decks to them.

### column_read

All 16 cells start with the data opposite to the cell that is read, set by `.ic` without `uic`, so that the leakage of the unread cells works against the read. The deck runs once for each data value, through `alterparam` and `reset`. In each run cell 0 is written through the write driver and read, a cycle with no word line follows, cell 0 is written back, and then cell 15 is written, read and followed by a cycle with no word line. At each read SAE's crossing of half VDD gives the split between sa_latch's q and qb and the split between BL and BLB, each in the sense of the data.

| figure | definition |
|---|---|
| read_ok | 1 when in all four reads the split at q is at least 50 mV in the data's sense as SAE crosses half VDD and the right output rises, 0 otherwise, and not printed when a measure fails |
| cell_kept | 1 when each cell read still holds its data at the end of its read cycle |
| t_read_ps | from the word line at half VDD to the right output at half VDD, the longest of the four reads |
| split_q_mv, split_bl_mv | the least split at q and at the bitlines of the four reads |
| develop_ps | from the word line at half VDD to SAE at half VDD, printed for each read |
| memory_mv | the split at q as SAE crosses half VDD in the cycle with no word line after a read, in the sense of that read's decision, the one of the four farthest from zero |

q follows its bitline through the isolation gate, so the split at the bitlines overstates what the latch sees, and read_ok is judged at q (second review of the plan, case 1).

### column_march

March C- runs over all 16 cells: a write of 0 in either order, then up (read 0, write 1), up (read 1, write 0), down (read 0, write 1), down (read 1, write 0), and a read of 0 in either order, 160 operations in one cycle each. A read is right when, as SAE starts to fall, the right output lies above 3/4 of VDD and the other below 1/4. pattern_ok is 1 only when all 80 reads are right. The deck's word-line and write pulses are written by benches/march.py, and a test holds the committed deck to the script's output.

### Kickback

The lines are precharged for 1.0 ns, then switches join them for 0.95 ns to sources at VDD and VDD less 100 mV, with PRE_N high and no word line, and SAE fires 50 ps after the switches open. The latch nodes follow the lines through the isolation gates with a time constant of about 0.2 ns at ss_hot, so a shorter pull of 0.4 ns left a split of only 93.6 mV at SAE. Each line is measured from its level when SAE crosses a tenth of VDD, because the isolation gates couple SAE's edge into the lines before SAE reaches half VDD. kick_mv is the largest excursion of either line from that level to 1 ns after SAE crosses half VDD, over both signs. A cycle whose split at that level lies more than 10 mV from 100 mV in its sense leaves kick_mv unprinted, and the splits lay between 99.3 mV and 101.0 mV in size at every corner.

## Results

| row | limit | tt | ss_hot | ff_cold | state |
|---|---|---|---|---|---|
| read_ok | 1 | 1 | 1 | 1 | met |
| cell_kept | 1 | 1 | 1 | 1 | met |
| march | 1 | 1 | 1 | 1 | met |
| kickback, stretch (mV) | at most 20 | 24.5 | 21.5 | 28.2 | missed |

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| split_q_mv, least of four reads | 199.4 | 93.3 | 340.5 |
| split_bl_mv, least of four reads | 886.2 | 472.5 | 1439.7 |
| develop_ps, cell 15 | 183.6 to 183.7 | 191.3 to 191.4 | 179.2 to 179.3 |
| t_read_ps | 368.2 | 506.0 | 293.0 |
| memory_mv | 0.100 | 0.351 | 0.129 |
| reads_right of March C- | 80 of 80 | 80 of 80 | 80 of 80 |

The least split at q is always that of cell 15, the cell farthest from the latch. At ss_hot q sees 93.3 mV of a 472.5 mV split at the bitlines, because q follows its bitline through the isolation gate and the latch node carries about 15 fF of its own. That is 1.9 times the 50 mV that read_ok asks for, against 253 mV in the schematic study, whose bitline was about half as heavy and whose latch had no wiring. The committed schematics carry no junction areas, so a run of the column benches on them develops the bitlines three to four times faster than the extracted netlist, and their figures are not used.

memory_mv is the split that the previous read leaves at q in a cycle with no word line. At ss_hot about 0.36 mV of bitline split is still left after the 1.0 ns precharge on the line that the read discharged while its word line stayed on, and q carries 0.351 mV. The project row latch_memory holds this figure within 0.5 mV of zero at tt, ss_hot and ff_cold, as the review of the lean sa_latch asks (*Design review of the Farsen plan*, DR20). At ss, 1.62 V and -40 C it exceeds 0.5 mV, and signoff/pending lists it as crossing:sky130:ss_cold:latch_memory. A reset that overshoots leaves the figure negative, so the row bounds it on both sides. The row was added after the run named above, and in .ci/run on a clean clone of commit 5d18e5e it gave 0.100, 0.351 and 0.129 mV at tt, ss_hot and ff_cold, with every other figure of both kits as in that run.

Kickback is printed as the stretch row and misses its 20 mV at every corner, most at ff_cold. The line that lies high moves about 10 mV more than the low one. Why was not analysed. The figure stands in signoff/pending as stretch:sky130:kickback.

In the run named above the column benches took 17.6 s to 18.0 s a corner for column_read with its post, 36.0 s to 42.9 s for column_march and 3.1 s to 3.2 s for kickback, from each run's deck being written to its logs being complete (*Timing of CI*). The March deck steps at most 20 ps, and a step of 10 ps moved the split at q by under 1 %.

## Planted fault

The column's planted fault, access_long, draws both access devices of the cell at L 0.50 in place of 0.15, in the schematic and the layout of bitcell and column16 (tests/faults/access_long.patch). The cell then keeps its data, but its read current falls, and at ss_hot the split at q when SAE crosses half VDD is 37.9 mV, under the 50 mV of read_ok, while the nominal latch still decides right. The faults check of the same run caught it by read_ok at ss_hot.

Two other drawn variants were measured in the bitcell study on the schematic with junctions (*Read margin and write time of the SKY130 bitcell*, section Drawn variants) and are not planted faults. One access device at the pull-down's width, a cell ratio of 1, raises the read bump to 0.23 V to 0.34 V and leaves a read margin of at least 0.361 V, so the cell keeps its data at every corner and crossing, because the SKY130 pull-up is weak and the trip point high. Both pull-ups at the pull-down's width slow the write to 136.7 ps at ss_hot and 163.5 ps at fs, 1.62 V and 125 C, but the cell still writes at every corner, and a run by hand of column_march at ss_hot on a patched copy of the project read all 80 values right. That patch, tests/faults/pull_up_wide.patch, is kept and applied by the unit tests, and signoff/pending lists it as miss:pull_up_wide_not_caught, because no row guards the pull-up ratio.

