* mutad pin load match {{ cell_name }} {{ state_key }} {{ corner.name }}
.lib cornerMOSlv.lib {{ corner.model_section }}
.include {{ cell_spice }}
.temp {{ corner.temp }}
.option reltol={{ reltol }}

VVDD VDD 0 {{ corner.vdd }}
VVSS VSS 0 0
VIN in 0 PWL(0 0 1 0)
{% for source in sides %}
{{ source.name }} {{ source.net }} 0 {{ source.level }}
{% endfor %}

* Driver of the real pin, loaded by the rest of its row's load
Xreal {{ driver_ports.real|join(" ") }} sg13g2_inv_1
Crest_real pin 0 1f
Xdut {{ dut_ports|join(" ") }} {{ cell_name }}
Cload out 0 {{ "%.6e"|format(load) }}

* The same driver into a lumped capacitor
Xlumped {{ driver_ports.lumped|join(" ") }} sg13g2_inv_1
Crest_lumped lumped 0 1f
Cmatch lumped 0 1f

.control
set num_threads=1
set filetype=binary
set appendwrite
{% for run in runs %}

* {{ run.edge }} input of the pin, lumped {{ "%.6e"|format(run.lumped) }}
alter @VIN[pwl] = [ {{ run.wave }} ]
alter Crest_real = {{ "%.6e"|format(run.rest) }}
alter Crest_lumped = {{ "%.6e"|format(run.rest) }}
alter Cmatch = {{ "%.6e"|format(run.lumped) }}
tran {{ "%.4e"|format(run.tmax) }} {{ "%.6e"|format(run.tsim) }} 0 {{ "%.4e"|format(run.tmax) }}
write {{ raw }} time v(in) v(pin) v(lumped)
destroy all
{% endfor %}
quit
.endc
.end
