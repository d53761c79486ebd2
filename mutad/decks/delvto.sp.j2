* mutad delvto check {{ corner.name }}
.lib cornerMOSlv.lib {{ corner.model_section }}
.temp {{ corner.temp }}

* Drive, with the pMOS one turned negative
Vgn gn 0 0
Egp gp 0 gn 0 -1

* Each series source holds its device gate a shift away from the drive, on the side that
* raises the threshold magnitude seen from the drive.
{% for device in devices %}

* {{ device.model }} of inv_1
Vs_{{ device.name }} {{ device.drive }} g{{ device.name }} 0
{{ device.name }} d{{ device.name }} g{{ device.name }} 0 0 {{ device.model }}{% for key, value in device.params %} {{ key }}={{ value }}{% endfor %}

Vd_{{ device.name }} d{{ device.name }} 0 {{ device.sign * biases[0] }}
{% endfor %}

.control
set num_threads=1
set filetype=binary
set appendwrite
{% for bias in biases %}

* drain bias {{ bias }} V
{% for device in devices %}
alter vd_{{ device.name }} dc={{ device.sign * bias }}
{% endfor %}
{% for sweep in sweeps %}

* {{ sweep.label }}
{% for line in sweep.apply %}
{{ line }}
{% endfor %}
dc vgn 0 {{ corner.vdd }} {{ step }}
write {{ raw }} v(gn){% for device in devices %} i(vd_{{ device.name }}){% endfor %}

{% for line in sweep.undo %}
{{ line }}
{% endfor %}
{% endfor %}
{% endfor %}
quit
.endc
.end
