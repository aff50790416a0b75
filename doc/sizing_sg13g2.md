# Sizing of sa_latch on SG13G2

sa_latch on SG13G2 is the isolated cross-coupled latch of *Sizing of sa_latch on SKY130*, with the same ports, the same cycle and the same floor plan, drawn with sg13_lv_nmos and sg13_lv_pmos at 1.2 V. Only the sizes, the SAE driver and the output load differ, and the layout levels sit one metal higher, as SG13G2 has no local interconnect.

## Sizes

The sizes live in designs/sg13g2/sa_latch.toml. Each finger is its own SPICE instance.

| device | fingers | W (um) | L (um) |
|---|---|---|---|
| isolation gates | 1 each | 0.30 | 0.13 |
| NMOS cross-coupled pair, each side | 2, drawn AABB with a dummy at each end, the dummies tied to VSS | 1.50 | 0.40 |
| PMOS cross-coupled pair, each side | 2, drawn AABB with a dummy at each end | 0.50 | 0.30 |
| tail | 2 | 1.00 | 0.13 |
| precharge group | 3 | 0.30 | 0.13 |
| output inverter | 1 | n 0.30, p 0.60 | 0.13 |

The NMOS pair sets the offset, as on SKY130. Its 1.2 um2 of gate a side gives a threshold sigma of 3.9 mV um / sqrt(1.2 um2) = 3.56 mV on each side and 5.0 mV between the sides, from the kit's mismatch term in *Latch sizing studies*, section Mismatch in the models. That leaves room under the design sigma of 6.5 mV for the current factor and for the other devices. The length of 0.40 um keeps the dW and dL terms small, which on a cross-coupled pair only a longer L removes. The PMOS pair of two fingers of 0.50 / 0.30 um is the one that kept the wrong output under 0.22 V at ss_hot in the schematic study of *Latch sizing studies*, section Isolated latch on SG13G2. The isolation gates and the precharge group are at 0.30 um, the least width that holds a contact (Cnt.a with Cnt.c on each side), where the schematic study had 0.15 um precharge devices.

The SAE driver and the PRE_N driver of benches/sg13g2/helpers.sp are two inverters, n 0.15 and p 0.30 um driving n 0.60 and p 1.20 um, all at 0.13 um. The second stage drives the tail and the isolation gates, 2.6 um of gate against its own 1.8 um, and the first stage, a quarter of the second, drives it at a fan-out of four, so the SAE edge is no slower than that of a fan-out of four. The output load is four copies of the output inverter.

## Results

The figures below come from `signoff run signoff/sg13g2.toml` at commit 831f8e5, on the extracted layouts. The run at commit 5bc0be0, before the energy bench had its post, gave the same figures.

| row | limit | tt | ss_hot | ff_cold | state |
|---|---|---|---|---|---|
| offset_sigma (mV) | at most 8 | 5.60 | | | met |
| offset_3sigma (mV) | within 24 of zero | -16.12 and +17.45 | | | met |
| delay (ps) | at most 400 | 180.2 | 301.1 | 115.1 | met |
| energy (fJ) | at most 150 | 98.8 | 75.1 | 128.8 | met |
| area (um2) | at most 150 | 126.0 | | | met |
| q_balance (fF) | at most 0.05 | 0.00029 | | | met |
| q_coupling (fF) | at most 0.05 | 0.018 | | | met |

The mean offset of the 40 samples is +0.66 mV, under the 2 mV of systematic offset that the offset budget allows, and every sample decided. The project's own rows were met in the same run. energy_steady gave a change of 1.2e-5 at tt from one cycle to the next, and energy_estimate a ratio of 1.303 at tt, where SKY130 gives 0.978. The estimate of *Sizing of sa_latch on SKY130*, section Energy, takes junctions at zero bias and gates at the full oxide capacitance, and on SG13G2 it lies 30 % over the bench (42 % at ss_hot and 19 % at ff_cold, which no row holds). Why it lies so much further over on SG13G2 was not analysed. The balance rows are the project's, with the limits of SKY130. On SG13G2 1 fF more on q moves the offset by 36 mV to 60 mV in the schematic study, so 0.05 fF is about 1.8 mV to 3.0 mV. The greatest coupling difference is that of q to VDD against qb to VDD.

| energy by source (fJ) | tt | ss_hot | ff_cold |
|---|---|---|---|
| latch supply | 46.4 | 36.9 | 56.2 |
| SAE driver | 21.9 | 17.5 | 27.1 |
| share of the PRE_N driver | 2.3 | 1.9 | 2.7 |
| bitline sources | 28.2 | 18.8 | 42.8 |
| total | 98.8 | 75.1 | 128.8 |

## Layout

The floor plan is that of SKY130, two NMOS rows and two PMOS rows, mirror-symmetric about the middle, with the q side on the left. The kit differences are drawn by the generators from the kit table and by the klayout.db writer.

| level or rule | SG13G2 |
|---|---|
| diffusion strips and gate pads | Metal1 over Cont, where SKY130 has li over licon |
| tracks and rails | Metal2 on Via1 |
| columns | Metal3 on Via2 |
| a Via1 landing on Metal1 | Metal1 0.21 um wide (V1.a with V1.c each side), reaching 0.05 um past the via (V1.c1), so strips, gate pads, stubs and the guard ring's Metal1 are wider than a contact |
| least metal areas | a strip reaches further toward its tracks and a gate pad away from its device for M1.d, a short track is at least 0.72 um long for M2.d, and a short column reaches past its end vias for M3.d |
| implants | pSD 0.30 um past every PMOS diffusion (pSD.i) and 0.03 um past the p+ ring (pSD.c1), and no nSD |
| guard ring to devices | 0.33 um at least, the ring's pSD with pSD.j from the NFET gates, and the PMOS pSD with pSD.d1 from the n+ ring |
| n-well | 0.24 um past the n+ ring (NW.e) |

The NMOS pair is drawn AABB, each side's two fingers around one shared drain strip, so that the mirror of the floor plan takes q to qb. Four fingers a side drawn AABBBBAA put both drain strips of q outside those of qb, so that the mirror takes q to itself and qb to itself, and q and qb get different wiring. The case pair_four_fingers of the sizing study below shows what that costs. The same choice was made on SKY130, and the pair that is not common-centroid stands in signoff/pending as miss:pair_not_common_centroid.

## Sizing study

studies/sizing/sizing.py with `--kit sg13g2 --extracted` draws each case of studies/sizing/sg13g2_cases.toml in a copy of the project at a commit and simulates the netlist that signoff extracts from it, and studies/sizing/sg13g2_table.md holds the table with the command and the commit.

The table at commit 5bc0be0 holds every row for the committed sizes, which were kept.

| case | what it shows |
|---|---|
| committed | 5.60 mV sigma, +0.66 mV mean, 301.1 ps at ss_hot and 128.8 fJ at ff_cold |
| pair_four_fingers | the schematic study's pair of four fingers of 0.75 um drawn AABBBBAA, with the same gate area, keeps the sigma (5.39 mV) but moves the mean to +22.72 mV, slows the delay to 373.7 ps and raises the energy to 146.5 fJ, as q and qb no longer get mirror wiring; one sample of 40 left its last trial undecided |
| pair_narrow | 1.2 um a side raises the sigma to 6.61 mV, over the design sigma |
| pair_short | L of 0.3 um gives 6.17 mV, 266.3 ps and 119.4 fJ, with less room under the design sigma for the 11 % by which 40 samples leave the sigma uncertain |
| tail_narrow | a tail of 0.75 um gives 5.79 mV and 315.4 ps, and saves 3.1 fJ |
| pmos_narrow | a PMOS pair of 0.3 um changes little, 5.66 mV and 294.1 ps |
| isolation_wide | isolation gates of 0.5 um add 8.1 fJ, most of it from the bitlines |

The committed sizes leave the most room under the design sigma, 14 %, which covers the uncertainty of 40 samples, while the delay and the energy keep 25 % and 14 % of their limits.
