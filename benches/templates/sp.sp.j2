{% import "parts.j2" as parts with context -%}
* dlc6 sp testbench, {{ cell }}, {{ start_hz }} to {{ stop_hz }} Hz, VDDC at {{ vddc }} V
{{ parts.includes() }}

{{ parts.coupling() }}
{{ parts.instance() }}

* PORTS
* DC blocks of 1 uF act as ideal from 0.1 GHz up, where they are below 2 mOhm.
{% for net in ports -%}
vport{{ loop.index }} port{{ loop.index }} 0 dc 0 ac 1 portnum {{ loop.index }} z0 {{ z0 }}
cblk_{{ net }} port{{ loop.index }} {{ net }} 1u
{% endfor %}
{{ parts.feed() }}
* SUPPLIES
{% if vg is not none -%}
vvg vg 0 dc {{ vg }}
{% endif -%}
vvddc vddc 0 dc {{ vddc }}
{% if has_vdd -%}
vvdd vdd 0 dc {{ vdd }}
{% endif %}
.control
set num_threads=1
set numdgt=15
set wr_singlescale
sp lin {{ points }} {{ start_hz }} {{ stop_hz }}
wrdata {{ data }} {{ vectors | join(" ") }}
.endc

.end
