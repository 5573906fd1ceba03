{# Liberty library of one corner #}
{% macro table(kind, template, index_1, index_2, values, indent) %}
{{ indent }}{{ kind }} ({{ template }}) {
{{ indent }}  index_1 ("{{ index_1 | numbers }}");
{{ indent }}  index_2 ("{{ index_2 | numbers }}");
{{ indent }}  values ( \
{% for row in values %}
{{ indent }}    "{{ row | numbers }}"{{ ", \\" if not loop.last else " \\" }}
{% endfor %}
{{ indent }}  );
{{ indent }}}
{% endmacro %}
library ({{ name }}) {
  /* Written by wearsheet for run {{ runs }}.{% if not corner.get('predicted') %} The tables come from wearsheet's own ngspice runs.{% endif %} */
{% if corner.get('ageing') %}
  /* {{ corner.ageing }} */
{% endif %}
{% if kit_file %}
  /* Units, thresholds and index grids follow the kit header {{ kit_file }}. */
{% endif %}
  delay_model : {{ header.delay_model }};
{% for unit in unit_names %}
  {{ unit }} : "{{ header.units[unit] }}";
{% endfor %}
  capacitive_load_unit ({{ header.units.capacitive_load_unit[0] }},{{ header.units.capacitive_load_unit[1] }});
  voltage_map (VDD, {{ corner.vdd | number }});
  voltage_map (VSS, 0);
  default_max_transition : {{ header.default_max_transition | number }};
{% for threshold in threshold_names %}
  {{ threshold }} : {{ header.thresholds[threshold] | number }};
{% endfor %}
  slew_derate_from_library : {{ header.slew_derate_from_library | number }};
  nom_process : {{ header.nominal.process | number }};
  nom_voltage : {{ corner.vdd | number }};
  nom_temperature : {{ corner.temp | number }};
  operating_conditions ({{ operating_conditions }}) {
    process : {{ header.nominal.process | number }};
    voltage : {{ corner.vdd | number }};
    temperature : {{ corner.temp | number }};
  }
  default_operating_conditions : {{ operating_conditions }};
{% for template in templates %}
  lu_table_template ({{ template.name }}) {
    variable_1 : {{ template.variable_1 }};
    variable_2 : {{ template.variable_2 }};
    index_1 ("{{ template.index_1 | numbers }}");
    index_2 ("{{ template.index_2 | numbers }}");
  }
{% endfor %}
  input_voltage (default_VDD_VSS_input) {
{% for key, value in input_voltage.items() %}
    {{ key }} : {{ value | number }};
{% endfor %}
  }
  output_voltage (default_VDD_VSS_output) {
{% for key, value in output_voltage.items() %}
    {{ key }} : {{ value | number }};
{% endfor %}
  }
{% for cell in cells %}

  cell ({{ cell.name }}) {
    area : {{ cell.area | number }};
{% for key, value in cell.attributes %}
    {{ key }} : {{ value }};
{% endfor %}
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
{% for pin in cell.pins %}
    pin ({{ pin.name }}) {
      direction : {{ pin.direction }};
{% if pin.direction != "internal" %}
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
{% endif %}
{% if pin.clock %}
      clock : true;
{% endif %}
{% for key, value in pin.attributes %}
      {{ key }} : {{ value | attribute }};
{% endfor %}
{% if pin.direction == "input" %}
      capacitance : {{ pin.capacitance | number }};
      rise_capacitance : {{ pin.rise_capacitance | number }};
      fall_capacitance : {{ pin.fall_capacitance | number }};
{% endif %}
{% if pin.direction == "output" %}
      max_capacitance : {{ pin.max_capacitance | number }};
{% endif %}
{% for timing in pin.timings %}
      timing () {
        related_pin : "{{ timing.related_pin }}";
        timing_type : {{ timing.timing_type }};
{% if timing.timing_sense %}
        timing_sense : {{ timing.timing_sense }};
{% endif %}
{% if timing.when %}
        when : "{{ timing.when }}";
{% endif %}
{% for kind, template, index_1, index_2, values in timing.tables %}
{{ table(kind, template, index_1, index_2, values, "        ") }}
{%- endfor %}
      }
{% endfor %}
    }
{% endfor %}
    {{ cell.storage.group }} ({{ cell.storage.names }}) {
{% for key, value in cell.storage.attributes %}
      {{ key }} : {{ value | attribute }};
{% endfor %}
{% if cell.storage.rows %}
      table : "{% for row in cell.storage.rows %}{{ row }}{{ ", \\\n               " if not loop.last else "" }}{% endfor %}";
{% endif %}
    }
  }
{% endfor %}
}
