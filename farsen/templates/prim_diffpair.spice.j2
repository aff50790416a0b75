{% import "parts.j2" as parts with context %}
.subckt prim_diffpair INP INN DP DN TAIL VSS
{{ parts.diffpair("input", sizes.pair, nmos, "DP", "INP", "DN", "INN", "TAIL", "VSS") -}}
.ends prim_diffpair
