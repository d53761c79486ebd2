  cell ({{ cell.name }}) {
    area : {{ cell.area }};
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
{% for pin in cell.inputs %}
    pin ({{ pin.name }}) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : {{ pin.capacitance }};
      rise_capacitance : {{ pin.rise_capacitance }};
      fall_capacitance : {{ pin.fall_capacitance }};
      driver_waveform_rise : "{{ drive_names.rise }}";
      driver_waveform_fall : "{{ drive_names.fall }}";
    }
{% endfor %}
    pin ({{ cell.output }}) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "{{ cell.function }}";
      max_capacitance : {{ cell.max_capacitance }};
{% for group in cell.groups %}
      timing () {
        related_pin : "{{ group.pin }}";
        timing_sense : {{ group.sense }};
        timing_type : combinational;
{% if group.when %}
        when : "{{ group.when }}";
        sdf_cond : "{{ group.sdf_cond }}";
{% endif %}
{% for table in group.tables %}
        {{ table.name }} ({{ table.template }}) {
          index_1 ("{{ table.index_1 }}");
          index_2 ("{{ table.index_2 }}");
          values ( \
{% for row in table.rows %}
            "{{ row }}"{{ ", \\" if not loop.last else " \\" }}
{% endfor %}
          );
        }
{% endfor %}
      }
{% endfor %}
    }
  }
