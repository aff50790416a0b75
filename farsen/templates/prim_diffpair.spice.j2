{% import "parts.j2" as parts %}
.subckt prim_diffpair INP INN DP DN TAIL VSS
{{ parts.diffpair("input", sizes.input, nmos, "DP", "INP", "DN", "INN", "TAIL", "VSS") -}}
.ends prim_diffpair
