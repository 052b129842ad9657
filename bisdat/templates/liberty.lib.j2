/* {{ library }}: written by bisdat {{ version }} from its own ngspice runs, configuration {{ source }} */
library ("{{ library }}") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "{{ h.time_unit }}";
    voltage_unit : "{{ h.voltage_unit }}";
    current_unit : "{{ h.current_unit }}";
    leakage_power_unit : "{{ h.leakage_power_unit }}";
    pulling_resistance_unit : "{{ h.pulling_resistance_unit }}";
    capacitive_load_unit ({{ h.capacitive_load_unit[0] }}, "{{ h.capacitive_load_unit[1] }}");
    input_threshold_pct_rise : {{ h.input_threshold_pct_rise }};
    input_threshold_pct_fall : {{ h.input_threshold_pct_fall }};
    output_threshold_pct_rise : {{ h.output_threshold_pct_rise }};
    output_threshold_pct_fall : {{ h.output_threshold_pct_fall }};
    slew_lower_threshold_pct_rise : {{ h.slew_lower_threshold_pct_rise }};
    slew_lower_threshold_pct_fall : {{ h.slew_lower_threshold_pct_fall }};
    slew_upper_threshold_pct_rise : {{ h.slew_upper_threshold_pct_rise }};
    slew_upper_threshold_pct_fall : {{ h.slew_upper_threshold_pct_fall }};
    slew_derate_from_library : {{ h.slew_derate_from_library }};
    nom_process : {{ h.nom_process }};
    nom_temperature : {{ temperature }};
    nom_voltage : {{ vdd }};
    default_operating_conditions : "{{ corner }}";
    operating_conditions ("{{ corner }}") {
        process : {{ h.nom_process }};
        temperature : {{ temperature }};
        voltage : {{ vdd }};
        tree_type : "balanced_tree";
    }
    voltage_map ("VPWR", {{ vdd }});
    voltage_map ("VPB", {{ vdd }});
    voltage_map ("VGND", 0.0);
    voltage_map ("VNB", 0.0);
    default_cell_leakage_power : 0.0;
    default_input_pin_cap : 0.0;
    default_output_pin_cap : 0.0;
    default_inout_pin_cap : 0.0;
    default_fanout_load : 1.0;
    default_max_transition : {{ max_transition }};

    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
{% for waveform in waveforms %}
    normalized_driver_waveform ("driver_waveform_template") {
        driver_waveform_name : "{{ waveform.name }}";
        index_1 ("{{ waveform.slews }}");
        index_2 ("0.0, 0.5, 1.0");
        values ({{ waveform.times }});
    }
{% endfor %}
{% for template in templates %}
    lu_table_template ("{{ template.name }}") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("{{ template.index_1 }}");
        index_2 ("{{ template.index_2 }}");
    }
{% endfor %}
{% for cell in cells %}
    cell ("{{ cell.name }}") {
        area : {{ cell.area }};
        cell_footprint : "{{ cell.footprint }}";
        cell_leakage_power : {{ cell.cell_leakage }};
        driver_waveform_rise : "{{ waveform_rise }}";
        driver_waveform_fall : "{{ waveform_fall }}";
{% for state in cell.leakage %}
        leakage_power () {
            when : "{{ state.when }}";
            value : {{ state.value }};
        }
{% endfor %}
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
{% for pin in cell.inputs %}
        pin ("{{ pin.name }}") {
            direction : "input";
            capacitance : {{ pin.capacitance }};
            rise_capacitance : {{ pin.rise }};
            fall_capacitance : {{ pin.fall }};
            max_transition : {{ pin.max_transition }};
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
{% endfor %}
{% for pin in cell.outputs %}
        pin ("{{ pin.name }}") {
            direction : "output";
            function : "{{ pin.function }}";
            max_capacitance : {{ pin.max_capacitance }};
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
{% for timing in pin.timings %}
            timing () {
                related_pin : "{{ timing.related_pin }}";
                timing_sense : "{{ timing.sense }}";
                timing_type : "combinational";
{% if timing.when %}
                when : "{{ timing.when }}";
{% endif %}
{% for table in timing.tables %}
                {{ table.group }} ("{{ table.template }}") {
{% if table.sigma_type %}
                    sigma_type : "{{ table.sigma_type }}";
{% endif %}
                    index_1 ("{{ table.index_1 }}");
                    index_2 ("{{ table.index_2 }}");
                    values ({{ table.entries }});
                }
{% endfor %}
            }
{% endfor %}
        }
{% endfor %}
    }
{% endfor %}
}
