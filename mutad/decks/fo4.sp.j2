* mutad inv_1 fan-out of four {{ corner.name }}
.lib cornerMOSlv.lib {{ corner.model_section }}
.include {{ cell_spice }}
.temp {{ corner.temp }}
.option reltol={{ reltol }}

VVDD VDD 0 {{ corner.vdd }}
VVSS VSS 0 0
Vin n0 0 PWL({{ wave }})

* Chain of four stages, each loaded by the next and three more inverters; stage 3 is measured
{% for line in instances %}
{{ line }}
{% endfor %}

.control
set num_threads=1
set filetype=binary
tran {{ "%.4e"|format(tmax) }} {{ "%.6e"|format(tstop) }} 0 {{ "%.4e"|format(tmax) }}
write {{ raw }} time v(n2) v(n3) v(n4)
quit
.endc
.end
