/* Hand-written kit Liberty for the reader tests */
library ("small_tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    lu_table_template ("del_1_3_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1("0.0100000000, 1.5000000000");
        index_2("0.0000000000, 0.5000000000, 1.0000000000");
        driver_waveform_name : "ramp";
        values("0.0000000000, 0.0083333333, 0.0166666670", \
            "0.0000000000, 1.2500000000, 2.5000000000");
    }
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    cell ("small_inv") {
        area : 3.7536000000;
        pin ("A") {
            direction : "input";
            capacitance : 0.0023000000;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_fall ("del_1_3_2") {
                    index_1("0.0200000000, 0.2000000000, 2.0000000000");
                    index_2("0.0010000000, 0.0100000000");
                    values("0.0300000000, 0.0600000000", \
                        "0.0500000000, 0.0800000000", \
                        "0.2000000000, 0.2500000000");
                }
                cell_rise ("del_1_3_2") {
                    index_1("0.0100000000, 0.1000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0500000000");
                    values("0.0400000000, 0.3000000000", \
                        "0.0700000000, 0.3400000000", \
                        "0.3000000000, 0.6000000000");
                }
            }
        }
    }
    cell ("small_tie") {
        area : 3.7536000000;
        pin ("HI") {
            direction : "output";
            function : "1";
        }
    }
}
