* mutad {{ kind }} {{ corner.name }}
.lib cornerMOSlv.lib {{ section }}
.temp {{ corner.temp }}
{% if seed is not none %}
.option seed={{ seed }}
{% endif %}

* pMOS gates follow the nMOS gate source with the sign turned
Vgn gn 0 0
Egp gp 0 gn 0 -1
{% for device in devices %}
X{{ device.name }} d{{ device.name }} {{ device.gate }} 0 0 {{ device.model }} w={{ device.w }} l={{ device.l }} ng={{ device.ng }}
Vd_{{ device.name }} d{{ device.name }} 0 {{ device.drain }}
{% endfor %}

.control
set num_threads=1
set filetype=binary
set appendwrite
{% for line in alters %}
{{ line }}
{% endfor %}
dc vgn 0 {{ corner.vdd }} {{ step }}
{% for chunk in devices | batch(chunk) %}
write {{ raw }} v(gn){% for device in chunk %} i(vd_{{ device.name }}){% endfor %}

{% endfor %}
quit
.endc
.end
