# The mirror sense amplifier on SKY130

sa_mirror is the current-mirror-loaded differential sense amplifier of the article's Fig. 5 (*SRAM Chips*, section The Sense Amplifier). An NMOS pair takes BL and BLB, a PMOS current mirror loads the pair, and an NMOS tail gated by SAE sets the current. DATAB is the mirror's diode-connected node and DATA is the high-gain output. The amplifier is static. It draws its tail current for as long as SAE is high, and DATA follows the input difference without latching, so a memory designer places it where a latch would be too slow to set up or as the first stage before one.

The figures below come from `signoff run signoff/sky130.toml` in .ci/run on a clean clone of commit c1baefd, on the extracted layout, unless a table names another run.

## Ports

| port | direction | function |
|---|---|---|
| BL | input | bitline, gate of the pair device on the diode side |
| BLB | input | complementary bitline, gate of the pair device on the output side |
| SAE | input | sense enable, gate of the tail, active high |
| DATA | output | high-gain output, above DATAB when BL lies above BLB |
| DATAB | output | the mirror's diode-connected node, below DATA when BL lies above BLB |
| VDD | supply | 1.80 V, the n-well and the PMOS ring |
| VSS | supply | ground, the substrate and the NMOS ring |

## Circuit

| device | type | drawn as | W / L (um) | drain, gate, source |
|---|---|---|---|---|
| input_a | nfet_01v8 | 4 fingers | 0.84 / 0.50 | DATAB, BL, tail |
| input_b | nfet_01v8 | 4 fingers | 0.84 / 0.50 | DATA, BLB, tail |
| input dummies | nfet_01v8 | 1 finger at each end of the pair | 0.84 / 0.50 | tail, tail, tail |
| load_reference | pfet_01v8 | 4 fingers | 2.00 / 0.15 | DATAB, DATAB, VDD |
| load_output | pfet_01v8 | 4 fingers | 2.00 / 0.15 | DATA, DATAB, VDD |
| load dummies | pfet_01v8 | 1 finger at each end of the mirror | 2.00 / 0.15 | VDD, VDD, VDD |
| tail | nfet_01v8 | 1 finger | 0.42 / 2.00 | tail, SAE, VSS |

BL drives the diode side. When BL rises above BLB, more current flows through the diode, DATAB falls, and the mirror drives DATA up while the BLB device draws less. The sizes are held in designs/sky130/sa_mirror.toml, and the schematic is rendered from farsen/templates/sa_mirror.spice.j2 into cells/sky130/sa_mirror.spice.

## Layout

The layout has two regions, each in its own guard ring. The NMOS region holds the tail row below and the pair row above it, drawn ABBA by the diffpair primitive with the dummies on the tail. The PMOS region holds the mirror, drawn by the mirror primitive in two-finger groups around one drain strip each, with the reference groups at the ends and the output groups in the middle (ROOR), so that the reference and the output share one centroid. The ports are labelled on metal1 in the top cell. The cell passes DRC, LVS and extraction in sign-off, and its area with the rings is given in the README's results.

The mirror primitive draws reference and output devices at 1 to N. It spreads the reference groups evenly along the row, each at the middle of its share and rounded toward the middle of the row, so that the pattern reads the same from either end wherever the counts allow it (ORO for 1 to 2, OROORO for two reference groups at 1 to 2). prim_mirror, its test cell, is a PMOS mirror at 1 to 2 with fingers of 1.00 / 0.15 um in its n+ ring.

## Sizes

A sense amplifier whose inputs sit near VDD must keep its input pair in saturation there. The pair's drain, DATAB, lies one load V_SG below VDD, and its source, the tail, one pair V_GS below the inputs. The pair saturates only while V_SG of the load stays below the pair's threshold with its body effect. On SKY130 the pfet_01v8 at L 0.50 um needs more V_SG than that, and in the study below such a load put the pair 115 mV to 246 mV into its linear region, with a gain at DATA under 1. The short load at L 0.15 um has a lower threshold, and with a small tail current its V_SG stays under the pair's threshold at tt, ss_hot and ff_cold, with the least margin, 59 mV, at ff_cold. At 1.62 V and -40 C it does not, the pair runs in its linear region, and mirror_decision fails there with slow and typical transistors (signoff/pending).

The study studies/mirror/sizing.py simulates each case of studies/mirror/cases.toml on its schematic with junctions, through `signoff sim --schematic`, at tt, ss_hot and ff_cold. Its table, studies/mirror/table.md, was made at commit c106990. The committed sizes were chosen from it for the pair's saturation margin and the split at ff_cold, where the current is highest and the margin least.

| case | change | pair margin at ff_cold (mV) | gain at DATA, tt | split 2 ns after SAE, ss_hot (mV) | tail current, tt (uA) |
|---|---|---|---|---|---|
| committed | none | 59 | 5.68 | 314 | 24.9 |
| first_tried | input W 0.42, tail L 1.00 | 21 | 3.04 | 277 | 46.6 |
| long_load | load L 0.50 | -246 | 0.12 | 321 | 23.1 |
| shorter_tail | tail L 0.50 | 2 | 3.10 | 254 | 80.1 |
| longer_tail | tail L 4.00 | 87 | 6.77 | 101 | 13.0 |
| wide_load | load W 4.00 | 84 | 5.72 | 159 | 24.9 |
| narrow_input | input W 0.42 | 44 | 4.19 | 251 | 24.5 |

The long load fails as the reasoning above says, with the pair 115 mV to 246 mV into its linear region. A shorter tail draws more current and leaves the pair at the edge of saturation at ff_cold. A longer tail or a wider load gives more margin and gain but slows the amplifier, so that 2 ns after SAE at ss_hot the split has reached only 101 mV and 159 mV. The wider pair raises the gain at DATA from 4.19 to 5.68 for the same current.

## Benches

### Decision

benches/mirror_decision.sp holds BL at VDD and BLB 100 mV below it, and the reverse, in two copies of sa_mirror, each with SAE through the SAE driver of benches/sky130/helpers.sp and a fan-out-of-four load on DATA and on DATAB. The amplifiers have a supply source of their own, so that their current is read alone. Two nanoseconds after SAE crosses half VDD, the deck reads the split in the sense that the input sets, DATA less DATAB for BL above BLB and DATAB less DATA for the reverse. It prints split_mv, the lesser of the two, i_sense_ua, the supply current of one amplifier at that time, and decision_ok, which is 1 when split_mv is at least the 100 mV input.

The project row mirror_decision holds decision_ok at 1 at every corner. tests/test_benches.py runs the deck on stand-ins and holds the lesser split picked in both orders, a split of 99 mV and 101 mV on either side of the limit, an amplifier of the wrong sense and one that is never enabled.

| corner | split_mv | i_sense_ua | decision_ok |
|---|---|---|---|
| tt | 210.1 | 29.3 | 1 |
| ss_hot | 187.1 | 5.5 | 1 |
| ff_cold | 162.7 | 49.6 | 1 |

At ss_hot the amplifier has not settled 2 ns after SAE. Its supply current at that time is 5.5 uA against a tail current of 11.6 uA at the operating point, because the tail still discharges the inner nodes, and the extracted wiring slows it further than the schematic (187 mV against 314 mV in the study). The bitlines are ideal sources in this deck, so the kickback of the pair's gates onto a floating bitline is not part of these figures.

### CMRR

The cmrr bench is a command, `python3 -m farsen.analysis.eq27`, that signoff runs on the extracted sa_mirror at each corner. It writes one ngspice deck with two copies of the cell and SAE at VDD, both inputs at a common mode 50 mV below VDD, which is the middle of the decision bench's input. One copy takes a differential input of 1 V split between BL and BLB in opposite phase, and the other 1 V on both inputs. An operating point and an AC run at 100 Hz give the gains at DATAB and DATA and each device's g_m, g_mb, g_ds, V_DS and V_DSAT. The command refuses a gain with a phase of more than 1 % of its magnitude, a DATAB that rises with BL or with both inputs, and a DATA that falls as BL rises above BLB. Extraction may name either end of a channel the drain, so the devices are grouped by gate and channel nets, and the pair's margin takes the magnitude of V_DS.

The command also solves the three node equations of DATAB, DATA and the tail from the operating point's conductances, and each AC gain at DATAB and the differential gain at DATA must agree with them within 10 %. The project row cmrr_nodal holds that agreement at every corner, so a gain read at the wrong node, in the wrong sense or at twice its scale fails. tests/test_eq27.py holds the node equations against a point worked by hand, and the AC gains against a second simulation of the committed schematic at tt, operating points 1 mV off the common mode, within 5 %.

## Eq. 27

The article gives CMRR = (1 + 2 g_md r_dss) / 2 for the differential amplifier of Fig. 5 (Eq. 27), where g_md is the transconductance of a pair device and r_dss the drain-source resistance of the current source. The project takes g_md as the summed g_m of the four fingers of input_a and r_dss as 1 / g_ds of the tail, both at the cmrr bench's operating point, and compares the CMRR at DATAB with it (design review of the plan, DR5). farsen/analysis/eq27.py prints cmrr_sim, cmrr_eq27 and ratio_eq27, the first over the second, and the stretch row cmrr_eq27 holds the ratio between 0.5 and 2.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| g_md (uS) | 163.9 | 80.2 | 299.7 |
| g_mb of the same device (uS) | 24.9 | 13.1 | 42.0 |
| r_dss (kOhm) | 107.0 | 209.0 | 61.0 |
| tail current (uA) | 24.9 | 11.6 | 49.8 |
| pair saturation margin (mV) | 93 | 201 | 59 |
| differential gain at DATAB | -0.3425 | -0.4521 | -0.2878 |
| common-mode gain at DATAB | -0.02055 | -0.02693 | -0.01696 |
| differential gain at DATA | 5.683 | 9.727 | 3.522 |
| common-mode gain at DATA | -0.02055 | -0.02693 | -0.01696 |
| CMRR at DATAB, simulated | 16.67 | 16.79 | 16.97 |
| CMRR at DATAB, node equations | 16.56 | 16.72 | 16.79 |
| CMRR, Eq. 27 | 18.03 | 17.25 | 18.77 |
| ratio_eq27 | 0.924 | 0.973 | 0.904 |
| CMRR at DATA | 276.5 | 361.2 | 207.7 |
| mirror share of DATA's conductance | 0.770 | 0.820 | 0.737 |

ratio_eq27 lies between 0.90 and 0.97 at the three corners, inside the stretch row's 0.5 to 2, and stretch:sky130:cmrr_eq27 is dropped from signoff/pending. At ss, 1.62 V and -40 C the pair runs in its linear region, and the stretch row fails there (signoff/pending). The CMRR at DATA is given for the datasheet only. It is about g_m r_o times the CMRR at DATAB, as the review found, and no row holds it.

Eq. 27 holds at DATAB only while the mirror output carries most of the conductance on DATA. The node equations give, with the mirror's gain at 1, a CMRR at DATAB of about 1/2 + a (g_m + g_mb) r_dss, where a is the mirror output's g_ds over the sum of its g_ds and the BLB device's g_ds. A differential input leaves the tail still only when DATA's current is the BLB device's own. Where the BLB device's drain conductance carries part of DATA's current, DATA's large swing makes the BLB device follow the mirror, the tail moves with the input, and the differential gain at DATAB falls. With a = 1 and no body effect the expression is Eq. 27. At tt it gives 0.5 + 0.770 x 188.8 uS x 107.0 kOhm = 16.1, against 16.67 simulated. In the sizing study a load at L 0.50 left a near 0.01, as its pair lay in its linear region with a large drain conductance, and the ratio fell to 0.08 to 0.24 (case long_load). The short load that keeps the pair in saturation thus also keeps Eq. 27 close at DATAB. The body effect raises the simulated CMRR by about g_mb / g_m, 15 % at tt, which Eq. 27 leaves out.

## Planted fault

mirror_inputs_swapped (tests/faults/mirror_inputs_swapped.patch) puts BLB on the diode side and BL on the output side of the pair, in the schematic template and in the cell generator alike, so that the faulted copy passes LVS and reaches its rows. DATA then falls when BL lies above BLB, and the fault must fail spec:mirror_decision. Its catch is given in *The planted faults*.

## Not measured

No mismatch is simulated on sa_mirror, so its input offset is not known. The specification binds offset on sa_latch only, and no row of sa_mirror asks for it. The decision bench reads the split at one time after SAE and gives no settling time.
