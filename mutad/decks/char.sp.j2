* mutad characterisation {{ cell.name }} {{ corner.name }} {{ kind }}
{% include "common.sp.j2" %}
Cload {{ cell.output }} 0 1f
Xdut {{ cell.netlist.ports|join(" ") }} {{ cell.name }}

.control
set num_threads=1
set filetype=binary
set appendwrite
{% for point in points %}

* point {{ loop.index0 }} {{ point.state.key }} slew {{ "%.4g"|format(point.slew) }} load {{ "%.4g"|format(point.load) }}
{% for pin, wave in point.sides.items() %}
alter @V{{ pin }}[pwl] = [ {{ wave }} ]
{% endfor %}
alter Cload = {{ "%.6e"|format(point.load) }}
{% for edge in edges[loop.index0] %}
alter @V{{ point.state.pin }}[pwl] = [ {{ point.wave(edge) }} ]
tran {{ "%.4e"|format(point.tmax[edge]) }} {{ "%.6e"|format(point.tsim(edge)) }} 0 {{ "%.4e"|format(point.tmax[edge]) }}
write {{ raw }} time v({{ point.state.pin|lower }}) v({{ cell.output|lower }}) i(v{{ point.state.pin|lower }})
destroy all
{% endfor %}
{% endfor %}
quit
.endc
.end
