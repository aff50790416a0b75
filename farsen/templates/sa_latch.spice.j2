{% import "parts.j2" as parts with context %}
.subckt sa_latch BL BLB SAE PRE_N DOUT DOUTB VDD VSS

* isolation gates
{{ parts.mos("isolation_a", "q", "SAE", "BL", "VDD", pmos, sizes.isolation) }}
{{ parts.mos("isolation_b", "qb", "SAE", "BLB", "VDD", pmos, sizes.isolation) }}

* tail
{% for i in range(1, sizes.tail.fingers + 1) %}
{{ parts.mos("tail" ~ i, "tail", "SAE", "VSS", "VSS", nmos, sizes.tail, share="d") }}
{% endfor %}

* cross-coupled pairs
{{ parts.xcpair("latch_n", sizes.latch_n, nmos, "q", "qb", "tail", "VSS", sizes.latch_n.get("tie")) }}
{{ parts.xcpair("latch_p", sizes.latch_p, pmos, "q", "qb", "VDD", "VDD") }}
* precharge
{{ parts.precharge("precharge", sizes.precharge, pmos, "q", "qb", "PRE_N", "VDD") }}
* output inverters, DOUT rising when BL lies above BLB
{{ parts.mos("dout_n", "DOUT", "qb", "VSS", "VSS", nmos, sizes.inverter, sizes.inverter.wn) }}
{{ parts.mos("dout_p", "DOUT", "qb", "VDD", "VDD", pmos, sizes.inverter, sizes.inverter.wp) }}
{{ parts.mos("doutb_n", "DOUTB", "q", "VSS", "VSS", nmos, sizes.inverter, sizes.inverter.wn) }}
{{ parts.mos("doutb_p", "DOUTB", "q", "VDD", "VDD", pmos, sizes.inverter, sizes.inverter.wp) }}
.ends sa_latch
