Design review
=============

The findings on the plan of the kit are given in *Design review of the Farsen plan*. This table carries each finding into the project with the test or run that covers it, where one exists. A finding whose part is not built yet names the row of signoff/pending that holds it. The cases of issue 4, *Cases from a second review of the plan*, follow in a second table, the findings of the review of the change to an isolated latch in a third, and the findings of the project's own runs in a fourth.

The runs named below are `make test` and `signoff run signoff/sky130.toml` and `signoff run signoff/sg13g2.toml` at commit beecd6c, and the timed run of .ci/run recorded in *Timing of CI*, unless a row names another commit.

Findings of the plan's review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - DR1
     - high
     - A half-width input device gives several hundred millivolts of offset. The first offset search stopped well short of that and voided a run in which nothing flipped, so the planted fault would never have failed an offset row.
     - The offset bench bisects over the range that *Farsen architecture*, section Benches, gives. When nothing flips, the range edge is printed as vos_mv, which is a true bound and fails the row. The fault's offset is compared with the fault-offset estimate.
     - The planted fault latch_w_half with fails = spec:offset_3sigma, caught at 122.3 mV in `signoff run signoff/sky130.toml` at commit dd5c37c, and its margin at tt, ss_hot and ff_cold in studies/fault/table.md (*The planted faults*, section latch_w_half). The fault-offset estimate (farsen/analysis/offset.py) gave 126.9 mV against the fault's shift of 97.47 mV in the same run, a ratio of 1.302, which `make estimates` holds within 0.67 to 1.5 in CI. tests/test_offset.py holds the estimate against a hand calculation and tests/test_agree.py the comparison. On SG13G2 it is held by unbuilt:sg13g2:fault_latch_w_half and the sg13g2 offset rows.
   * - DR2
     - high
     - Seven corners and a long offset sample made CI run far past the specification's time on two cores.
     - CI runs three corners (tt, ss_hot and ff_cold), and the other crossings are run once outside CI. The opposite-sign pre-sense is dropped once a recorded run shows how little memory a reset leaves. A whole two-core run is timed and recorded with each issue that adds a bench.
     - The corner list of signoff/sky130.limits.toml holds the three corners. The two-core timing of .ci/run at commit beecd6c took 35 s and is recorded in *Timing of CI*. The reset-memory run belongs to the offset bench, held by sky130:spec:offset_sigma. The crossings are held by unbuilt:sky130:corner_crossings.

   * - DR3
     - high
     - A pending row under a stretch row's signoff key covers nothing, since stretch rows make no signoff item, and signoff fails such a row. A row for a whole kit covers nothing either. A missing signoff/sg13g2.toml ends the first run in SIGNOFF ERROR.
     - An unmet stretch row is listed under stretch:KIT:ROW, and a binding row under KIT:spec:ROW. signoff/sg13g2.toml exists from the first issue.
     - signoff run of both kits in .ci/run, which must end in SIGNOFF OPEN or SIGNOFF PASS. At commit beecd6c both kits ended in SIGNOFF OPEN, and no pending row was reported as covering nothing.
   * - DR4
     - high
     - The first layer set had local interconnect but no cut from it to metal on SKY130, and SG13G2 has no local interconnect. Drawn as Metal1 on SG13G2, the xcpair crossover would short DOUT to DOUTB in every sa_latch, and li spacing breaks the Metal1 spacing rule there.
     - Layers are named by level (cut0, local, cut1, metal1, cut2, metal2) and mapped per kit, with widths and spacings from each kit's table.
     - tests/test_kits.py holds every kit table's layer map one-to-one, cut0 types included, and holds that every generator name and every cut record points at a rule. It runs in `make test` on farsen/kits/sky130.toml and farsen/kits/sg13g2.toml, where each abstract layer maps to its own set of GDS layers (test_layer_map_is_one_to_one[sg13g2], test_cut_records_name_rules[sg13g2] and test_sg13g2_layers_have_gds_numbers). LVS of sa_latch passes on both kits, with the cross-coupled pairs joined through metal1 tracks and metal2 columns, which are Metal2 and Metal3 on SG13G2, in `signoff run signoff/sg13g2.toml` at commit 5bc0be0.
   * - DR5
     - high
     - Eq. 27 of the article holds at the mirror's diode-connected node. At the high-gain output the simulated CMRR is about g_m r_o times Eq. 27, so a correct eq27.py would fail and a factor of 2 would go unseen.
     - The cmrr figure is taken at DATAB, with r_dss as 1/g_ds of the SAE tail at the same operating point. The CMRR at DATA is a datasheet figure only.
     - On SKY130, tests/test_eq27.py holds Eq. 27 and the node equations of farsen/analysis/eq27.py against an operating point worked by hand, where a factor of 2 or g_md and g_ds swapped misses it, and the AC gains against a second simulation of the committed schematic by small steps. The cmrr bench gave ratio_eq27 of 0.924, 0.973 and 0.904 at tt, ss_hot and ff_cold on the extracted sa_mirror, and the project row cmrr_nodal held each gain within 10 % of the node equations, in `signoff run signoff/sky130.toml` in .ci/run on a clean clone of commit c1baefd (*The mirror sense amplifier on SKY130*, section Eq. 27). The finding needed a condition that the plan did not state, given as P12. On SG13G2 it is held by unbuilt:sg13g2:sa_mirror and stretch:sg13g2:cmrr_eq27.
   * - DR6
     - high
     - The sense amplifier's own supply draw counted toward the ripple depth, so a decoder too weak for the row passed it. Phases set at the decoder trigger let the dip arrive after the decision at ss_hot. Corner runs carry no mismatch, so a worst-case offset sample with ripple on top was never simulated.
     - ripple_pct comes from a run with SAE held low. The decoder is timed so that the dip's minimum lands 100 ps before SAE, at SAE and 100 ps after SAE. The binding row ripple_ok_mismatch repeats the decisions in every mismatch sample.
     - The ripple bench, benches/ripple.sp with the row decoder, its rows and the local rail in benches/KIT/helpers.sp (*The ripple bench*). ripple_pct comes from its decoder-alone run with SAE held low, in which each address direction is timed on a rail of its own. The address edge of each decision run is placed from that timing and from SAE's crossing, and each decision run reads the rail's minimum and SAE again, moves the edge once by its error, and fails a phase whose minimum still lies more than 25 ps out. In `signoff run signoff/sky130.toml` and `signoff run signoff/sg13g2.toml` in .ci/run on a clean clone of commit 096a3b7, ripple_depth was 16.44, 18.63 and 16.10 % on SKY130 and 14.87, 12.47 and 16.79 % on SG13G2 at tt, ss_hot and ff_cold, ripple_ok was 1 at every corner, and ripple_ok_mismatch was 1 in all 40 samples of each kit. The fault decoder_on_clean_supply, which feeds the decoder from the clean supply, fails ripple_depth on both kits, and the project row ripple_estimate holds the dip against the driver's current through the rail's resistance at tt. tests/test_benches.py runs the deck on stand-ins: the worse direction in both orders, a wrong decision at one phase in either sign, SAE that lags a dip by 20 ps and by 30 ps, a rail whose deepest point is the latch's own draw, and SAE that never rises.
   * - DR7
     - medium
     - Forty samples leave the sample sigma and mean uncertain enough that a design at exactly the sigma limit often fails offset_3sigma. Counting only the input pair also left out the latch devices, beta mismatch and the SG13G2 dl term, which push such a design past the limit.
     - The offset is designed against a sigma of about 6.5 mV with every term counted, and the SG13G2 input length is at least 0.5 um.
     - The offset estimate of farsen/analysis/offset.py counts every device of the extracted sa_latch, each as its threshold sigma from the kit's model files times the offset bench's shift per volt. It gave 6.23 mV at tt in `signoff run signoff/sky130.toml` at commit dd5c37c, which the project row offset_budget holds at 6.5 mV or less, against a sample sigma of 5.28 mV, a ratio of 1.179 that `make estimates` holds within 0.67 to 1.5 in CI (*Hand analysis of sa_latch on SKY130*, section Offset). tests/test_offset.py and tests/test_agree.py hold the code. On SG13G2, with its dW and dL terms, it is held by sg13g2:spec:offset_sigma and unbuilt:analysis:estimates.
   * - DR8
     - medium
     - At 1.98 V the energy limit allows only about 38 fF of switched capacitance on SKY130, and latch and input devices sized for offset alone switch far more.
     - Offset area goes into input length, and the latch devices, driver and load stay small. The energy estimate lists the capacitance of every switched net. Issue 4 case 3 corrects one reason given for input length, since the input pair's channel charge is drawn from VDD at reset and is counted by the estimate.
     - farsen/analysis/energy.py and tests/test_energy.py. The energy bench runs the estimate on its own extracted netlist after each run, and the row energy_estimate of signoff/sky130.rows.toml holds the estimate within 0.67 to 1.5 times the bench at tt. At commit beecd6c the ratio was 1.22, and the energy row itself was missed, as the third table records.
   * - DR9
     - medium
     - The input gate is a large part of a bitline's capacitance, so it kicks the bitline hard, and the first bitline-split estimate left that gate out.
     - Kickback stays a stretch row, and its figure is printed with the best design reached. The bitline-split estimate counts the input gate in C_BL.
     - On SKY130, the kickback bench on the extracted column16 and sa_latch, whose kick_mv of 24.5, 21.5 and 28.2 mV at tt, ss_hot and ff_cold stands in stretch:sky130:kickback, and the bitline-split estimate, whose C_BL is measured with the latch nodes behind their isolation gates and the input gates on them, held against column_read at tt by the rows bitline_estimate and lag_estimate (*The 16-cell column on SKY130* and *Hand analysis of sa_latch on SKY130*, section Bitline split), in `signoff run signoff/sky130.toml` in .ci/run on a clean clone of commit fd1b6a1. On SG13G2 both are held by stretch:sg13g2:kickback, unbuilt:analysis:estimates and sg13g2:spec:read_ok.

Cases of the second review
--------------------------

The cases were found by reading the plan. Case 3 was run on the drawn sa_latch and held. Cases 1 and 2 concern parts that are not built, so their rules stand in the descriptions of the pending rows that hold those parts.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - case
     - failing case
     - state
     - fix or rule
     - covered by
   * - 1
     - Each kit fires SAE after one fixed delay, and the column rows run without mismatch. A delay that leaves a split of a few millivolts at ss_hot is read right by the nominal latch, while a latch with the offset that the offset rows allow misreads that cell every time. No row looks at the split at SAE.
     - built on SKY130
     - The split between q and qb inside sa_latch is measured when SAE crosses half VDD, and read_ok is 1 only when that split is at least 50 mV with the right sign for both data values and both cells at every corner.
     - benches/column_read.sp, with tests/test_benches.py on stand-ins just under and just over 50 mV and with one wrong read. On SKY130 read_ok is met at every corner with a least split at q of 93.3 mV at ss_hot, and the planted fault access_long, whose split at q at ss_hot is 37.9 mV while the nominal latch still decides right, is caught by read_ok, in `signoff run signoff/sky130.toml` in .ci/run on a clean clone of commit fd1b6a1. On SG13G2 it is held by sg13g2:spec:read_ok.
   * - 2
     - The crossing runs outside CI use only each block's shortest bench, so no crossing writes a cell. At sf with low supply the access device is weak and the pull-up strong, which is the hardest write, and a cell that fails only there passes every row.
     - not built yet
     - At each crossing, every bench that has a binding row is run once, the column_read, column_march, offset and ripple benches included.
     - The crossing study, held by unbuilt:sky130:corner_crossings and unbuilt:sg13g2:corner_crossings.
   * - 3
     - A deck that starts from an operating point with SAE low begins with every inner net already at VDD. Its reset draws almost nothing, and the recharge falls after the window, so a latch over the energy limit could pass. The plan also gave the input pair's channel charge to the bitlines, although reset draws it from VDD.
     - held, fixed
     - The case held on the extracted sa_latch. With the window run from the operating point to the first SAE fall, the bench printed 103.0 fJ at tt, 84.3 fJ at ss_hot and 125.2 fJ at ff_cold, all under the 150 fJ limit, against 211.6 fJ, 174.6 fJ and 252.8 fJ for a whole cycle. benches/energy.sp starts its window at the SAE fall that ends one complete sense and runs it through the reset and the next complete sense, up to the next SAE fall. It also integrates the cycle after that, and the project's own row energy_steady needs the two cycles within 2 % of each other, which a window that starts in reset cannot meet. The energy estimate counts the input channel charge as a row of its own.
     - The row energy_steady of signoff/sky130.toml at every corner, and the planted fault energy_from_reset, which moves the window to start at the operating point and must fail energy_steady. Both ran in `signoff run signoff/sky130.toml` at commit 464c8f3: the two cycles agreed within 2 parts per million at every corner, and the fault was caught. The figures of the faulty window are those of that fault run. tests/test_energy.py holds the 2 % bound just inside and just past on both sides, and checks the input channel row. The energy row itself is missed and held by sky130:spec:energy.

Findings of the review of the change to an isolated latch
---------------------------------------------------------

The findings are given in *Design review of the Farsen plan*, section Review of the change to an isolated latch. The runs named here are `signoff run signoff/sky130.toml` and `make test` at commit 8d53e08, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - DR10
     - high
     - q and qb fall together before they regenerate, so a difference between their capacitances becomes offset, about 50 mV for 1 fF. A two-finger pair drawn ABBA gives q two drain strips and qb one.
     - The NMOS and PMOS pairs are drawn as xcpair islands in two-finger groups around one drain strip each, so that q and qb get one shared drain strip each (AABB with a dummy at each end). The floor plan is mirror-symmetric. The gates of each half are routed as the far half of their net, and the two halves of q and of qb are joined by two links on neighbouring levels between two VSS shields, one on the NMOS ring and one over the PMOS ring, so that both links see the same neighbours.
     - The project row q_balance holds the extracted capacitance of q and qb within 0.05 fF, and q_coupling holds the coupling of q to each net within 0.05 fF of that of qb to the mirror net. They gave 0.00059 fF and 0.028 fF. tests/test_balance.py holds the check just inside and just past the bound in both orders and on missing and garbled input. tests/test_floorplan.py holds the links as mirror images in x at equal distances from the shields. The mean of offset_3sigma on the extracted sa_latch was -0.29 mV, with a sigma of 5.28 mV.
   * - DR11
     - high
     - The studies had no junction capacitance, so their energy and delay were optimistic.
     - The sizing script renders every case with the junction area and perimeter of the strips that the layout draws, halved where two fingers share a strip. It also draws and extracts each case in a copy of the project for the energy attempts.
     - studies/sizing/sizing.py with its tables in studies/sizing, reproduced in *Sizing of sa_latch on SKY130*. The energy row is missed and held by sky130:spec:energy with its best figure and the recorded attempts.
   * - DR12
     - high
     - The first estimate of the half-width fault's offset ignored the drain capacitance that halves with the current factor, and was wrong by more than an order of magnitude.
     - The fault-offset estimate counts the current factor and the drain junction of side B, over the logarithmic mean of the pair's overdrive between the start of the sense and the metastable point. The fault table states the fault's margin at each corner.
     - The fault-offset estimate, 126.9 mV against the fault's shift of 97.47 mV at tt at commit dd5c37c, held within 0.67 to 1.5 by `make estimates` in CI, and studies/fault/table.md for the margin at tt, ss_hot and ff_cold. In the drawn latch the fault shifts the offset by about 97 mV at tt, far more than the 13.6 mV of the review's schematic, so it fails offset_3sigma on its shift alone (*The planted faults*, section latch_w_half).
   * - DR13
     - high
     - After SAE falls the low node recovers slowly through the isolation gate and favours the previous data, and a `reset` between offset trials hides that memory.
     - A precharge group on PRE_N resets q and qb from VDD. PRE_N falls 0.25 ns after SAE and stays low for 1.0 ns, the stated precharge time. Every offset trial first senses the full-range input of the opposite sign, then precharges, then senses the trial input, within one transient with no `reset`.
     - benches/offset.sp, with tests/test_benches.py on stand-ins whose decision depends on the input sensed before (the search finds the offset made worse only when that input took the other sign). offset_sigma and offset_3sigma on the extracted sa_latch at tt. On SKY130 column_read judges the split at q and qb as SAE crosses half VDD, with the precharge time of 1.0 ns as a stated timing rule of the bench, and read_ok is met at every corner in `signoff run signoff/sky130.toml` in .ci/run on a clean clone of commit fd1b6a1 (*The 16-cell column on SKY130*). On SG13G2 it is held by sg13g2:spec:read_ok.
   * - DR14
     - medium
     - The offset samples with the opposite-sign sense take most of the time of CI.
     - Samples run at tt only, as the locked rows set them, and the whole of .ci/run is timed on two cores with each issue that adds a bench.
     - *Timing of CI*, the run at commit 7f1cf80, which took 3 min 0 s on two cores.

Findings of the project's own runs
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - id
     - severity
     - failing case
     - fix or reason for none
     - covered by
   * - P1
     - high
     - The first floor plans gave each net a track across the whole block without regard to symmetry. The extracted sa_latch took 626 ps to 694 ps at ss_hot against 285 ps on the schematic, and with only the wiring of dib removed it decided wrongly.
     - The floor plan is mirror-symmetric, mirror pairs share track levels or take equal spans on neighbouring levels, and their metal2 columns lie at mirror positions. The sizes were then raised until the delay row was met.
     - The delay row, met at every corner with 368.0 ps at ss_hot.
   * - P2
     - high
     - The energy row cannot be met together with the delay row. The lowest energy reached, 198.2 fJ at ff_cold, missed the delay row by 253 ps, and the committed design takes 252.8 fJ. The input channel, the SAE net, the falling latch node and the output load each cost 35 fJ to 55 fJ at 1.98 V.
     - None found. The delay row was chosen over the energy row, and the attempts are recorded in *Sizing of sa_latch on SKY130*, section Delay.
     - sky130:spec:energy, with its best figure.
   * - P3
     - high
     - A bisection probe outside the repository gave an offset sigma of 28.1 mV on the schematic and 41.9 mV on the extracted sa_latch at tt, against the limit of 8 mV. Larger reset PMOS, cross-coupled pairs and input pair each lowered it, and an ideal SAE edge did not. Sizes that bring the sigma to 4.4 mV on the schematic and 5.6 mV on the extracted cell raise the energy at ff_cold to 566 fJ, the delay at tt to 404 ps and the area to 152 um2.
     - sa_latch was changed to an isolated cross-coupled latch, whose NMOS pair is its input (*Latch sizing studies*).
     - offset_sigma and offset_3sigma, met on the extracted isolated latch at commit 8d53e08 with a sigma of 5.28 mV.
   * - P4
     - medium
     - The same probe gave a systematic offset of 8.5 mV at tt on the extracted sa_latch with no mismatch. Setting a single pair of mirror couplings equal moved it by up to 16 mV, so a coupling difference of 0.2 fF between di and lat and between dib and latb is enough to use most of the budget. The crossing of lat and latb puts the two nets on different track levels, where their neighbours differ.
     - The isolated latch joins the halves of q and qb by mirror links between two shields, so that each net of the pair has the same neighbours (DR10 above).
     - q_balance, q_coupling and offset_3sigma at commit 8d53e08, with a mean offset of -0.29 mV.

   * - P5
     - high
     - When the right output of one input sign never rose, the delay bench's measure of that sign found no crossing, and the deck still printed the other sign's delay. A latch that decides wrong in one sign, as the planted half-width input would at 100 mV, could meet the delay row. The energy bench had the same form for its SAE falls. This was found by reading the decks and shown by running them on the stand-ins of tests/cases/bench_standins.sp.
     - Each measure starts at -1, and a deck prints its figure only when every measure of both signs found its crossing. Otherwise it prints a line that says why, and the row has no figure.
     - tests/test_benches.py runs both decks on the stand-ins. It holds the worse sign picked in both orders, the RC delay and the drawn charge against their hand values, a sign that never rises in each order and an SAE that never falls. The planted fault delay_one_sign watches the wrong output in one sign and must fail spec:delay. It was caught in `signoff run signoff/sky130.toml` within .ci/run on a clean clone of commit 3001b18, and the figures of every row were those of commit 464c8f3.
   * - P6
     - high
     - The offset bench held the second SAE high for 2 ns, but its PRE_N kept the 2.5 ns period and fell again 1 ns into that hold, so the decision was read after the latch had been reset with SAE still high. This was found by running the deck on a stand-in that PRE_N resets.
     - PRE_N and SAE of the offset bench are piecewise-linear sources that stay high to the end of the second sense.
     - tests/test_benches.py, test_offset_reads_the_decision_before_pre_n_resets_the_latch, which fails on the first form of the deck.
   * - P7
     - high
     - The first floor plan of the isolated latch packed the tracks of q and qb on neighbouring levels wherever their spans overlapped, and the extracted capacitance of q and qb differed by 0.23 fF to 0.53 fF, about 11 mV to 26 mV of offset.
     - The crossed halves and their links between shields, as in DR10. A later floor plan had a VSS shield below the links and a VDD shield above, which kept the totals equal but gave q 0.46 fF more to VSS and qb 0.46 fF more to VDD. Both shields are now on VSS, and q_coupling holds each coupling against its mirror.
     - q_balance and q_coupling, 0.00059 fF and 0.028 fF at commit 8d53e08.
   * - P8
     - high
     - The wiring of the drawn isolated latch slows it far more than the schematic with junctions shows. With the tail at 2 x 0.5 um the drawn latch took 392.3 ps at ss_hot (extracted case small_tail) against 275.8 ps on the schematic (case tail_narrowest), and 419.8 ps with the smaller output inverter as well. A probe by hand with the wiring capacitors of q and qb taken out of an extracted deck showed that they carry much of it, and it is not kept as a result.
     - The tail was widened to 2 x 1.3 um, the output inverter to n 0.64 and p 1.26 um, and the NMOS pair's dummies were tied to VSS off the tail, which took the tail's wiring from 5.8 fF to 2.1 fF and the ss_hot delay from 347.9 ps to 328.0 ps (extracted case dummies_on_tail against committed).
     - The delay row, 328.0 ps at ss_hot at commit 8d53e08, and studies/sizing/extracted.md.
   * - P9
     - medium
     - The sigma of 40 samples on the extracted netlist moves between layouts by more than the schematic shows, because the extracted devices come in another order and draw other mismatch. The NMOS pair at 1.0 um gave 8.39 mV in the table made at commit e58161e (studies/sizing/extracted.md as committed at 5b226af) and 5.58 mV in the table made at commit 8d53e08, against 6.51 mV on the schematic.
     - Each sizing case is judged by its schematic sigma as well, and the pair keeps 1.3 um for its margin to the 6.5 mV design sigma.
     - studies/sizing/table.md and studies/sizing/extracted.md, and offset_sigma on the extracted sa_latch.
   * - P10
     - medium
     - At ss_hot the offset bench left the last trial undecided at its read in 6 of 40 samples of sa_latch and in 12 of 40 of the half-width fault, where the bisection probed within a few millivolts of the sample's offset and the latch had not regenerated within the 2 ns hold, so those samples printed no vos_mv. This was found by studies/fault/margin.py at commit fb268f3 and counted at commit e3a355b. None of the 80 samples at tt was undecided.
     - No change to the bench, as the specification takes its samples at tt. The offset estimate reads such a run at its undecided trial's input when the trials before it bracket it within 2 mV, and the fault study reads it there whatever the bracket and gives the widest, 3.16 mV.
     - tests/test_offset.py, the undecided trials inside, at and past the bracket. The miss stands in signoff/pending as miss:offset_undecided_at_ss_hot.
   * - P11
     - medium
     - The delay estimate with the common fall of q and qb, the regeneration and the output added in series gave 398.7 ps at tt against 227.1 ps, 1.76 times the bench, which the factor-of-2 band of the plan would have passed while missing an estimate half as large.
     - The estimate is the regeneration alone, as the plan's hand analysis states it, since the phases overlap, and every estimate is held within 0.67 to 1.5. It gave 1.078 at tt, 1.107 at ss_hot and 0.987 at ff_cold.
     - delay_estimate at tt in `signoff run signoff/sky130.toml` at commit dd5c37c, tests/test_figures.py for the band's edges and tests/test_delay.py for the post's verdict on either side of them.
   * - P12
     - medium
     - Eq. 27 held at DATAB only while the mirror output carried most of the conductance on DATA. Where the BLB device's drain conductance takes part of DATA's current, a differential input moves the tail, and the CMRR at DATAB is about 1/2 + a (g_m + g_mb) r_dss, with a the mirror output's share of DATA's conductance. A load at L 0.50 um put the input pair in its linear region at the bitline common mode near VDD, left a near 0.01 and gave ratio_eq27 of 0.08 to 0.24 on the schematic. This was found by working the node equations and shown by the sizing study of sa_mirror.
     - The load is drawn at L 0.15 um, which keeps the pair in saturation and a between 0.74 and 0.82. eq27.py prints the share beside the ratio and solves the node equations, and the row cmrr_nodal holds the AC gains to them.
     - studies/mirror/table.md at commit c106990, case long_load against committed, and cmrr_nodal and the stretch row cmrr_eq27 in `signoff run signoff/sky130.toml` in .ci/run on a clean clone of commit c1baefd.
   * - P13
     - medium
     - The first sizes of sa_mirror, a pair of 0.42 um with a tail of 0.42 / 1.00 um, left the pair 21 mV inside saturation at ff_cold, with a gain of 1.84 at DATA and a split of 128 mV for the 100 mV input, 28 mV above the decision row's limit. The tail's current sets the load's V_SG and with it the pair's margin.
     - The tail at L 2.00 um halves the current, and the pair at 0.84 um keeps its g_m. The pair then keeps 59 mV at ff_cold, with a gain of 3.52 and a split of 163 mV on the schematic.
     - studies/mirror/table.md at commit c106990, case first_tried against committed, and the row mirror_decision at every corner.
   * - P14
     - medium
     - The SAE driver of the ripple bench sits on the rippling rail, so a dip before or at SAE slows it, and an address edge placed from SAE's time without ripple put the rail's minimum 18.9 ps early at the phase of 100 ps before SAE and more than 25 ps off at the phase at SAE on the extracted SKY130 sa_latch at tt, and more than 25 ps off in 24 of the 120 placements of its 40 samples. A bench that placed the edge once and judged the decision would have judged a phase other than the one it names, and one that took the dip's timing from the decoder trigger alone, as in DR6, more so.
     - Each decision run reads SAE's crossing and the rail's minimum, and when the minimum lies more than 25 ps from its phase it moves the edge by the error and runs once more. A minimum still more than 25 ps out fails the phase.
     - The ripple bench in `signoff run signoff/sky130.toml` and `signoff run signoff/sg13g2.toml` in .ci/run on a clean clone of commit 096a3b7, where the largest error that stood was 24.97 ps on SKY130 and 24.91 ps on SG13G2, and tests/test_benches.py with SAE that lags a dip by 20 ps and by 30 ps and a rail whose deepest point no edge can move.
   * - P15
     - medium
     - The first SG13G2 rows of the ripple bench lumped the access gates of 32 cells into one sg13_lv_nmos of 32 fingers. The kit's model gives that device 15.9 fF with the gate at VDD against 19.5 fF for 32 single devices of 0.30 um, so each row carried about a fifth less gate load than its cells, while on SKY130 a device of 32 fingers agrees with 32 devices within 0.2 %. ripple_pct on SG13G2 was 14.79, 12.39 and 16.70 % at tt, ss_hot and ff_cold with the fingers in .ci/run on a clean clone of commit 84be3b5. This was found by the test written to hold the lumping.
     - The SG13G2 rows take 32 devices in parallel through the kit's multiplier m, which the kit's subcircuit passes to the model.
     - tests/test_ripple.py, each lumped side of both kits against 32 single devices within 1 % and the SG13G2 device of 32 fingers more than 10 % under them, and the SG13G2 ripple rows at commit 096a3b7.
   * - P16
     - medium
     - The column's planted fault was first to be one access device drawn at the pull-down's width, which was taken to break read stability, and then both pull-ups at the pull-down's width, taken to break the write at ss_hot. In the bitcell study on the schematic the cell ratio of 1 left a read margin of at least 0.361 V at every corner and crossing, and the wide pull-ups still wrote at every corner, in 136.7 ps at ss_hot. A run by hand of column_march at ss_hot on a copy with the wide pull-ups read all 80 values right, so neither fault is caught by any row.
     - The planted fault is access_long, both access devices at L 0.50 in the schematic and the layout, which leaves a split at q of 37.9 mV at ss_hot and fails read_ok. The wide pull-ups stay as tests/faults/pull_up_wide.patch, applied by the unit tests, and as the listed miss miss:pull_up_wide_not_caught. The design was not changed.
     - studies/bitcell/margins.md, section Drawn variants, the faults check of `signoff run signoff/sky130.toml` in .ci/run on a clean clone of commit fd1b6a1, and tests/test_column.py, which holds what each patch draws.
   * - P17
     - medium
     - column16 places its cells by mirroring, so that neighbours share one ring side and one rail. The ring tap check, which takes the flat shapes of a cell, found the shared sides merged into no ring of one width and stopped the layout step, although each cell's rings are full.
     - A cell built of placed cells is checked part by part, its own shapes and each placed cell once. The cells are placed as instances, mirrored about the x axis where flip is set.
     - tests/test_ring_taps.py, every ring of column16 full part by part, and tests/test_column.py, the flat shapes of column16 refused as no ring of one width.
   * - P18
     - medium
     - The first estimate of the split at q, the bitline split lagged by the isolation gate's RC over the whole develop time, gave 1.80 times the bench at tt, and with the window ended by SAE's rise 1.40 times, where an estimate half as large would still lie inside the band of 0.67 to 1.5. The isolation gate is a PMOS whose source is q, so it conducts until SAE nears q's level less its threshold, and qb falls with q through the 3.45 fF between them, so the split is smaller than q's fall.
     - The estimate takes the time that the rise of SAE takes from the gate by the gate's own current, the time that the word line's rise takes from the cell by the charge it draws, and the fall of qb through the coupling, each measured on the run's cells (*Hand analysis of sa_latch on SKY130*, section Bitline split).
     - lag_estimate at tt, and tests/test_bitline.py, an estimate at q twice or half the tt figure outside the band.

