{% import "parts.j2" as parts with context %}
.subckt prim_mirror IN OUT VDD
{{ parts.mirror("mirror", sizes.mirror, pmos, "IN", "OUT", "VDD", "VDD") -}}
.ends prim_mirror
