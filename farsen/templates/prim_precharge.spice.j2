{% import "parts.j2" as parts with context %}
.subckt prim_precharge L LB EN VDD
{{ parts.precharge("precharge", sizes.precharge, pmos, "L", "LB", "EN", "VDD") -}}
.ends prim_precharge
