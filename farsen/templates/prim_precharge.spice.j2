{% import "parts.j2" as parts %}
.subckt prim_precharge L LB EN VDD
{{ parts.precharge("reset", sizes.reset, pmos, "L", "LB", "EN", "VDD") -}}
.ends prim_precharge
