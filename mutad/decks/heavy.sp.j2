* mutad heavy-load stage {{ cell_name }} {{ state_key }} {{ corner.name }}
.lib cornerMOSlv.lib {{ corner.model_section }}
.include {{ cell_spice }}
.temp {{ corner.temp }}
.option reltol={{ reltol }}

VVDD VDD 0 {{ corner.vdd }}
VVSS VSS 0 0
Vramp {{ input_net }} 0 PWL(0 0 1 0)
{% for source in sides %}
{{ source.name }} {{ source.net }} 0 {{ source.level }}
{% endfor %}

* Heavy load, judged stage, then the judged stage's load
{% for stage in instances %}
{{ stage.name }} {{ stage.nets|join(" ") }} {{ cell_name }}
{{ stage.load }} {{ stage.output }} 0 {{ "%.6e"|format(stage.capacitance) }}
{% endfor %}

.control
set num_threads=1
set filetype=binary
set appendwrite
{% for ramp in ramps %}

* {{ ramp.label }} input
alter @Vramp[pwl] = [ {{ ramp.wave }} ]
tran {{ "%.4e"|format(tmax) }} {{ "%.6e"|format(tsim) }} 0 {{ "%.4e"|format(tmax) }}
write {{ raw }} time{% for net in probes %} v({{ net }}){% endfor %}

destroy all
{% endfor %}
quit
.endc
.end
