* stand-ins for the column bench tests, ideal parts in place of the kit's devices so that each figure has
* a value worked by hand. They serve only tests/test_benches.py and are never part of a signed-off block.

* the drivers follow their inputs with no delay
.subckt sae_driver IN OUT VDDD VSS
Bsae OUT VSS V = v(IN)
.ends sae_driver

.subckt pre_n_driver IN OUT VDDD VSS
Bpre_n OUT VSS V = v(IN)
.ends pre_n_driver

.subckt column_word_line_driver IN WL VDDR VSS
Bword WL VSS V = v(IN)
.ends column_word_line_driver

* 1 kOhm from the line to VSS while IN lies above half the driver supply
.subckt write_driver IN LINE VDDD VSS
Bpull LINE VSS I = 1e-3 * v(LINE) * u(v(IN) - v(VDDD) / 2)
.ends write_driver

.subckt fo4_load IN VDDL VSS
Rload IN VSS 1e9
.ends fo4_load

* a cell holds q on 1 fF and pulls it to the nearer rail, and qb is VDD less q. While WL lies above half
* VDD it draws i_cell from the line on its 0 side (BL when q is low), or from the other line when
* cell_sense is -1, it is written by a line pulled below a quarter of VDD unless stuck is 1, and q moves
* towards the other rail at flip_rate volts a second. Whatever WL does, it leaks i_leak from the line on
* its 0 side.
.subckt standin_cell BL BLB WL Q QB VDD VSS i_cell=20u stuck=0
Bhold VSS Q I = 1e-6 * (v(VDD) * u(v(Q) - v(VDD) / 2) - v(Q))
Bwrite VSS Q I = (1 - stuck) * 1e-4 * u(v(WL) - v(VDD) / 2) * ((v(VDD) - v(Q)) * u(v(VDD) / 4 - v(BLB)) - v(Q) * u(v(VDD) / 4 - v(BL)))
Bflip VSS Q I = 1e-15 * flip_rate * u(v(WL) - v(VDD) / 2) * (1 - 2 * u(v(Q) - v(VDD) / 2))
Cstate Q VSS 1f
Bother QB VSS V = v(VDD) - v(Q)
Bread_bl BL VSS I = i_cell * u(v(WL) - v(VDD) / 2) * u(cell_sense * (v(VDD) / 2 - v(Q)))
Bread_blb BLB VSS I = i_cell * u(v(WL) - v(VDD) / 2) * u(cell_sense * (v(Q) - v(VDD) / 2))
Bleak_bl BL VSS I = i_leak * u(v(VDD) / 2 - v(Q))
Bleak_blb BLB VSS I = i_leak * u(v(Q) - v(VDD) / 2)
.ends standin_cell

* each bitline is c_bl, precharged through 1 kOhm while PRE_N lies below half VDD; cell 0 draws i_near
* and the others i_far, and the cell numbered stuck_cell keeps the data that .ic gave it
.subckt column16 BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N VDD VSS
Cbl BL VSS {c_bl}
Cblb BLB VSS {c_bl}
Rbl BL VSS 1e15
Rblb BLB VSS 1e15
Bprecharge_bl VDD BL I = 1e-3 * (v(VDD) - v(BL)) * u(v(VDD) / 2 - v(PRE_N))
Bprecharge_blb VDD BLB I = 1e-3 * (v(VDD) - v(BLB)) * u(v(VDD) / 2 - v(PRE_N))
Xcell0 BL BLB WL0 q0 qb0 VDD VSS standin_cell i_cell={i_near} stuck={stuck_cell == 0 ? 1 : 0}
Xcell1 BL BLB WL1 q1 qb1 VDD VSS standin_cell i_cell={i_far} stuck={stuck_cell == 1 ? 1 : 0}
Xcell2 BL BLB WL2 q2 qb2 VDD VSS standin_cell i_cell={i_far} stuck={stuck_cell == 2 ? 1 : 0}
Xcell3 BL BLB WL3 q3 qb3 VDD VSS standin_cell i_cell={i_far} stuck={stuck_cell == 3 ? 1 : 0}
Xcell4 BL BLB WL4 q4 qb4 VDD VSS standin_cell i_cell={i_far} stuck={stuck_cell == 4 ? 1 : 0}
Xcell5 BL BLB WL5 q5 qb5 VDD VSS standin_cell i_cell={i_far} stuck={stuck_cell == 5 ? 1 : 0}
Xcell6 BL BLB WL6 q6 qb6 VDD VSS standin_cell i_cell={i_far} stuck={stuck_cell == 6 ? 1 : 0}
Xcell7 BL BLB WL7 q7 qb7 VDD VSS standin_cell i_cell={i_far} stuck={stuck_cell == 7 ? 1 : 0}
Xcell8 BL BLB WL8 q8 qb8 VDD VSS standin_cell i_cell={i_far} stuck={stuck_cell == 8 ? 1 : 0}
Xcell9 BL BLB WL9 q9 qb9 VDD VSS standin_cell i_cell={i_far} stuck={stuck_cell == 9 ? 1 : 0}
Xcell10 BL BLB WL10 q10 qb10 VDD VSS standin_cell i_cell={i_far} stuck={stuck_cell == 10 ? 1 : 0}
Xcell11 BL BLB WL11 q11 qb11 VDD VSS standin_cell i_cell={i_far} stuck={stuck_cell == 11 ? 1 : 0}
Xcell12 BL BLB WL12 q12 qb12 VDD VSS standin_cell i_cell={i_far} stuck={stuck_cell == 12 ? 1 : 0}
Xcell13 BL BLB WL13 q13 qb13 VDD VSS standin_cell i_cell={i_far} stuck={stuck_cell == 13 ? 1 : 0}
Xcell14 BL BLB WL14 q14 qb14 VDD VSS standin_cell i_cell={i_far} stuck={stuck_cell == 14 ? 1 : 0}
Xcell15 BL BLB WL15 q15 qb15 VDD VSS standin_cell i_cell={i_far} stuck={stuck_cell == 15 ? 1 : 0}
.ends column16

* while SAE lies below half VDD, q and qb lie below VDD by q_ratio times their bitlines, and q less qb
* carries the memory of the last decision, memory_one after DOUT rose and minus memory_zero after DOUTB
* rose; the decision follows the sign of q less qb, turned round by sense at -1 and between the times
* wrong_from and wrong_to. While SAE lies above half VDD the decision holds, the memory takes it once SAE
* passes three quarters of VDD, so that the split read at half VDD is the one before, and DOUT rises through
* r_dout or DOUTB through r_doutb into 100 fF. SAE couples into BL through kick_bl and into BLB through
* kick_blb, and turned round into both through kick_down.
.subckt sa_latch BL BLB SAE PRE_N DOUT DOUTB VDD VSS
Bq q VSS V = v(VDD) - q_ratio * (v(VDD) - v(BL)) + v(previous) / 2
Bqb qb VSS V = v(VDD) - q_ratio * (v(VDD) - v(BLB)) - v(previous) / 2
Bdecide decision VSS I = -1e-4 * (u(sense * (1 - 2 * u(time - wrong_from) * u(wrong_to - time)) * (v(q) - v(qb))) - v(decision)) * u(v(VDD) / 2 - v(SAE))
Cdecision decision VSS 1f
Rdecision decision VSS 1e12
Bremember previous VSS I = -1e-4 * (memory_one * u(v(decision) - 0.5) - memory_zero * u(0.5 - v(decision)) - v(previous)) * u(v(SAE) - 0.75 * v(VDD))
Cprevious previous VSS 1f
Rprevious previous VSS 1e12

Benable enable VSS V = u(v(SAE) - v(VDD) / 2)
Bup up VSS V = v(VDD) * u(v(decision) - 0.5) * v(enable)
Bupb upb VSS V = v(VDD) * u(0.5 - v(decision)) * v(enable)
Rdout up DOUT {r_dout}
Rdoutb upb DOUTB {r_doutb}
Cdout DOUT VSS 100f
Cdoutb DOUTB VSS 100f

Cup_bl SAE BL {kick_bl}
Cup_blb SAE BLB {kick_blb}
Binvert invert VSS V = v(VDD) - v(SAE)
Cdown_bl invert BL {kick_down}
Cdown_blb invert BLB {kick_down}
.ends sa_latch
