{% import "parts.j2" as parts with context %}
.subckt bitcell BL BLB WL VDD VSS

* q is the node that BL reads
{{ parts.bitcell("", sizes, nmos, pmos, "BL", "BLB", "WL", "q", "qb", "VDD", "VSS") -}}
.ends bitcell
