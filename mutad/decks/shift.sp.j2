* mutad shifted runs {{ cell.name }} {{ corner.name }} {{ kind }}
{% include "common.sp.j2" %}
Cload {{ cell.output }} 0 1f
Xdut {{ cell.netlist.ports|join(" ") }} {{ cell.name }}

.control
set num_threads=1
set filetype=binary
set appendwrite
{% for run in runs %}

* run {{ loop.index0 }} {{ run.label }}
{% for line in run.alters %}
{{ line }}
{% endfor %}
alter @V{{ run.point.state.pin }}[pwl] = [ {{ run.point.wave(run.edge) }} ]
tran {{ "%.4e"|format(run.point.tmax[run.edge]) }} {{ "%.6e"|format(run.point.tsim(run.edge)) }} 0 {{ "%.4e"|format(run.point.tmax[run.edge]) }}
write {{ raw }} time v({{ run.point.state.pin|lower }}) v({{ cell.output|lower }}) i(v{{ run.point.state.pin|lower }})
destroy all
{% endfor %}
quit
.endc
.end
