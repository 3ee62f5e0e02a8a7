library (rrsrc__tt_025C_0v30) {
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
    default_operating_conditions : tt_025C_0v30;
    cell (rrsrc__inv_1) {
        cell_leakage_power : 0.0004;
        pin (A) {
            direction : input;
            capacitance : 0.003;
        }
        pin (Y) {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                cell_rise (delay_template) {
                    index_1 ("400, 1500, 5000");
                    index_2 ("0.002, 0.006, 0.015");
                    values ("1, 2, 3", "4, 1000, 6", "7, 8, 9";
                }
                cell_fall (delay_template) {
                    index_1 ("400, 1500, 5000");
                    index_2 ("0.002, 0.006, 0.015");
                    values ("1, 2, 3", "4, 2000, 6", "7, 8, 9");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (energy_template) {
                    index_1 ("400, 1500, 5000");
                    index_2 ("0.002, 0.006, 0.015");
                    values ("1, 2, 3", "4, 0.0001, 6", "7, 8, 9");
                }
                fall_power (energy_template) {
                    index_1 ("400, 1500, 5000");
                    index_2 ("0.002, 0.006, 0.015");
                    values ("1, 2, 3", "4, -0.00002, 6", "7, 8, 9");
                }
            }
        }
    }
    cell (rrsrc__nand2_1) {
        cell_leakage_power : 0.0005;
        pin (A) {
            direction : input;
            capacitance : 0.0025;
        }
        pin (B) {
            direction : input;
            capacitance : 0.002;
        }
        pin (Y) {
            direction : output;
            function : "!(A&B)";
            timing () {
                related_pin : "A";
                cell_rise (delay_template) {
                    index_1 ("400, 1500, 5000");
                    index_2 ("0.002, 0.006, 0.015");
                    values ("1, 2, 3", "4, 1200, 6", "7, 8, 9");
                }
                cell_fall (delay_template) {
                    index_1 ("400, 1500, 5000");
                    index_2 ("0.002, 0.006, 0.015");
                    values ("1, 2, 3", "4, 2400, 6", "7, 8, 9");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (energy_template) {
                    index_1 ("400, 1500, 5000");
                    index_2 ("0.002, 0.006, 0.015");
                    values ("1, 2, 3", "4, 0.0001, 6", "7, 8, 9");
                }
                fall_power (energy_template) {
                    index_1 ("400, 1500, 5000");
                    index_2 ("0.002, 0.006, 0.015");
                    values ("1, 2, 3", "4, -0.00002, 6", "7, 8, 9");
                }
            }
            timing () {
                related_pin : "B";
                cell_rise (delay_template) {
                    index_1 ("400, 1500, 5000");
                    index_2 ("0.002, 0.006, 0.015");
                    values ("1, 2, 3", "4, 1200, 6", "7, 8, 9");
                }
                cell_fall (delay_template) {
                    index_1 ("400, 1500, 5000");
                    index_2 ("0.002, 0.006, 0.015");
                    values ("1, 2, 3", "4, 2400, 6", "7, 8, 9");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power (energy_template) {
                    index_1 ("400, 1500, 5000");
                    index_2 ("0.002, 0.006, 0.015");
                    values ("1, 2, 3", "4, 0.0001, 6", "7, 8, 9");
                }
                fall_power (energy_template) {
                    index_1 ("400, 1500, 5000");
                    index_2 ("0.002, 0.006, 0.015");
                    values ("1, 2, 3", "4, -0.00002, 6", "7, 8, 9");
                }
            }
        }
    }
}
