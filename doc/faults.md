# The planted faults

Each fault is a patch in tests/faults that signoff's faults check applies to a copy of the project, listed as a [[fault]] with the build step that remakes what the patch touches. The faults are locked in signoff/sky130.rows.toml, which the locked limits include, but for precharge_long, which stays in signoff/sky130.toml because it fails a held energy row that moves with the design. The first lines of each patch say that it is a deliberate test bug. A fault is caught only when it turns an item that passes without it into one that fails.

| fault | patch | build | must fail | caught |
|---|---|---|---|---|
| latch_w_half | side B of the nmos cross-coupled pair (drain qb, gate q) at half width in the schematic and the layout | schematic and layout of sa_latch | spec:offset_3sigma | yes, 122.5 mV at tt |
| no_guard_ring | the guard rings of sa_latch are not drawn | layout of sa_latch | lvs:sa_latch | yes |
| outputs_shorted | a metal strap joins DOUT and DOUTB | layout of sa_latch | lvs:sa_latch | yes |
| energy_from_reset | the energy bench's window starts at the operating point, already in reset | none | spec:energy_steady | yes |
| delay_one_sign | the delay bench watches the wrong output in one sign | none | spec:delay | yes |
| precharge_long | the three precharge devices of sa_latch at L 0.50 in place of 0.15 in the schematic and the layout | schematic and layout of sa_latch | spec:energy_held_ff_cold | yes, 240.2 fJ against at most 225.9 fJ |
| mirror_inputs_swapped | BLB on the diode side and BL on the output side of the sa_mirror pair, in the schematic and the layout | schematic and layout of sa_mirror | spec:mirror_decision | yes, split_mv -494.8 mV at tt, -568.7 mV at ss_hot and -447.0 mV at ff_cold, decision_ok 0 at every corner |
| decoder_on_clean_supply | both row decoders of the ripple bench fed from the clean supply and not from the local rail | none | spec:ripple_depth | yes, ripple_pct 0.012 % at tt, 0.027 % at ss_hot and 0.006 % at ff_cold against at least 10 % |
| access_long | both access devices of the bitcell at L 0.50 in place of 0.15, in the schematic and the layout of bitcell and column16 | schematics and layouts of bitcell and column16 | spec:read_ok | yes, read_ok 0 at ss_hot with a split at q of 37.9 mV |

The catches of the first five are those of `signoff run signoff/sky130.toml` in .ci/run on a clean clone of commit fdad809, where the faults check passed 5 of 5. precharge_long was caught in the same run in .ci/run on a clean clone of commit a48e7e9, where the faults check passed 6 of 6 and the other five were caught as before. mirror_inputs_swapped was caught in `signoff run signoff/sky130.toml` in .ci/run on a clean clone of commit c1baefd, where the faults check passed 7 of 7. The faulted copy passed LVS, since the schematic and the layout swap the inputs alike, and reached its row. decoder_on_clean_supply was caught in `signoff run signoff/sky130.toml` in .ci/run on a clean clone of commit 096a3b7, where the faults check passed 8 of 8. With the decoder off the rail, the rail carries only the sense amplifier and its SAE and PRE_N drivers. In the decision runs of that copy the rail's minimum, which the decoder no longer sets, lay more than 25 ps from its phase after the correction at every phase and corner, so decision_ok was 0 as well, which the fault's run does not judge, while every decision was right. access_long was caught in `signoff run signoff/sky130.toml` in .ci/run on a clean clone of commit fd1b6a1, where the faults check passed 9 of 9, as it did in the same command on a clean clone of commit 2908a2f. The faulted copy passed LVS, since the schematic and the layout draw the long devices alike, and its cell kept its data, so only the split at q, which falls under 50 mV at ss_hot while the latch still decides right, fails the row (*The 16-cell column on SKY130*, section Planted fault). At commit dd5c37c latch_w_half was caught at 122.3 mV. The strips of a narrow fault island reach lower since the generator learnt to land a Via1 at the middle of a device for SG13G2, which changes the fault's layout a little and not the design's.

SG13G2 lists the same five faults, and decoder_on_clean_supply, in signoff/sg13g2.rows.toml. no_guard_ring and outputs_shorted use the same patches as SKY130, since they change the floor plan and the cell generator that both kits share, and their builds draw sa_latch on SG13G2. latch_w_half has a patch of its own, tests/faults/latch_w_half_sg13g2.patch, whose code is that of SKY130 and whose committed schematic is the SG13G2 one, with Xlatch_n_b1 and Xlatch_n_b2 at 0.75 um in place of 1.5 um.

| fault | must fail | caught |
|---|---|---|
| latch_w_half | spec:offset_3sigma | yes, 115.6 mV at tt, the 40 samples ranging from 76.2 mV to 115.6 mV as mean less and plus three sigma |
| no_guard_ring | lvs:sa_latch | yes, VDD lacks the PMOS bodies |
| outputs_shorted | lvs:sa_latch | yes, DOUT and DOUTB shorted |
| energy_from_reset | spec:energy_steady | yes, steady_ok 0 at every corner |
| delay_one_sign | spec:delay | yes, no delay printed at any corner |
| decoder_on_clean_supply | spec:ripple_depth | yes, ripple_pct 0.010 % at tt, 0.043 % at ss_hot and 0.003 % at ff_cold |

energy_from_reset, delay_one_sign and decoder_on_clean_supply patch the shared benches, and are listed on SG13G2 with the same patches and the same rows, energy_steady, delay and ripple_depth. These catches are those of `signoff run signoff/sg13g2.toml` at commit 831f8e5, where the faults check passed 5 of 5, and the run in .ci/run at commit fdad809 gave the same. decoder_on_clean_supply was caught in .ci/run on a clean clone of commit 096a3b7, where the faults check passed 6 of 6. With the latch_w_half patch applied to a copy of the project at commit b27c6f0 and the layout drawn, `signoff run signoff/sg13g2.toml --only drc,lvs` passed on all four cells.

## latch_w_half

The schematic gets Xlatch_n_b1 and Xlatch_n_b2 at 0.65 um in place of 1.3 um. In the layout the pair's diffusion is cut back from below to 0.65 um under the two fingers of side B, one poly spacing (poly.4) clear of their gates, and the two tail strips beside side B are widened from 0.28 um to 0.325 um, so that the step lies a diffusion extension (poly.7) from the full-width gates beside it and a poly spacing from the narrow ones. Those strips take their contacts in the narrow part only. The extracted side B is two fingers of 0.65 / 0.5 um, and with the patch applied in the tree at commit b02bdc0, DRC and LVS of sa_latch passed under `signoff run signoff/sky130.toml --only drc,lvs`, and again in a copy of the project at commit 02550e1. The widened tail strips add junction to the tail, which both sides share.

A weak side B lets qb fall more slowly than q, so the latch reads BLB above BL unless BL is higher, and the offset moves to positive values. The shift is set against the fault-offset estimate of *Hand analysis of sa_latch on SKY130*, section Fault offset.

The specification runs the offset samples at tt only, so the faults check sees the fault there. Its margin at the other corners comes from studies/fault/margin.py, which draws the design and the fault in two copies of the project and runs the offset bench there in 40 samples at each corner. The table is studies/fault/table.md, made by `python3 studies/fault/margin.py` at commit e3a355b. Its last two columns count the samples that left a trial undecided, as described below, with the widest bracket of each.

| corner | design mean (mV) | design sigma (mV) | fault mean (mV) | fault sigma (mV) | shift (mV) | fault bound (mV) | margin (mV) | fault caught | design samples undecided | fault samples undecided |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -0.29 | 5.28 | 97.19 | 8.37 | 97.47 | 122.30 | 98.30 | yes | 0 | 0 |
| ss_hot | -0.35 | 5.63 | 105.21 | 8.63 | 105.56 | 131.10 | 107.10 | yes | 6, widest 0.40 mV | 12, widest 3.16 mV |
| ff_cold | -0.28 | 5.12 | 88.93 | 8.25 | 89.21 | 113.67 | 89.67 | yes | 0 | 0 |

The fault fails offset_3sigma at every corner by far more than the spread, and it fails offset_sigma too. The narrow fingers of side B have half the gate area and, with the short-channel factor, about 1.8 times the threshold sigma, so the spread grows from about 5.3 mV to about 8.4 mV. No corner lets it pass, so signoff/pending lists no corner under it.

At ss_hot the offset bench left the last trial of 6 of the design's 40 samples and 12 of the fault's undecided at its read, because the bisection probed within a millivolt or two of the sample's offset and the latch regenerates more slowly there than the 2 ns hold allows. The bench then prints no vos_mv. The study reads such a sample at that trial's input, which lies inside the bracket of the trials before it, so each is off by less than its bracket, at most 0.40 mV for the design and 3.16 mV for the fault. The rows are held at tt only, where none of the 80 samples was undecided, and none of the 80 at ff_cold, so no row is affected. The weakness stands in signoff/pending as miss:offset_undecided_at_ss_hot.

## Design errors that passed every check

Ten design errors were drawn at random and each was applied to a copy of the project at commit c86945f and taken through `make test`, `make layout`, `signoff run` on the kit that it touched and `make estimates`. Three passed every one of these checks. The figures in the first table are those of that draw, which was not repeated here. Each of the three is now kept as a patch in tests/faults whose first lines say that it is a deliberate test bug, and each is caught by a check that runs in CI.

| patch | error | kit | what the draw found |
|---|---|---|---|
| ring_taps_right_side.patch | no tap contacts on the right side of every guard ring | both | 14 of 72 p+ and 13 of 70 n+ ring contacts of the SKY130 sa_latch gone, and 26 of 240 Cont shapes on SG13G2. DRC and LVS passed, as the ring stays one net through its diffusion and local metal, and every figure was unchanged, as the extraction has no wire resistance. |
| precharge_long.patch | the three precharge devices of sa_latch at L 0.50 in place of 0.15 | SKY130 | energy rose to 240.2, 195.8 and 157.0 fJ at ff_cold, tt and ss_hot from 223.7, 181.9 and 145.6 fJ, and the offset sigma from 5.28 to 6.07 mV. The run stayed OPEN, as the pending row of the energy covers the row whatever its figure. |
| load_three_inverters.patch | the fan-out-of-four load of the benches drawn with three inverters | SKY130 | delay fell from 328.0 to 311.6 ps at ss_hot and energy from 181.9 to 176.6 fJ at tt. The energy estimate read its load from the same helpers file, and no test held the load to four inverters. |

| patch | check | where it runs | how it is caught |
|---|---|---|---|
| ring_taps_right_side.patch | farsen/ring_taps.py holds every side of every tap ring to as many contacts as its run allows at the kit's contact pitch, with no gap wider than the pitch | in `python3 -m farsen.layout` before each GDS is written, and in tests/test_ring_taps.py over every cell of both kits | tests/test_ring_taps.py applies the patch to a copy of the project and runs `python3 -m farsen.ring_taps KIT all` there for both kits, which must exit 1 naming the right side and not the left |
| precharge_long.patch | the rows energy_held_ff_cold, energy_held_tt and energy_held_ss_hot of signoff/sky130.toml hold the energy at 225.9, 183.7 and 147.0 fJ, the best recorded 223.7, 181.9 and 145.6 fJ plus 1 % rounded down, while the energy row stands in signoff/pending | signoff's spec check, and the faults check with the patch | a [[fault]] that fails spec:energy_held_ff_cold, caught at 240.2 fJ |
| load_three_inverters.patch | farsen/analysis/bench_load.py holds fo4_load of benches/KIT/helpers.sp to four inverters of the size that benches/KIT/load.toml states, n 0.42 and p 0.84 at 0.15 um on SKY130 and n 0.30 and p 0.60 at 0.13 um on SG13G2 | tests/test_bench_load.py on both kits | tests/test_bench_load.py applies the patch to a copy of the project and runs `python3 -m farsen.analysis.bench_load sky130` there, which must exit 1 with three inverters found |

The held rows move only down, in the commit that improves a figure. farsen/held_rows.py (`python3 -m farsen.held_rows`) reads each binding row of signoff/pending whose reason gives a figure as N UNIT at CORNER in its first clause, or says measured there, and holds that each figure has one project row at its corner on the side of the binding limit, no more than 1 % past the figure. A row bounded on both sides, such as offset_3sigma, is refused, because a held row holds one side. tests/test_held_rows.py runs it on the project, so a new measured pending row without its held rows fails `make test`.

The energy estimate now takes the output load from benches/KIT/load.toml and not from the helpers that the benches include, so a load drawn otherwise in the benches moves the ratio of estimate to bench. Its figures are unchanged, as the statement gives the sizes that the helpers draw (estimate ratio 0.9784 at tt on SKY130 and 1.303 on SG13G2 in .ci/run on a clean clone of commit a48e7e9, as before). The delay estimate is the regeneration of q and qb and takes no output load, so a changed load moves the delay bench alone, and with it the ratio.

In the draw, the offset sigma of precharge_long, 6.07 mV against 5.28 mV, stayed within offset_sigma and offset_3sigma, so of the rows only the held energy rows see that error.
