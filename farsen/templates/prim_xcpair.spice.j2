{% import "parts.j2" as parts with context %}
.subckt prim_xcpair A B S VSS
{{ parts.xcpair("cross", sizes.pair, nmos, "A", "B", "S", "VSS") -}}
.ends prim_xcpair
