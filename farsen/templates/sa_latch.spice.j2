{% import "parts.j2" as parts %}
.subckt sa_latch BL BLB SAE DOUT DOUTB VDD VSS

* tail
{% for i in range(1, sizes.tail.fingers + 1) %}
{{ parts.mos("tail" ~ i, "tail", "SAE", "VSS", "VSS", nmos, sizes.tail) }}
{% endfor %}

* input pair
{{ parts.diffpair("input", sizes.input, nmos, "di", "BL", "dib", "BLB", "tail", "VSS") }}
* cross-coupled pairs
{{ parts.xcpair("latch_n", sizes.latch_n, nmos, "lat", "latb", "di", "dib", "VSS") }}
{{ parts.xcpair("latch_p", sizes.latch_p, pmos, "lat", "latb", "VDD", "VDD", "VDD") }}
* reset
{{ parts.precharge("reset_latch", sizes.reset, pmos, "lat", "latb", "SAE", "VDD") }}
{{ parts.precharge("reset_input", sizes.reset, pmos, "di", "dib", "SAE", "VDD") }}
* output inverters
{{ parts.mos("dout_n", "DOUT", "lat", "VSS", "VSS", nmos, sizes.inverter, sizes.inverter.wn) }}
{{ parts.mos("dout_p", "DOUT", "lat", "VDD", "VDD", pmos, sizes.inverter, sizes.inverter.wp) }}
{{ parts.mos("doutb_n", "DOUTB", "latb", "VSS", "VSS", nmos, sizes.inverter, sizes.inverter.wn) }}
{{ parts.mos("doutb_p", "DOUTB", "latb", "VDD", "VDD", pmos, sizes.inverter, sizes.inverter.wp) }}
.ends sa_latch
