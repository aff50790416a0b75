# Farsen

Farsen is a kit of SRAM sense amplifiers for SKY130 (sky130A) and SG13G2 (ihp-sg13g2). Every block is drawn from the project's own layout primitives, with no kit macro, bitcell or device generator, and is meant to sit beside decoder and word-line-driver logic. The plan and the specification are in the architecture document that the project was started from. This release holds the primitives and the isolated cross-coupled latch sa_latch on SKY130 and on SG13G2, the current-mirror sense amplifier sa_mirror on SKY130, and on SKY130 the project's own 6T cell and the 16-cell column that is the sense amplifier's test load.

## Set-up

Two commands set the project up on a fresh machine and run it.

| command | what it does |
|---|---|
| `make` | makes a Python environment in build/venv, renders the schematics, draws every layout of both kits, runs `signoff` on both kits and then `make estimates KIT=sky130` |
| `make test` | makes the same environment and runs the unit tests with pytest |

The machine needs Python 3.11, Magic 8.3, netgen, ngspice, KLayout, GNU patch and the process kits under `$PDK_ROOT` (sky130A and ihp-sg13g2). The Python packages (jinja2, klayout, numpy and pytest) come from PyPI into build/venv.

`signoff` is a needed tool. It is the project's sign-off: it runs DRC, LVS and extraction, simulates the benches on the extracted netlists over the corners and holds every figure against the locked specification. Its last line decides. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list, signoff/pending, and the block is not signed off.

| make target | what it does |
|---|---|
| `make layout KIT=sky130` | renders cells/KIT/*.spice into build/KIT/cells and draws every cell that has sizes in designs/KIT into build/KIT/CELL.gds, with Magic on SKY130 (which also writes CELL.mag) and with klayout.db on SG13G2 |
| `make signoff KIT=sky130` | `signoff run signoff/KIT.toml` |
| `make estimates KIT=sky130` | the offset and fault-offset estimates against the samples of the last whole `signoff run` (farsen/analysis/agree.py) |
| `make klayout-lvs KIT=sg13g2` | the kit's KLayout LVS deck on every SG13G2 cell; the run of the deck is not written yet, so the target fails |

.ci/run does what CI does. It runs `make test`, draws every layout, runs `signoff run` on both kits and then `make estimates KIT=sky130`, is red unless each run ends with SIGNOFF PASS or SIGNOFF OPEN and the estimates agree, and prints signoff/pending.

## Design flow

A cell is described once by its sizes in designs/KIT/CELL.toml. The Jinja2 templates in farsen/templates render its schematic to cells/KIT/CELL.spice with `python3 -m farsen.render KIT CELL`. The layout generator in farsen/blocks draws it into a kit-neutral shape list. On SKY130 farsen/writers/magic.py turns that list into Magic Tcl and runs Magic in batch to write the .mag and GDS under build/KIT. On SG13G2 farsen/writers/klayout.py writes the GDS through klayout.db, because Magic has only a GDS-reading technology for that kit. The committed schematics are checked against freshly rendered ones by signoff's rebuilt check.

| path | contents |
|---|---|
| farsen/kits | kit tables: device names, layer map, every rule value a generator uses with the kit's rule names, each cut as a record of its size, spacing and the enclosures of the layers below and above it, and the floor plan's own margins |
| farsen/geometry.py | the shape list: rectangles on abstract layers, labels, ports, instances and bounding box |
| farsen/primitives | mos_row, diffpair, xcpair, mirror, precharge and guardring |
| farsen/writers | the Magic writer of SKY130 and the klayout.db writer of SG13G2 |
| farsen/blocks | the floor plan (rows, tracks, metal2 columns, rings and rails) and the cells |
| farsen/analysis | hand estimates compared with simulation, the balance check of q and qb, the check of the benches' output load, and the cmrr bench of sa_mirror with Eq. 27 |
| farsen/ring_taps.py | the check that every side of every drawn tap ring carries its contacts |
| studies/sizing | the sizing script of sa_latch, its cases and its tables |
| studies/mirror | the sizing script of sa_mirror, its cases and its table |
| studies/bitcell | the read margin and write time of the SKY130 bitcell at the corners and crossings, and its table |
| designs/KIT | sizes of each cell |
| cells/KIT | rendered schematics, generated and committed |
| benches | ngspice decks, benches/KIT/helpers.sp with the kit devices of the benches, the row decoder and the local rail of the ripple bench, and benches/KIT/load.toml with the stated size of the output load |
| signoff | configurations, the locked limits with the project's locked rows and faults, and the pending list |
| tests | unit tests, own cases, fixtures and the planted faults |
| doc | design review, timing of CI and datasheets |

## Layout

The layout model names layers by level, so that both metal stacks fit one plan. On SKY130 the levels are drawn as Magic types, and on SG13G2 as GDS layers. SG13G2 has no local interconnect, so its levels sit one metal higher. No nSD is drawn there, as n+ is wherever pSD is absent. The writer draws pSD 0.30 um past every PMOS diffusion (pSD.i) and 0.03 um past the substrate tie (pSD.c1), fills pSD gaps under pSD.b, and puts each port label on the text layer of its metal.

| abstract layer | SKY130 (Magic type) | SG13G2 (GDS layer) |
|---|---|---|
| ndiff | ndiffusion | Activ 1/0 |
| pdiff | pdiffusion | Activ 1/0 with pSD 14/0 and NWell 31/0 |
| ptap | psubdiff | Activ 1/0 with pSD 14/0 |
| ntap | nsubdiff | Activ 1/0 with NWell 31/0 |
| poly | poly | GatPoly 5/0 |
| cut0 | ndiffc, pdiffc, polycont, psubdiffcont, nsubdiffcont | Cont 6/0, each a whole 0.16 um square |
| local | locali | Metal1 8/0 |
| cut1 | viali | Via1 19/0 |
| metal1 | metal1 | Metal2 10/0, port labels on 10/25 |
| cut2 | via | Via2 29/0 |
| metal2 | metal2 | Metal3 30/0 |
| nwell | nwell | NWell 31/0 |

A row of devices is drawn with its gate bars on one side and its diffusion strips reaching the other side in local interconnect. Each net of a row side gets its own metal1 track, and the tracks of one net are joined by a metal2 column. A row side that faces its guard ring joins its supply strips straight to the ring. NMOS regions lie in a p+ ring to VSS with the VSS rail along the bottom, and PMOS regions in an n+ ring in the n-well with the VDD rail along the top. A net named to run through a cell, as the bitlines and supplies of bitcell, takes a metal2 column over the whole height of the cell, so that cells stacked by mirroring join it, and column16 places its 16 cells as instances that share one ring side and one rail with each neighbour.

A ring that lost its contacts on one side would still pass DRC and LVS, as it stays one net through its diffusion and local metal, and the extraction has no wire resistance. `python3 -m farsen.layout` therefore checks the drawn shape list of every cell before it writes the GDS, and `python3 -m farsen.ring_taps KIT all` prints the same check. Each tap ring must be closed and of one width, and each side must carry as many contacts as its run allows at the kit's contact pitch (licon.1 and licon.2 on SKY130, Cnt.a and Cnt.b on SG13G2), kept the tap enclosure from each end of the run, with no gap wider than the pitch. A side's run lies between the two sides that it meets, and a contact in a corner counts for neither.

## Results

The figures below come from `signoff run signoff/sky130.toml` and `signoff run signoff/sg13g2.toml` in .ci/run on a clean clone of commit fd1b6a1, on the extracted layouts. The figures of the rows that were built before the column equal those of the run at commit 096a3b7, the figures other than the ripple rows those of the run at commit c1baefd, and the sa_latch figures those of the runs at commits fdad809 and a48e7e9. Both kits end in SIGNOFF OPEN, so nothing is signed off yet. Every row that is not met or not built stands in signoff/pending with its reason.

| cell | DRC | LVS | extraction | SKY130 area (um2) | SG13G2 area (um2) |
|---|---|---|---|---|---|
| prim_diffpair | pass | pass | pass | 30.7 | 39.9 |
| prim_xcpair | pass | pass | pass | 16.7 | 23.3 |
| prim_precharge | pass | pass | pass | 9.6 | 11.5 |
| prim_mirror | pass | pass | pass | 17.7 | not drawn yet |
| sa_latch | pass | pass | pass | 103.6 | 126.0 |
| sa_mirror | pass | pass | pass | 92.8 | not drawn yet |
| bitcell | pass | pass | pass | 32.5 | not drawn yet |
| column16 | pass | pass | pass | 490.8 | not drawn yet |

| SKY130 sa_latch row | limit | tt | ss_hot | ff_cold | state |
|---|---|---|---|---|---|
| offset_sigma (mV) | at most 8 | 5.28 | | | met |
| offset_3sigma (mV) | within 24 of zero | -16.14 and +15.57 | | | met |
| delay (ps) | at most 400 | 227.1 | 328.0 | 155.6 | met |
| ripple_depth (%) | at least 10 | 16.44 | 18.63 | 16.10 | met |
| ripple_ok | 1 | 1 | 1 | 1 | met |
| ripple_ok_mismatch | 1 in every sample | 1 in 40 of 40 | | | met |
| energy (fJ) | at most 150 | 181.9 | 145.6 | 223.7 | missed |
| area (um2) | at most 150 | 103.6 | | | met |
| read_ok | 1 | 1 | 1 | 1 | met |
| cell_kept | 1 | 1 | 1 | 1 | met |
| march | 1 | 1 | 1 | 1 | met |
| kickback, stretch (mV) | at most 20 | 24.5 | 21.5 | 28.2 | missed |

| SKY130 sa_mirror row | limit | tt | ss_hot | ff_cold | state |
|---|---|---|---|---|---|
| cmrr_eq27, stretch (ratio) | 0.5 to 2 | 0.924 | 0.973 | 0.904 | met |
| mirror_decision, project (split in mV) | at least 100 | 210.1 | 187.1 | 162.7 | met |
| cmrr_nodal, project | gains within 10 % of the node equations | 1 | 1 | 1 | met |

At 1.62 V and -40 C, which no corner of the run reaches, mirror_decision fails with slow and typical transistors and cmrr_eq27 with slow ones. signoff/pending lists them as crossing:sky130:ss_cold:mirror_decision, crossing:sky130:tt_cold_low_supply:mirror_decision and crossing:sky130:ss_cold:cmrr_eq27.

| SG13G2 sa_latch row | limit | tt | ss_hot | ff_cold | state |
|---|---|---|---|---|---|
| offset_sigma (mV) | at most 8 | 5.60 | | | met |
| offset_3sigma (mV) | within 24 of zero | -16.12 and +17.45 | | | met |
| delay (ps) | at most 400 | 180.2 | 301.1 | 115.1 | met |
| ripple_depth (%) | at least 10 | 14.87 | 12.47 | 16.79 | met |
| ripple_ok | 1 | 1 | 1 | 1 | met |
| ripple_ok_mismatch | 1 in every sample | 1 in 40 of 40 | | | met |
| energy (fJ) | at most 150 | 98.8 | 75.1 | 128.8 | met |
| area (um2) | at most 150 | 126.0 | | | met |

On SKY130 sa_latch reads the extracted 16-cell column of the project's own 6T cells. column_read writes cells 0 and 15 through the bench's write driver, precharges, raises the word line and fires SAE 0.15 ns after it, and read_ok needs a split of at least 50 mV at q inside sa_latch with the right sign as SAE crosses half VDD. The least split at q was 199.4, 93.3 and 340.5 mV at tt, ss_hot and ff_cold, every cell read kept its data, and March C- read all 80 values right at every corner. Kickback on the floating bitlines is 24.5 to 28.2 mV, over the stretch row's 20 mV. The cell's read margin is at least 0.471 V at every corner and crossing (*The 16-cell column on SKY130*).

In the ripple bench, sa_latch shares a local VDD rail with a transistor-level 2-to-4 NAND row decoder that drives four rows of 128 cells, and ripple_pct is the rail's peak-to-peak swing at the VDD pin with SAE held low, in the worse address direction. The six decisions at a 50 mV input, with the dip's minimum placed 100 ps before SAE, at SAE and 100 ps after it, were right at every corner and in every mismatch sample of both kits (*The ripple bench*).

The project adds fifteen rows of its own to the specification's on SKY130 and five on SG13G2, all met in the same runs. On sa_mirror, mirror_decision holds a split of at least the 100 mV input in the input's sense 2 ns after SAE, in both signs, and cmrr_nodal holds the gains of the cmrr bench to the node equations of the same operating point (*The mirror sense amplifier on SKY130*). q_balance holds the extracted capacitance of q and qb within 0.05 fF (0.00059 fF on SKY130, 0.00029 fF on SG13G2), because a difference becomes offset, and q_coupling holds the coupling of q to each net within 0.05 fF of the coupling of qb to its mirror net (0.028 fF and 0.018 fF). energy_steady holds the energy bench's measured cycle within 2 % of the cycle after it, so that the window holds a whole reset and sense. energy_estimate holds the hand estimate of the energy within 0.67 to 1.5 times the bench at tt (0.978 on SKY130, 1.303 on SG13G2). ripple_estimate holds the hand estimate of the dip, the word-line driver's current through the rail's resistance, within the same band of ripple_pct at tt (0.795 on SKY130, 0.816 on SG13G2). On SKY130 only, bitline_estimate holds the hand estimate of the bitline split, the cell's read current over the bitline's capacitance with the latch nodes counted, within the same band of the column_read bench's split at the bitlines at tt (0.996), and lag_estimate holds its split at q and qb through the isolation gates within the same band of the bench's split at q (1.053) (*Hand analysis of sa_latch on SKY130*, section Bitline split). latch_memory holds the split that a read leaves at q for a cycle with no word line within 0.5 mV of zero at tt, ss_hot and ff_cold (0.100, 0.351 and 0.129 mV). At ss, 1.62 V and -40 C it exceeds 0.5 mV, and signoff/pending lists it as crossing:sky130:ss_cold:latch_memory. offset_budget holds the offset estimate, every device's threshold sigma from the kit times the offset bench's shift per volt summed in quadrature, at 6.5 mV or less (6.23 mV), and delay_estimate holds the hand estimate of the delay within the same band (1.078). `make estimates KIT=sky130`, which .ci/run calls after the run, holds the offset estimate against the sample sigma (1.179) and the fault-offset estimate against the shift of the planted half-width fault (1.299) within the same band. The estimates are given in *Hand analysis of sa_latch on SKY130*, and the SG13G2 sizes, layout and sizing study in *Sizing of sa_latch on SG13G2*.

A row that stands in signoff/pending with a measured figure still may not grow unseen. On SKY130 the rows energy_held_ff_cold, energy_held_tt and energy_held_ss_hot hold the energy at the best recorded 223.7, 181.9 and 145.6 fJ plus 1 % (at most 225.9, 183.7 and 147.0 fJ), and the run gave 223.73, 181.86 and 145.65 fJ. A commit that improves a figure moves its row down. farsen/held_rows.py, which tests/test_held_rows.py runs on the project, holds that every measured figure in signoff/pending has such a row no more than 1 % past it, a max for a row with a greatest value and a min for a row with a least value. The output load of the benches, four inverters on each output, is stated in benches/KIT/load.toml. tests/test_bench_load.py holds fo4_load of benches/KIT/helpers.sp to that statement on both kits, and the energy estimate takes the load from the statement, not from the helpers.

The planted faults were caught on both kits, nine on SKY130 and six on SG13G2. Side B of the nmos pair at half width fails offset_3sigma at 122.5 mV on SKY130 and 115.6 mV on SG13G2. The guard rings of sa_latch removed and DOUT joined to DOUTB are caught by LVS, an energy window that starts at the operating point, already in reset, by energy_steady, and a delay bench that watches the wrong output in one sign by the delay row, which then has no figure. The row decoders of the ripple bench fed from the clean supply leave the rail still, and fail ripple_depth on both kits. On SKY130 the three precharge devices at L 0.50 fail energy_held_ff_cold at 240.2 fJ, and the inputs of sa_mirror swapped in the schematic and the layout alike fail mirror_decision with a split of -494.8 mV at tt. Both access devices of the bitcell at L 0.50 leave a split at q of 37.9 mV at ss_hot and fail read_ok. Two more patches are applied to a copy of the project by the unit tests, because a project check catches them and no signoff item does. The right side of every guard ring drawn without tap contacts is refused by the ring tap check on both kits, and the benches' load drawn with three inverters by the load check. A third, both pull-ups of the bitcell at the pull-down's width, is applied by the unit tests only to hold what it draws. The cell still writes at every corner with it, no row catches it, and signoff/pending lists it as miss:pull_up_wide_not_caught. The faults and the half-width fault's margin at each corner of SKY130 are given in *The planted faults*. The sizing study, the floor plan, the energy attempts and the StrongARM latch that sa_latch replaced are given in *Sizing of sa_latch on SKY130*. The review findings and their coverage are in *Design review*, and the timing of CI on two cores in *Timing of CI*.
