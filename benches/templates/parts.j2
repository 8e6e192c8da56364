{% macro includes() -%}
.include {{ header }}
.include {{ netlist }}
{%- endmacro %}

{% macro coupling() -%}
* COUPLING
{% for line in couplings -%}
{{ line }}
{% else -%}
* no coupled pairs
{% endfor -%}
{%- endmacro %}

{% macro instance() -%}
* DUT
{{ dut }} {{ pins | join(" ") }} {{ cell }}
{%- endmacro %}

{% macro feed() -%}
{% if vg is not none -%}
* LINE BIAS
* The cell has no mirror of its own, so the bench feeds the gate bias at the output ends, as the
* block's feed resistors do. Feeds of 1 mH act as ideal from 0.1 GHz up.
lfeed_p vg outp 1m
lfeed_n vg outn 1m
{% endif -%}
{%- endmacro %}
