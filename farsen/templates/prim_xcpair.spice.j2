{% import "parts.j2" as parts %}
.subckt prim_xcpair A B SA SB VSS
{{ parts.xcpair("cross", sizes.latch_n, nmos, "A", "B", "SA", "SB", "VSS") -}}
.ends prim_xcpair
