* mutad Id-Vg {{ corner.name }}
.lib cornerMOSlv.lib {{ corner.model_section }}
.temp {{ corner.temp }}

* pMOS sits with source and bulk at ground and sees negative gate and drain voltages;
* its gates follow the nMOS gate source with the sign turned
Vgn gn 0 0
Egp gp 0 gn 0 -1
{% for device in devices %}

X{{ device.name }} d{{ device.name }} {{ device.gate }} 0 0 {{ device.model }} w={{ device.w }} l={{ device.l }} ng={{ device.ng }}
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
dc vgn 0 {{ corner.vdd }} {{ step }}
write {{ raw }} v(gn){% for device in devices %} i(vd_{{ device.name }}){% endfor %}

{% endfor %}
quit
.endc
.end
