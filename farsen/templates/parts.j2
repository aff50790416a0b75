{% macro mos(name, drain, gate, source, bulk, device, size, w=none) -%}
X{{ name }} {{ drain }} {{ gate }} {{ source }} {{ bulk }} {{ device }} w={{ w if w is not none else size.w }} l={{ size.l }}
{%- endmacro %}

{% macro diffpair(name, size, device, drain_a, gate_a, drain_b, gate_b, source, bulk) %}
{% for i in range(1, size.dummies + 1) %}
{{ mos(name ~ "_dummy_left" ~ i, source, source, source, bulk, device, size) }}
{% endfor %}
{% for i in range(1, size.fingers + 1) %}
{{ mos(name ~ "_a" ~ i, drain_a, gate_a, source, bulk, device, size) }}
{% endfor %}
{% for i in range(1, size.fingers + 1) %}
{{ mos(name ~ "_b" ~ i, drain_b, gate_b, source, bulk, device, size) }}
{% endfor %}
{% for i in range(1, size.dummies + 1) %}
{{ mos(name ~ "_dummy_right" ~ i, source, source, source, bulk, device, size) }}
{% endfor %}
{% endmacro %}

{% macro xcpair(name, size, device, node_a, node_b, source_a, source_b, bulk) %}
{% for i in range(1, size.fingers + 1) %}
{{ mos(name ~ "_a" ~ i, node_a, node_b, source_a, bulk, device, size) }}
{% endfor %}
{% for i in range(1, size.fingers + 1) %}
{{ mos(name ~ "_b" ~ i, node_b, node_a, source_b, bulk, device, size) }}
{% endfor %}
{% endmacro %}

{% macro precharge(name, size, device, line, line_bar, enable, supply) %}
{{ mos(name ~ "_a", line, enable, supply, supply, device, size) }}
{{ mos(name ~ "_b", line_bar, enable, supply, supply, device, size) }}
{{ mos(name ~ "_equal", line, enable, line_bar, supply, device, size) }}
{% endmacro %}
