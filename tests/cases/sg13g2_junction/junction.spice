sg13g2 drain junction capacitance at zero bias
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt

* keep as above zero in every probe, since the kit's subcircuit puts its own as, ad, ps and pd in
* place of all four when as is zero

* the extracted pair devices of sa_latch
.subckt nmos_drain d g s b
X1 d g s b sg13_lv_nmos w=1.5u l=0.4u ad=0.285p pd=1.88u as=0.285p ps=1.88u pre_layout=0
.ends nmos_drain

.subckt pmos_drain d g s b
X1 d g s b sg13_lv_pmos w=0.5u l=0.3u ad=95f pd=0.88u as=95f ps=0.88u pre_layout=0
.ends pmos_drain

* a long STI edge
.subckt nmos_sti d g s b
X1 d g s b sg13_lv_nmos w=0.3u l=0.13u ad=0.06p pd=20.3u as=0.102p ps=1.28u pre_layout=0
.ends nmos_sti

.subckt pmos_sti d g s b
X1 d g s b sg13_lv_pmos w=0.3u l=0.13u ad=0.06p pd=20.3u as=0.102p ps=1.28u pre_layout=0
.ends pmos_sti

* a wide gate edge with no STI edge
.subckt nmos_gate_edge d g s b
X1 d g s b sg13_lv_nmos w=10u l=0.13u ad=0.01p pd=10u as=3.4p ps=20.68u pre_layout=0
.ends nmos_gate_edge

.subckt pmos_gate_edge d g s b
X1 d g s b sg13_lv_pmos w=10u l=0.13u ad=0.01p pd=10u as=3.4p ps=20.68u pre_layout=0
.ends pmos_gate_edge

* every drain on one source, and gates and sources at 0 V; each bulk has a 0 V source of its own,
* whose current is the drain's current through the junction, without the overlap and fringe to the gate
Vdrain drain 0 dc 0 ac 1
Vrest rest 0 0
Xnmos_drain drain rest rest bulk_nmos_drain nmos_drain
Vnmos_drain bulk_nmos_drain 0 0
Xpmos_drain drain rest rest bulk_pmos_drain pmos_drain
Vpmos_drain bulk_pmos_drain 0 0
Xnmos_sti drain rest rest bulk_nmos_sti nmos_sti
Vnmos_sti bulk_nmos_sti 0 0
Xpmos_sti drain rest rest bulk_pmos_sti pmos_sti
Vpmos_sti bulk_pmos_sti 0 0
Xnmos_gate_edge drain rest rest bulk_nmos_gate_edge nmos_gate_edge
Vnmos_gate_edge bulk_nmos_gate_edge 0 0
Xpmos_gate_edge drain rest rest bulk_pmos_gate_edge pmos_gate_edge
Vpmos_gate_edge bulk_pmos_gate_edge 0 0

.control
ac lin 1 1e6 1e6
let omega = 2 * pi * real(frequency)
let nmos_drain = imag(i(vnmos_drain)) / omega
let pmos_drain = imag(i(vpmos_drain)) / omega
let nmos_sti = imag(i(vnmos_sti)) / omega
let pmos_sti = imag(i(vpmos_sti)) / omega
let nmos_gate_edge = imag(i(vnmos_gate_edge)) / omega
let pmos_gate_edge = imag(i(vpmos_gate_edge)) / omega
print nmos_drain pmos_drain nmos_sti pmos_sti nmos_gate_edge pmos_gate_edge
.endc
.end
