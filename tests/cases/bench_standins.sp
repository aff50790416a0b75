* stand-ins for the bench tests: ideal parts in place of the kit's devices, so that each figure has a
* value worked by hand. They serve only tests/test_benches.py and are never part of a signed-off block.

* SAE follows the enable pulse with no delay and draws nothing from the driver supply
.subckt sae_driver IN OUT VDDD VSS
Bout OUT VSS V = v(IN)
.ends sae_driver

.subckt fo4_load IN VDDL VSS
Rload IN VSS 1e9
.ends fo4_load

* while SAE lies above half VDD, DOUT rises through r_dout when BL is above BLB and DOUTB through
* r_doutb when BLB is above BL, and the latch draws i_dout or i_doutb from VDD
.subckt sa_latch BL BLB SAE DOUT DOUTB VDD VSS
Bup up VSS V = v(VDD) * u(v(BL) - v(BLB)) * u(v(SAE) - v(VDD) / 2)
Bupb upb VSS V = v(VDD) * u(v(BLB) - v(BL)) * u(v(SAE) - v(VDD) / 2)
Rdout up DOUT {r_dout}
Rdoutb upb DOUTB {r_doutb}
Cdout DOUT VSS 100f
Cdoutb DOUTB VSS 100f
Bdraw VDD VSS I = (i_dout * u(v(BL) - v(BLB)) + i_doutb * u(v(BLB) - v(BL))) * u(v(SAE) - v(VDD) / 2)
.ends sa_latch
