# The ripple bench

The users place the sense amplifier right beside decoder and word-line-driver logic, which shares its supply. The ripple bench puts sa_latch on a local VDD rail together with a transistor-level row decoder and its rows, lets the decoder switch, and judges the decisions of sa_latch at a 50 mV input while the rail dips. It runs on the extracted sa_latch of both kits. The deck is benches/ripple.sp, the same on both kits, and the decoder, the rows and the rail are in benches/KIT/helpers.sp.

The figures below come from `signoff run signoff/sky130.toml` and `signoff run signoff/sg13g2.toml` in .ci/run on a clean clone of commit 096a3b7.

## Rows

| row | figure | limit | where |
|---|---|---|---|
| ripple_depth | ripple.ripple_pct | at least 10 % | tt, ss_hot and ff_cold |
| ripple_ok | ripple.decision_ok | 1 | tt, ss_hot and ff_cold |
| ripple_ok_mismatch | ripple.decision_ok | 1 in every sample | 40 mismatch samples at tt |
| ripple_estimate, project | ripple.ripple_estimate_ok | 1 | tt |

## Circuit

The deck holds two groups, one for each input sign. In each group the sense amplifier's VDD pin, its SAE and PRE_N drivers and the row decoder sit at the near end of a local rail of their own, which the ideal grid source feeds at the far end. The bitline sources, the output loads and the address drivers hang on the clean supply. VSS is ideal, so the ripple is on VDD alone, as the specification states it.

| part | subcircuit | supply | contents |
|---|---|---|---|
| local rail | supply_rail | the grid | the rail in four pieces, its vias, and the capacitance of its wire and of the cells along it |
| row decoder | row_decoder | the local rail | two input inverters, four two-input NAND gates and four inverting word-line drivers, as in the article's Fig. 10 (*SRAM Chips*, section The Row Decoder), and the four rows |
| row | row | none | one word line of 128 cells in four pieces of 32, each with its wire and the access gates of its cells |
| address driver | address_driver | clean | two inverters, the predecoder's latch that drives both address bits |
| SAE and PRE_N drivers | sae_driver, pre_n_driver | the local rail | the drivers of the other benches |
| sense amplifier | sa_latch | the local rail | the extracted cell |
| output loads | fo4_load | clean | four inverters on each output |

Both address bits of a group switch together, so one word line rises and another falls at each edge. From 00 to 11 the NAND gate of row 3 falls and its driver pulls WL3 up from the rail, and from 11 to 00 the driver of row 0 does. Each access gate of a row whose cell holds 0 forms a channel as the word line rises, and the gate on the side that holds 1 does not, because its source and drain lie at VDD. Each piece of a row therefore carries the access gates of its 32 cells lumped on each side, with source and drain at VSS on the side that holds 0 and at the cells' stored 1, on the clean supply, on the other. On SKY130 each side is one device of 32 fingers. On SG13G2 a device of 32 fingers of 0.30 um gave 15.9 fF against 19.5 fF for 32 single devices with the gate at VDD, so each side is 32 devices in parallel through the kit's multiplier m. tests/test_ripple.py holds each lumped side of both kits to 32 single devices within 1 % in an AC run at tt, with the gate at VDD on the side that holds 0 and at half VDD on the other.

## Values

The bitcell of each kit is not drawn yet. The rows take the access device of the schematic study (*Column and ripple studies*, section Cell and column) on SKY130 and an access device at a cell ratio of 2 with a 0.60 um pull-down on SG13G2, and a cell pitch along the row of 3.125 um on SKY130 and 2.5 um on SG13G2. The rail runs the width of the 128-cell row, from the grid tap at the far end to the corner where the decoder and the sense amplifier sit. When the bitcell is drawn, its access device, pitch and n-well replace these values.

| value | SKY130 | SG13G2 | reason |
|---|---|---|---|
| rail | met1, 400 um by 0.48 um, four pieces of 100 um | Metal1, 320 um by 0.36 um, four pieces of 80 um | the width of a 128-cell row, and a width that keeps ripple_pct above the specification's 10 % at every corner with a margin |
| rail resistance model | the kit's sky130_fd_pr__res_generic_m1, with its sheet resistance, width bias and temperature terms at each passive corner | an ideal resistor at the Metal1 sheet resistance of the kit's extraction, 85, 110 and 135 mohm a square at the low, typical and high passive corner | the SG13G2 models hold no metal resistor, and the kit gives Metal1 no temperature term |
| vias at the tap | two met1 to met2 vias, the kit's mrcvia (4.5 ohm each at tt) | two Via1 of the kit's extraction, 5, 9 and 20 ohm each | two vias, as a tap of a narrow strap is drawn |
| rail resistance, hand value | 114.7 ohm at tt, 187.3 ohm at ss_hot, 72.3 ohm at ff_cold | 102.3 ohm at tt, 130.0 ohm at ss_hot, 78.1 ohm at ff_cold | the pieces and the vias side by side |
| rail capacitance a piece | 18.6 fF, which is 9.39 fF of wire at 25.78 aF/um2 and 40.57 aF/um and 9.22 fF of n-well under 32 cells at 2.4 um2 a cell and 120 aF/um2 | 7.37 fF of wire at 35.015 aF/um2 and 39.585 aF/um | the area and fringe constants of the kit's Magic extraction, and no n-well on SG13G2, whose extraction and models give no n-well capacitance |
| word line | met1, 100 um by 0.14 um a piece, the kit's res_generic_m1 | Metal1, 80 um by 0.16 um a piece, at the sheet resistance of the rail | the least width of the metal, strapped along the row |
| word-line capacitance a piece | 17.3 fF of area and fringe with 44 aF/um to each neighbouring line | 11.4 fF of area and fringe with 28.7 aF/um to each neighbouring line | the kit's Magic extraction constants, with the neighbours taken as still |
| access gates a piece | two nfet_01v8 of 32 fingers, 13.44 / 0.15 um | two sg13_lv_nmos of 0.30 / 0.13 um with m = 32 | 32 cells of 0.42 / 0.15 and 0.30 / 0.13 um access devices |
| input inverters | n 2.67, p 5.34 / 0.15 um | n 1.7, p 3.4 / 0.13 um | the schematic study on SKY130, and the same ratios on SG13G2 |
| NAND gates | n 5.33 in series, p 5.33 / 0.15 um | n 3.4 in series, p 3.4 / 0.13 um | as above |
| word-line drivers | p 16 in four fingers, n 8 in two / 0.15 um | p 10 in four fingers, n 5 in two / 0.13 um | the schematic study on SKY130, and on SG13G2 a driver of the same ratio whose current through the rail dips it by more than 10 % at ss_hot |
| address drivers | n 0.42, p 0.84, then n 2.0, p 4.0 / 0.15 um | n 0.30, p 0.60, then n 1.2, p 2.4 / 0.13 um | a fan-out of about five into the inverter and two NAND gates on each bit |

The rail's RC is 4 pieces of about 29 ohm and 19 fF on SKY130 at tt, under 10 ps, against 200 ps to 500 ps from the address edge to the dip's minimum (dip_ps), so the dip follows the driver's current through the rail's resistance. The SKY130 decoder devices carry the junction areas of diffusion strips 0.29 um deep, shared between the fingers of the word-line drivers, and the SG13G2 devices take the kit's own.

## Sequence

Each run of the deck is one corner or one mismatch sample. PRE_N holds the latch in reset until 0.5 ns, and the lowered bitline falls to VDD less 50 mV as PRE_N rises. SAE rises at 1.5 ns at the driver's input, and the outputs are read at 2.6 ns.

1. The decoder alone runs with SAE held low. The address of the BL group rises from 00 to 11 at 0.8 ns and that of the BLB group falls from 11 to 00, each group on its own rail, so each direction is timed as in a run of its own. The peak-to-peak swing of each rail between 0.7 ns and 2.0 ns, in percent of the corner's VDD, is rise_pct and fall_pct, and the larger is ripple_pct. The time from the address edge's start to the rail's minimum in that direction is dip_ps.
2. SAE alone runs with the address held, and gives the time at which SAE crosses half VDD in each group.
3. Three runs place the address edge of each group in the worse direction so that the rail's minimum lands 100 ps before SAE, at SAE and 100 ps after SAE. Each run reads SAE's crossing and the rail's minimum again. SAE moves under the dip, because its driver sits on the rail, so when the minimum lies more than 25 ps from its phase, the edge is moved by that error and the run is repeated once. A minimum still more than 25 ps out fails the phase. A decision is right when the right output lies above 3/4 of VDD and the other below 1/4 at 2.6 ns.

decision_ok is 1 only when all six decisions are right and every minimum lies within its window. A measure that fails leaves its figure unprinted, and the row then fails. Each phase prints a line with the corrections made and the placement error of each group.

## Results

| kit | corner | rise_pct (%) | fall_pct (%) | ripple_pct (%) | dip below VDD (%) | dip_ps | decision_ok |
|---|---|---|---|---|---|---|---|
| SKY130 | tt | 16.44 | 11.02 | 16.44 | 14.34 | 317.5 | 1 |
| SKY130 | ss_hot | 18.63 | 12.50 | 18.63 | 16.14 | 447.5 | 1 |
| SKY130 | ff_cold | 16.10 | 10.16 | 16.10 | 14.33 | 227.5 | 1 |
| SG13G2 | tt | 14.87 | 10.51 | 14.87 | 13.03 | 322.5 | 1 |
| SG13G2 | ss_hot | 12.47 | 8.85 | 12.47 | 10.97 | 497.5 | 1 |
| SG13G2 | ff_cold | 16.79 | 11.96 | 16.79 | 14.72 | 222.5 | 1 |

In the 40 mismatch samples at tt, ripple_pct lay between 16.31 % and 16.71 % on SKY130 and between 14.43 % and 15.32 % on SG13G2, and every sample decided right at every phase. The edge was moved once in 24 of the 120 placements on SKY130 and in 3 of 120 on SG13G2, and the largest placement error that stood was 24.97 ps on SKY130 and 24.91 ps on SG13G2, within the window of 25 ps.

The rise from 00 to 11 is the worse direction at every corner of both kits. Its peak-to-peak swing holds 1.5 % to 2.5 % of VDD above VDD, which the rail reaches 85 ps to 210 ps after the address edge's start and 130 ps to 300 ps before the dip's minimum, while the address bits rise at the decoder's inputs. The address bits come from the clean supply and drive the gates of PMOS devices whose sources and n-wells lie on the rail, and their coupling is taken to lift the rail. No run separated that coupling from the other currents on the rail. The dip below VDD alone is given beside the peak-to-peak figure.

## Hand estimate

The dip is the word-line driver's current through the rail's resistance, because the rail's RC is short against the word line's rise. farsen/analysis/ripple.py, the bench's post, takes both from operating points of the helpers' own parts at the run's corner: the rail alone with 1 mA drawn at its local end gives rail_ohm, and the word-line driver on the rail with its input and its word line at VSS gives driver_ma, the current with which it starts to pull the word line up. ripple_est_pct is their product in percent of VDD. The project row ripple_estimate holds it within 0.67 to 1.5 times ripple_pct at tt. tests/test_ripple.py holds rail_ohm to its hand value from the sheet and via resistance at tt on SKY130 and at each passive corner of SG13G2, and the comparison just either side of each bound.

| kit | corner | rail_ohm | driver_ma | ripple_est_pct (%) | ripple_pct (%) | ratio |
|---|---|---|---|---|---|---|
| SKY130 | tt | 114.7 | 2.051 | 13.07 | 16.44 | 0.795 |
| SKY130 | ss_hot | 187.3 | 1.349 | 15.59 | 18.63 | 0.837 |
| SKY130 | ff_cold | 72.33 | 3.131 | 11.44 | 16.10 | 0.711 |
| SG13G2 | tt | 102.3 | 1.424 | 12.13 | 14.87 | 0.816 |
| SG13G2 | ss_hot | 130 | 0.842 | 10.14 | 12.47 | 0.813 |
| SG13G2 | ff_cold | 78.06 | 2.392 | 14.15 | 16.79 | 0.843 |

The estimate leaves out the swing above VDD and the current of the NAND gates and input inverters on the same rail, and lies under the bench at every corner.

## Limits of the bench

- VSS is ideal, so the ground bounce of the falling word line's driver is not modelled.
- The bitlines are ideal sources on the clean supply. With them on the rippling rail the schematic study found the split at SAE reduced to about 48 mV, and every decision still right (*Column and ripple studies*, section Ripple).
- Each decision starts from a reset with no earlier decision, so the memory of a previous sense under ripple is not judged here. The offset bench judges that memory without ripple.
- The rows, the rail's n-well and the cell pitch are those of a cell not drawn yet, and the SG13G2 rail has no n-well capacitance and no temperature term.
- No inductance of the grid or the package is modelled, and the grid source is ideal.
- The placement window of 25 ps is a quarter of the 100 ps step between phases.
