{% import "parts.j2" as parts with context -%}
* dlc6 op testbench, {{ cell }}
{{ parts.includes() }}

{{ parts.coupling() }}
{{ parts.instance() }}

* PORTS
* 50 Ohm terminations behind DC blocks, so they draw no DC current
cblk_inp inp term_inp 1u
rterm_inp term_inp 0 50
cblk_inn inn term_inn 1u
rterm_inn term_inn 0 50
cblk_outp outp term_outp 1u
rterm_outp term_outp 0 50
cblk_outn outn term_outn 1u
rterm_outn term_outn 0 50

{{ parts.feed() }}
* SUPPLIES
{% if vg is not none -%}
vvg vg 0 dc {{ vg }}
{% endif -%}
vvddc vddc 0 dc {{ vdd }}
{% if has_vdd -%}
vvdd vdd 0 dc {{ vdd }}
{% endif %}
.control
set num_threads=1
set numdgt=10
op
{% for supply in supplies -%}
print v({{ supply.net }}) i({{ supply.source }})
{% endfor -%}
{% for probe in probes -%}
print v({{ probe }})
{% endfor -%}
.endc

.end
