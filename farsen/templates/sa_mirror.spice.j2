{% import "parts.j2" as parts with context %}
.subckt sa_mirror BL BLB SAE DATA DATAB VDD VSS

* tail
{% for i in range(1, sizes.tail.fingers + 1) %}
{{ parts.mos("tail" ~ i, "tail", "SAE", "VSS", "VSS", nmos, sizes.tail, share="d") }}
{% endfor %}

* input pair, BL on the diode side so that DATA rises when BL lies above BLB
{{ parts.diffpair("input", sizes.input, nmos, "DATAB", "BL", "DATA", "BLB", "tail", "VSS") -}}

* mirror load, diode-connected on DATAB
{{ parts.mirror("load", sizes.load, pmos, "DATAB", "DATA", "VDD", "VDD") -}}
.ends sa_mirror
