* mutad truth table {{ cell_name }} {{ corner.name }}
{% include "common.sp.j2" %}
Xdut {{ ports|join(" ") }} {{ cell_name }}

.control
set num_threads=1
set filetype=binary
set appendwrite
{% for vector in vectors %}

* vector {{ loop.index0 }}
{% for pin, level in vector.items() %}
alter @V{{ pin }}[pwl] = [ 0 {{ level * corner.vdd }} 1 {{ level * corner.vdd }} ]
{% endfor %}
op
write {{ raw }} v({{ cell.output|lower }})
destroy all
{% endfor %}
quit
.endc
.end
