.lib cornerMOSlv.lib {{ corner.model_section }}
.include {{ cell_spice }}
.temp {{ corner.temp }}
.option reltol={{ reltol }}

VVDD VDD 0 {{ corner.vdd }}
VVSS VSS 0 0
{% for pin in cell.inputs %}
V{{ pin }} {{ pin }} 0 PWL(0 0 1 0)
{% endfor %}
