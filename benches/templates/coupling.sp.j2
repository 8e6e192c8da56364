{% import "parts.j2" as parts with context -%}
* dlc6 coupling testbench, {{ cell }}, {{ title }}
{{ parts.includes() }}

{{ parts.coupling() }}
{{ parts.instance() }}

{% if differential -%}
* DIFFERENTIAL TWO-PORT
* The inputs are driven in antiphase through 50 Ohm each, so Sdd21 is v(outp) - v(outn) for a
* source of 2 V across them. DC blocks of 1 uF act as ideal from 1 GHz up.
vsrc_p src_p 0 dc 0 ac 1
vsrc_n src_n 0 dc 0 ac 1 180
rsrc_p src_p src_blk_p 50
rsrc_n src_n src_blk_n 50
cblk_inp src_blk_p inp 1u
cblk_inn src_blk_n inn 1u
cblk_outp outp load_p 1u
cblk_outn outn load_n 1u
rload_p load_p 0 50
rload_n load_n 0 50
{% else -%}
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
{% endif %}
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
{% if differential -%}
let sdd21_db = db(2 * (v(outp) - v(outn)) / (v(src_p) - v(src_n)))
meas ac sdd21_20g_db find sdd21_db at={{ at_hz }}
print sdd21_20g_db
{% else -%}
let s21_db = db(2 * v(outp) / v(src))
meas ac s21_20g_db find s21_db at={{ at_hz }}
print s21_20g_db
{% endif -%}
.endc

.end
