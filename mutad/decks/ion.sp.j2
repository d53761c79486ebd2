* mutad on current {{ corner.name }}
.lib cornerMOSlv.lib {{ corner.model_section }}
.temp {{ corner.temp }}

* Gate and drain tied to the supply, so each point is the on current at VGS = VDS = VDD. The pMOS
* sits with source and bulk at ground and sees the supply with the sign turned.
Vsn sn 0 0
Esp sp 0 sn 0 -1
{% for device in devices %}

X{{ device.name }} d{{ device.name }} d{{ device.name }} 0 0 {{ device.model }} w={{ device.w }} l={{ device.l }} ng={{ device.ng }}
Vd_{{ device.name }} {{ device.supply }} d{{ device.name }} 0
{% endfor %}

.control
set num_threads=1
set filetype=binary
dc vsn 0 {{ corner.vdd }} {{ step }}
write {{ raw }} v(sn){% for device in devices %} i(vd_{{ device.name }}){% endfor %}

quit
.endc
.end
