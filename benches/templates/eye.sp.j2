{% import "parts.j2" as parts with context -%}
* dlc6 eye testbench, {{ cell }}, PRBS{{ order }}, VDDC {{ state }}{% if part %}, {{ part }}{% endif %}
{{ parts.includes() }}

{{ parts.coupling() }}
{{ parts.instance() }}

* STIMULUS
* {{ swing }} V open-circuit differential peak-to-peak, linear edges of {{ edge }} s centred on the bit boundaries
vdata data 0 pwl(
{% for time, volts in points -%}
+ {{ time }} {{ volts }}
{% endfor -%}
+ )
esrc_p src_p 0 data 0 0.5
esrc_n src_n 0 data 0 -0.5
rsrc_p src_p blk_p 50
cblk_inp blk_p inp 1u
rsrc_n src_n blk_n 50
cblk_inn blk_n inn 1u

* LOADS
cblk_outp outp load_p 1u
rload_p load_p 0 50
cblk_outn outn load_n 1u
rload_n load_n 0 50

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
set wr_singlescale
save v(outp) v(outn)
tran {{ step }} {{ stop }} 0 {{ step }}
let vdiff = v(outp) - v(outn)
wrdata {{ waveform }} vdiff
.endc

.end
