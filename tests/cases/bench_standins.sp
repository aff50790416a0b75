* stand-ins for the bench tests, ideal parts in place of the kit's devices so that each figure has a
* value worked by hand. They serve only tests/test_benches.py and are never part of a signed-off block.

* SAE follows the enable pulse with no delay and draws nothing from the driver supply
.subckt sae_driver IN OUT VDDD VSS
Bsae OUT VSS V = v(IN)
.ends sae_driver

* PRE_N follows its input with no delay and draws what PRE_N sources from the driver supply.
* The driver's own 50 uA while its input is high is the part that a driver with nothing attached
* also draws, so the energy deck's subtraction leaves only the latch's share.
.subckt pre_n_driver IN OUT VDDD VSS
Bpre_n drive VSS V = v(IN)
Vsense drive OUT 0
Bsupply VDDD VSS I = i(Vsense) + 50u * u(v(IN) - v(VDDD) / 2)
.ends pre_n_driver

.subckt fo4_load IN VDDL VSS
Rload IN VSS 1e9
.ends fo4_load

* while SAE is low the decision follows u(v(BL) - v(BLB) - offset - droop_gain * droop + memory * previous
* / (VDD / 2)), where droop is how far the VDD pin lies below vdd, and while SAE is high it holds, as in an
* isolated latch. previous is the input held at the last sense, 0 before the first, so that after a
* full-range input the latch favours that input's sign by memory.
* While SAE lies above half VDD, DOUT rises through r_dout or DOUTB through r_doutb, and the latch
* draws i_dout or i_doutb from VDD. With pre_n_reset at 1 both outputs are also held low while PRE_N
* is low, as in a latch whose precharge overpowers the enabled latch.
* PRE_N draws i_pre while it lies above half VDD, and each bitline has r_bitline to VSS. While SAE lies
* above half VDD, i_push flows from VDD into BL, as a latch node that pushes charge back into its bitline.
.subckt sa_latch BL BLB SAE PRE_N DOUT DOUTB VDD VSS
Bsample input VSS I = -1e-4 * (v(BL) - v(BLB) - v(input)) * u(v(VDD) / 2 - v(SAE))
Cinput input VSS 1f
Rinput input VSS 1e12
Bdecide decision VSS I = -1e-4 * (u(v(input) - offset - droop_gain * (vdd - v(VDD)) + memory * v(previous) * 2 / v(VDD)) - v(decision)) * u(v(VDD) / 2 - v(SAE))
Cdecision decision VSS 1f
Rdecision decision VSS 1e12
Bremember previous VSS I = -1e-4 * (v(input) - v(previous)) * u(v(SAE) - v(VDD) / 2)
Cprevious previous VSS 1f
Rprevious previous VSS 1e12

Benable enable VSS V = u(v(SAE) - v(VDD) / 2) * (1 - pre_n_reset * u(v(VDD) / 2 - v(PRE_N)))
Bup up VSS V = v(VDD) * u(v(decision) - 0.5) * v(enable)
Bupb upb VSS V = v(VDD) * u(0.5 - v(decision)) * v(enable)
Rdout up DOUT {r_dout}
Rdoutb upb DOUTB {r_doutb}
Cdout DOUT VSS 100f
Cdoutb DOUTB VSS 100f
Bdraw VDD VSS I = (i_dout * u(v(decision) - 0.5) + i_doutb * u(0.5 - v(decision))) * v(enable)

Bprecharge PRE_N VSS I = i_pre * u(v(PRE_N) - v(VDD) / 2)
Rbl BL VSS {r_bitline}
Bpush VDD BL I = i_push * u(v(SAE) - v(VDD) / 2)
Rblb BLB VSS {r_bitline}
.ends sa_latch

* while SAE lies above half VDD, DATA and DATAB part about 1 V by gain_bl times BL less BLB when BL lies
* above BLB and by gain_blb times it when BLB lies above BL, each sign taking half, and the amplifier
* draws i_mirror from VDD; sense at -1 turns the outputs round
.subckt sa_mirror BL BLB SAE DATA DATAB VDD VSS
Benable on VSS V = u(v(SAE) - v(VDD) / 2)
Bdata DATA VSS V = 1 + sense * v(on) * (v(BL) - v(BLB)) * (gain_bl * u(v(BL) - v(BLB)) + gain_blb * u(v(BLB) - v(BL))) / 2
Bdatab DATAB VSS V = 1 - sense * v(on) * (v(BL) - v(BLB)) * (gain_bl * u(v(BL) - v(BLB)) + gain_blb * u(v(BLB) - v(BL))) / 2
Bdraw VDD VSS I = i_mirror * v(on)
.ends sa_mirror

* the address follows its input with no delay
.subckt address_driver IN OUT VDDD VSS
Baddress OUT VSS V = v(IN)
.ends address_driver

* the local rail is r_rail from the grid with c_rail on it
.subckt supply_rail GRID LOCAL VSS
Rrail GRID LOCAL {r_rail}
Crail LOCAL VSS {c_rail}
.ends supply_rail

* the decoder draws i_rise from VDDR from dip_delay after A0 rises past half VDD for dip_width, and
* i_fall likewise after A0 falls, so the rail's minimum lies dip_delay plus dip_width after the edge
.subckt row_decoder A0 A1 WL0 WL1 WL2 WL3 VDDR HIGH VSS
Tlate A0 VSS late VSS Z0=1k TD={dip_delay}
Rlate late VSS 1k
Tlater A0 VSS later VSS Z0=1k TD={dip_delay + dip_width}
Rlater later VSS 1k
Bdraw VDDR VSS I = i_rise * u(v(late) - vdd / 2) * u(vdd / 2 - v(later)) + i_fall * u(vdd / 2 - v(late)) * u(v(later) - vdd / 2)
.ends row_decoder
