library (compare_small) {
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    cell (rrsrc__inv_1) {
        area : 5.0048;
        cell_leakage_power : 0.25;
        pin (A) {
            direction : input;
        }
        pin (Y) {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                cell_rise (delay_template) {
                    index_1 ("1, 3, 5");
                    index_2 ("10, 20, 40");
                    values ("2, 4, 8", "6, 12, 20", "0.0123456, 30, 50");
                }
                cell_fall (delay_template) {
                    index_1 ("1, 3, 5");
                    index_2 ("10, 20, 40");
                    values ("1, 2, 3", "4, 5, 6", "7, 8, 9");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (energy_template) {
                    index_1 ("1, 3, 5");
                    index_2 ("10, 20, 40");
                    values ("0.5, 0.5, 0.5", "0.5, 0.7, 0.5", "0.5, 0.5, 0.5");
                }
                fall_power (energy_template) {
                    index_1 ("1, 3, 5");
                    index_2 ("10, 20, 40");
                    values ("-0.1, -0.1, -0.1", "-0.1, -0.3, -0.1", "-0.1, -0.1, -0.1");
                }
            }
        }
    }
}
