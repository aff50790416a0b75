{% macro junction(width, share) -%}
{% set ns = namespace(text="") %}
{% for key, flag in (("d", "d" in share), ("s", "s" in share)) %}
{% set area = width * strips.inner / 2 if flag else width * strips.end %}
{% set perimeter = strips.inner + width if flag else 2 * (strips.end + width) %}
{% set ns.text = ns.text ~ " a" ~ key ~ "=" ~ "%.4g" | format(area) ~ units.area ~ " p" ~ key ~ "=" ~ "%.4g" | format(perimeter) ~ units.length %}
{% endfor %}
{{- ns.text -}}
{%- endmacro %}

{% macro mos(name, drain, gate, source, bulk, device, size, w=none, share="") -%}
{% set width = w if w is not none else size.w %}
X{{ name }} {{ drain }} {{ gate }} {{ source }} {{ bulk }} {{ device }} w={{ width }}{{ units.length }} l={{ size.l }}{{ units.length }}
{{- junction(width, share) if strips else "" }}
{%- endmacro %}

{% macro dummies(name, size, device, source, bulk, tie=none) %}
{% set tie = tie or source %}
{% for i in range(1, size.dummies + 1) %}
{{ mos(name ~ i, source if i == 1 else tie, tie, tie, bulk, device, size, share="ds" if i < size.dummies else "d") }}
{% endfor %}
{% endmacro %}

{% macro diffpair(name, size, device, drain_a, gate_a, drain_b, gate_b, source, bulk) %}
{{ dummies(name ~ "_dummy_left", size, device, source, bulk) -}}
{% for i in range(1, size.fingers + 1) %}
{{ mos(name ~ "_a" ~ i, drain_a, gate_a, source, bulk, device, size, share="ds") }}
{% endfor %}
{% for i in range(1, size.fingers + 1) %}
{{ mos(name ~ "_b" ~ i, drain_b, gate_b, source, bulk, device, size, share="ds") }}
{% endfor %}
{{ dummies(name ~ "_dummy_right", size, device, source, bulk) -}}
{% endmacro %}

{% macro xcpair(name, size, device, node_a, node_b, source, bulk, tie=none) %}
{{ dummies(name ~ "_dummy_left", size, device, source, bulk, tie) -}}
{% for i in range(1, size.fingers + 1) %}
{{ mos(name ~ "_a" ~ i, node_a, node_b, source, bulk, device, size, share="ds") }}
{% endfor %}
{% for i in range(1, size.fingers + 1) %}
{{ mos(name ~ "_b" ~ i, node_b, node_a, source, bulk, device, size, share="ds") }}
{% endfor %}
{{ dummies(name ~ "_dummy_right", size, device, source, bulk, tie) -}}
{% endmacro %}

{% macro precharge(name, size, device, line, line_bar, enable, supply) %}
{{ mos(name ~ "_a", line, enable, supply, supply, device, size, share="d") }}
{{ mos(name ~ "_b", line_bar, enable, supply, supply, device, size, share="d") }}
{{ mos(name ~ "_equal", line, enable, line_bar, supply, device, size, share="ds") }}
{% endmacro %}

{% macro mirror(name, size, device, reference, output, source, bulk, tie=none) %}
{{ dummies(name ~ "_dummy_left", size, device, source, bulk, tie) -}}
{% for i in range(1, size.fingers + 1) %}
{{ mos(name ~ "_reference" ~ i, reference, reference, source, bulk, device, size, share="ds") }}
{% endfor %}
{% for i in range(1, size.fingers * size.ratio + 1) %}
{{ mos(name ~ "_output" ~ i, output, reference, source, bulk, device, size, share="ds") }}
{% endfor %}
{{ dummies(name ~ "_dummy_right", size, device, source, bulk, tie) -}}
{% endmacro %}

{% macro bitcell(suffix, size, nmos, pmos, line, line_bar, word, node, node_bar, supply, ground) %}
{{ mos("access_a" ~ suffix, line, word, node, ground, nmos, size.access) }}
{{ mos("access_b" ~ suffix, line_bar, word, node_bar, ground, nmos, size.access) }}
{{ mos("pull_down_a" ~ suffix, node, node_bar, ground, ground, nmos, size.pull_down, share="s") }}
{{ mos("pull_down_b" ~ suffix, node_bar, node, ground, ground, nmos, size.pull_down, share="s") }}
{{ mos("pull_up_a" ~ suffix, node, node_bar, supply, supply, pmos, size.pull_up, share="s") }}
{{ mos("pull_up_b" ~ suffix, node_bar, node, supply, supply, pmos, size.pull_up, share="s") }}
{% endmacro %}
