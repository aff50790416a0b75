{% import "parts.j2" as parts with context %}
.subckt column16 BL BLB {% for i in range(16) %}WL{{ i }} {% endfor %}PRE_N VDD VSS

{% set cell = sizes_of("bitcell") %}
* cell 0 lies next to the sense amplifier and cell 15 next to the precharge group
{% for i in range(16) %}
{{ parts.bitcell(i, cell, nmos, pmos, "BL", "BLB", "WL" ~ i, "q" ~ i, "qb" ~ i, "VDD", "VSS") }}
{% endfor %}
* precharge
{{ parts.precharge("precharge", sizes.precharge, pmos, "BL", "BLB", "PRE_N", "VDD") -}}
.ends column16
