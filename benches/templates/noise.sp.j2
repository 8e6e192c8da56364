{% import "parts.j2" as parts with context -%}
* dlc6 noise testbench, {{ cell }}, 100 ohm differential source at 290 K
{{ parts.includes() }}

{{ parts.coupling() }}
{{ parts.instance() }}

* DIFFERENTIAL SOURCE
* The floating source is split by two E sources, which add no noise. Instance temp= does not set
* a resistor's noise temperature in ngspice 45 (temp=16.85 gives 317 K), so the source
* resistors are held at 290 K by dtemp from the corner's temperature.
vin src 0 dc 0 ac 1
e_p src_p 0 src 0 0.5
e_n src_n 0 src 0 -0.5
rsrc_p src_p blk_inp 50 dtemp={{ dtemp }}
rsrc_n src_n blk_inn 50 dtemp={{ dtemp }}
cblk_inp blk_inp inp 1u
cblk_inn blk_inn inn 1u

* LOAD
* noiseless, so that the figure is the two-port's own
cblk_outp outp load_p 1u
cblk_outn outn load_n 1u
rload_p load_p 0 50 noisy=0
rload_n load_n 0 50 noisy=0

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
set wr_singlescale
set wr_vecnames
noise v(outp,outn) vin lin {{ points }} {{ start_hz }} {{ stop_hz }} 1
let circuit_temp_c = @rsrc_p[temp]
let source_p_temp_c = @rsrc_p[temp] + @rsrc_p[dtemp]
let source_n_temp_c = @rsrc_n[temp] + @rsrc_n[dtemp]
print circuit_temp_c source_p_temp_c source_n_temp_c
setplot noise1
wrdata {{ spectra }} onoise_spectrum onoise_rsrc_p onoise_rsrc_n
.endc

.end
