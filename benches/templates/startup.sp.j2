{% import "parts.j2" as parts with context -%}
{% macro supply(value) -%}
{% if transient %}pwl(0 0 {{ ramp }} {{ value }}){% else %}dc {{ value }}{% endif %}
{%- endmacro -%}
{% macro block(port) -%}
{% if transient %} ic={{ starts[port] }}{% endif %}
{%- endmacro -%}
* dlc6 start-up testbench, {{ cell }}, {{ "ramped supplies and a kick" if transient else "operating point" }}
{{ parts.includes() }}

{{ parts.coupling() }}
{{ parts.instance() }}

* PORTS
* In the transient the DC blocks of 1 uF start at the port's DC voltage from the .op run, because
* the line's own feed would take microseconds to charge them and the kick would reach an unbiased line.
vkick kick 0 dc 0{% if transient %} {{ kick }}{% endif %}
rsrc_inp kick term_inp 50
cblk_inp inp term_inp 1u{{ block("inp") }}
cblk_inn inn term_inn 1u{{ block("inn") }}
rterm_inn term_inn 0 50
cblk_outp outp term_outp 1u{{ block("outp") }}
rterm_outp term_outp 0 50
cblk_outn outn term_outn 1u{{ block("outn") }}
rterm_outn term_outn 0 50

{{ parts.feed() }}
* SUPPLIES
{% if vg is not none -%}
vvg vg 0 {{ supply(vg) }}
{% endif -%}
vvddc vddc 0 {{ supply(vdd) }}
{% if has_vdd -%}
vvdd vdd 0 {{ supply(vdd) }}
{% endif %}
* PROBES
* The gates are read back as v("NET"), because ngspice would take an extracted name such as net/1
* or n-1 for an expression.
.options noinit
* With ngspice's default abstol of 1 pA, the 20 ns run at mos_ss shrinks its steps from 12 ns on, with the
* line long settled, and passes the bench's time-out. 100 pA is 5 uV across a 50 Ohm port, against a 1 mV limit.
.options abstol=1e-10
{% for node in probes -%}
.save v({{ node }})
{% endfor %}
.control
set num_threads=1
set numdgt=10
{% if transient -%}
set wr_singlescale
tran {{ max_step }} {{ stop }} 0 {{ max_step }} uic
wrdata {{ waveforms }}{% for node in probes %} v("{{ node }}"){% endfor %}
{% else -%}
op
{% for node in probes -%}
let op_{{ loop.index0 }} = v("{{ node }}")
print op_{{ loop.index0 }}
{% endfor -%}
{% endif -%}
.endc

.end
