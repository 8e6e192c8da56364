{% import "parts.j2" as parts with context -%}
* dlc6 coupling testbench, {{ cell }}, {{ title }}
{{ parts.includes() }}

{{ parts.coupling() }}
{{ parts.instance() }}

* P SIDE TWO-PORT
* DC blocks of 1 uF act as ideal from 1 GHz up. Larger values cost about 1e-3 dB at 20 GHz,
* because the AC matrix becomes badly conditioned.
vsrc src 0 dc 0 ac 1
rsrc src src_blk 50
cblk_inp src_blk inp 1u
cblk_outp outp load 1u
rload load 0 50

* N SIDE TERMINATIONS
cblk_inn inn term_inn 1u
rterm_inn term_inn 0 50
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
ac lin {{ points }} {{ start_hz }} {{ stop_hz }}
let s21_db = db(2 * v(outp) / v(src))
meas ac s21_20g_db find s21_db at={{ at_hz }}
print s21_20g_db
.endc

.end
