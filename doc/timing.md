# Timing of CI

CI must end within 60 minutes on a machine with 2 cores. The whole of .ci/run is timed on a clean clone, restricted to two cores, with an empty folder as HOME.

    git clone . ../ciclone && cd ../ciclone
    env HOME="$(mktemp -d)" taskset -c 0,1 /usr/bin/time -v bash .ci/run

| commit | benches | wall clock | peak memory | verdicts |
|---|---|---|---|---|
| beecd6c | delay, energy | 35 s | 405 MB | SIGNOFF OPEN on sky130 and on sg13g2 |
| 464c8f3 | delay, energy with the next cycle | 27 s | 409 MB | SIGNOFF OPEN on sky130 and on sg13g2 |
| 3001b18 | delay, energy, bench tests on stand-ins, four planted faults | 48 s | 410 MB | SIGNOFF OPEN on sky130 and on sg13g2 |
| e1ecf6c | offset over 40 samples, delay, energy with the bitline and PRE_N shares, balance, four planted faults | 2 min 50 s | 411 MB | SIGNOFF OPEN on sky130 and on sg13g2 |
| 7f1cf80 | the same, with the coupling row and the stand-in tests of the pushed-back bitline charge | 3 min 0 s | 405 MB | SIGNOFF OPEN on sky130 and on sg13g2 |
| e3a355b | the same, with the delay estimate as the delay bench's post, the offset estimate bench of 24 bisections at tt, the planted fault latch_w_half over 40 samples at tt, and `make estimates` | 7 min 10 s | 411 MB | SIGNOFF OPEN on sky130 and on sg13g2, the estimates within their band |
| fdad809 | the same, with the four SG13G2 cells drawn through klayout.db and signed off, the offset, delay, energy and balance benches on the extracted SG13G2 sa_latch, and the five planted faults on SG13G2 | 18 min 35 s | 418 MB | SIGNOFF OPEN on sky130 and on sg13g2, the estimates within their band |
| 821a4b1 | the same, with the tests of the sizing study's offset reader and the writer and kit tests just past the pSD spacing | 19 min 8 s | 418 MB | SIGNOFF OPEN on sky130 and on sg13g2, the estimates within their band |
| d85f710 | the same, with the ring tap check in the layout step, the held energy rows and the planted fault precharge_long on SKY130, and the tests of the ring taps, the bench load and the held rows | 25 min 17 s | 415 MB | SIGNOFF OPEN on sky130 and on sg13g2, faults 6 of 6 and 5 of 5, the estimates within their band |
| a48e7e9 | the same, run beside a run of c86945f on the two other cores | 22 min 14 s | 417 MB | SIGNOFF OPEN on sky130 and on sg13g2, faults 6 of 6 and 5 of 5, the estimates within their band |
| c1baefd | the same, with prim_mirror and sa_mirror drawn and signed off on SKY130, the mirror_decision and cmrr benches at three corners, the planted fault mirror_inputs_swapped, and the tests of eq27.py and of the decision deck | 26 min 36 s | 416 MB | SIGNOFF OPEN on sky130 and on sg13g2, faults 7 of 7 and 5 of 5, the estimates within their band |
| b7c947f | the same, with the command benches' inputs read in one place and three more tests | 19 min 45 s | 418 MB | SIGNOFF OPEN on sky130 and on sg13g2, faults 7 of 7 and 5 of 5, the estimates within their band |
| 84be3b5 | the same, with the ripple bench and its estimate at three corners and 40 samples on both kits, the planted fault decoder_on_clean_supply on both kits, and the tests of the ripple deck and the estimate | 29 min 36 s | 415 MB | SIGNOFF OPEN on sky130 and on sg13g2, faults 8 of 8 and 6 of 6, the estimates within their band |
| 096a3b7 | the same, with the SG13G2 rows of the ripple bench lumping 32 access gates through the kit's multiplier, and the tests of the lumped rows | 33 min 37 s | 418 MB | SIGNOFF OPEN on sky130 and on sg13g2, faults 8 of 8 and 6 of 6, the estimates within their band |
| 079a5c6 | the same, with the docs of the ripple bench and a test of the estimate's start-up folder | 37 min 25 s | 417 MB | SIGNOFF OPEN on sky130 and on sg13g2, faults 8 of 8 and 6 of 6, the estimates within their band, spec/values.csv of both kits equal to that at 096a3b7 |
| 4262037 | the same, with the tests of the lumped rows on one deck builder and the ripple_estimate rows moved above a comment of the energy estimate | 36 min 46 s | 410 MB | SIGNOFF OPEN on sky130 and on sg13g2, faults 8 of 8 and 6 of 6, the estimates within their band, spec/values.csv of both kits equal to that at 096a3b7 |
| fd1b6a1 | the same, with bitcell and column16 drawn and signed off on SKY130, the column_read bench with the bitline-split estimate as its post, the column_march and kickback benches at three corners, the planted fault access_long, and the tests of the column, the estimate, the bitcell study and the column decks | 27 min 51 s | 418 MB | SIGNOFF OPEN on sky130 and on sg13g2, faults 9 of 9 and 6 of 6, the estimates within their band |
| d9fd9c3 | the same, with the docs of the column and the kickback bench's check of its split | 27 min 41 s | 417 MB | SIGNOFF OPEN on sky130 and on sg13g2, faults 9 of 9 and 6 of 6, the estimates within their band, spec/values.csv of both kits equal to that at fd1b6a1 |
| 5d18e5e | the same, with the row latch_memory on column_read and the estimates' start-up lines and probe in one place | 28 min 15 s | 418 MB | SIGNOFF OPEN on sky130 and on sg13g2, faults 9 of 9 and 6 of 6, the estimates within their band, spec/values.csv of both kits equal to that at d9fd9c3 but for the new row |
| 4e50e66 | the same, with the project's rows and faults included from the locked rows files and the crossing rows in signoff/pending | 25 min 24 s | 418 MB | SIGNOFF OPEN on sky130 and on sg13g2, faults 9 of 9 and 6 of 6, the estimates within their band |

The run makes the Python environment, runs the unit tests, renders the schematics, draws the layouts of both kits (the four SKY130 layouts only, before commit fdad809) and runs `signoff run` on both kits, faults included. At commit 464c8f3 that is three planted faults on SKY130, and at commit 3001b18 four. At commit e1ecf6c the offset bench adds 40 mismatch samples of 16 trials at tt on the extracted sa_latch, and the spec check took 132 s of the run on two cores, and 137 s at commit 7f1cf80. At commit e3a355b the spec check took 191 s with the offset estimate, and the faults check 222 s, most of it the 40 samples of latch_w_half. At commit fdad809 the SG13G2 run adds its own spec check, 240 s on two cores, and its faults check, 440 s, where its latch_w_half simulates 40 offset samples, while the SKY130 spec and faults checks took 185 s and 232 s. The run at 464c8f3 took less time than the one at beecd6c although its energy bench simulates one more cycle. How much of the difference between those two runs lies in setting up the Python environment, which fetches packages from PyPI, was not measured. The lock check is not applicable in a clone that has no ../shared/lock beside it, and signoff reports the lock check as not applicable with that reason.

The run at a48e7e9 was started together with a run of commit c86945f on a clean clone of its own, restricted to cores 2 and 3 with a HOME of its own, so that both saw the same machine. c86945f has the benches and faults of fdad809 and 821a4b1 and took 22 min 24 s, against 18 min 35 s and 19 min 8 s recorded for those commits, so the machine ran slower on the day of these runs. In that pair the SKY130 spec and faults checks took 218 s and 283 s at a48e7e9 and 209 s and 281 s at c86945f, and the SG13G2 ones 308 s and 501 s against 313 s and 516 s. The held rows simulate nothing that the energy row does not, and the fault precharge_long adds one layout, extraction and energy run at ff_cold, which lies within the spread between runs. The run at d85f710 ran alone and took 25 min 17 s. What else loaded the machine during that run was not recorded. The run at c1baefd ran alone on cores 0 and 1, except that a `signoff sim` of the offset estimate bench of the working tree ran on cores 2 to 5 for 1 min 46 s during its SKY130 spec check. Its SKY130 spec and faults checks took 295 s and 349 s, and its SG13G2 ones 352 s and 569 s. The SG13G2 checks have the same benches and faults as at a48e7e9, where they took 308 s and 501 s, so the machine ran slower on the day of this run. How much of the SKY130 spec check's 77 s over a48e7e9 the two mirror benches take, and how much the run beside it, was not measured apart. The run at b7c947f, with the same benches and faults, ran alone and took 19 min 45 s, with SKY130 spec and faults checks of 233 s and 256 s and SG13G2 ones of 234 s and 432 s, so the spread between runs of one commit's benches on this machine is larger than the mirror benches' share.

The run at 84be3b5 ran on cores 0 and 1, while unit tests of the ripple bench ran on cores 4 to 7 for 16 s in its first minutes. Its SKY130 spec and faults checks took 389 s and 305 s, and its SG13G2 ones 545 s and 500 s. The ripple bench's own share was read from its run folders, as the time from each run's deck being written to its log and post log being complete. The 43 runs of the SKY130 bench, three corners and 40 samples with the estimate at the corners, took 292 s and the three runs of its fault 45 s, about 2.8 min on two cores. On SG13G2 they took 439 s and 51 s, about 4.1 min on two cores. Both lie within the plan's allotment of 5 minutes a kit for the ripple bench. The rest of the growth of those checks over b7c947f, about 0.6 min on SKY130 and 2.2 min on SG13G2, lies within the spread between runs on this machine that the earlier rows show.

The run at 096a3b7 ran on cores 0 and 1, while unit tests of the ripple estimate ran on cores 2 to 7 for 25 s in its first minutes. Its SKY130 spec and faults checks took 421 s and 323 s, and its SG13G2 ones 609 s and 606 s. The 43 runs of the SKY130 ripple bench took 311 s and the three runs of its fault 37 s, about 2.9 min on two cores, and on SG13G2 497 s and 62 s, about 4.7 min on two cores, within the plan's allotment of 5 minutes a kit. The SG13G2 faults check has no more ripple work than at 84be3b5 and took 106 s longer, and the SKY130 checks 50 s longer with the same benches, so the machine ran slower during this run. How much of the SG13G2 ripple bench's 69 s over 84be3b5 the 32 devices in place of one take, and how much the slower machine, was not measured apart.

The run at 079a5c6 ran alone on cores 0 and 1, with nothing else started on the machine but reads of its log. It has the benches and faults of 096a3b7, and its SKY130 spec and faults checks took 445 s and 368 s, and its SG13G2 ones 677 s and 694 s, against 421 s, 323 s, 609 s and 606 s there, so the spread between runs of the same benches on this machine reaches about 4 minutes.

The run at fd1b6a1 ran alone on cores 0 and 1, while a duplicate check of the source tree and reads of its log ran on cores 2 and 3. 860 unit tests took 76.7 s. Its SKY130 spec and faults checks took 377 s and 233 s, and its SG13G2 ones 448 s and 521 s. The SG13G2 checks have the benches and faults of 079a5c6, where they took 677 s and 694 s, so the machine ran faster during this run than during the runs before it, and the whole run's 27 min 51 s against 36 min 46 s at 4262037 says that and not that the run grew cheaper. The column benches' share was read from their run folders, as the time from each run's deck being written to its logs being complete. The three runs of column_read with the bitline estimate as their post took 53.2 s, the three of kickback 9.3 s and the three of column_read in the fault access_long 87.9 s, about 1.3 min on two cores against the plan's allotment of 2 minutes a kit for the column read and kickback. The three runs of column_march took 115.6 s, about 1.0 min on two cores against the allotment of 4 minutes a kit for March C-. The run at d9fd9c3 ran alone on cores 0 and 1, with nothing else started on the machine but reads of its log, and its SKY130 spec and faults checks took 398 s and 249 s and its SG13G2 ones 457 s and 454 s. The run at 5d18e5e ran alone on cores 0 and 1, and its SKY130 spec and faults checks took 370 s and 254 s and its SG13G2 ones 470 s and 506 s. The run at 4e50e66 ran alone on cores 0 and 1, with nothing else started on the machine but reads of its log and a lock check of a second clone, and its SKY130 spec and faults checks took 378 s and 223 s and its SG13G2 ones 434 s and 409 s. 865 unit tests took 65.5 s. The figures of offset_sigma, delay, energy, latch_memory, q_balance and cmrr_eq27 in its spec/values.csv, the rows that were read, equal those that the README gives from the runs before it.
