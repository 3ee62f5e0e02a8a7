/* Written by char/liberty.tcl from the cases liberty_rrsrc__conb_1.tcl and liberty_rrsrc__buf_2.tcl at tt_025C_0v30. */
library (rrsrc__tt_025C_0v30) {
    technology (cmos);
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 0.30;
    default_max_transition : 15000;
    default_cell_leakage_power : 0;
    default_leakage_power_density : 0;
    default_inout_pin_cap : 0;
    default_input_pin_cap : 0;
    default_output_pin_cap : 0;
    default_fanout_load : 1;
    voltage_map (VPWR, 0.30);
    voltage_map (VPB, 0.30);
    voltage_map (VGND, 0);
    voltage_map (VNB, 0);
    operating_conditions (tt_025C_0v30) {
        process : 1;
        temperature : 25;
        voltage : 0.30;
    }
    default_operating_conditions : tt_025C_0v30;
    lu_table_template (delay_template) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("100, 400, 1500, 5000, 15000");
        index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
    }
    power_lut_template (energy_template) {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("100, 400, 1500, 5000, 15000");
        index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
    }
    cell (rrsrc__buf_2) {
        area : 13.7632;
        cell_leakage_power : 0.00117493;
        leakage_power () { when : "!A"; value : 0.00153769; }
        leakage_power () { when : "A"; value : 0.000812184; }
        pg_pin (VGND) { pg_type : primary_ground; voltage_name : VGND; }
        pg_pin (VNB) { pg_type : pwell; voltage_name : VNB; physical_connection : device_layer; }
        pg_pin (VPB) { pg_type : nwell; voltage_name : VPB; physical_connection : device_layer; }
        pg_pin (VPWR) { pg_type : primary_power; voltage_name : VPWR; }
        pin (A) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.00311719;
            rise_capacitance : 0.00313194;
            fall_capacitance : 0.00310245;
        }
        pin (X) {
            direction : output;
            function : "A";
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            max_capacitance : 0.04;
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (delay_template) {
                    index_1 ("100, 400, 1500, 5000, 15000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "2576.49, 2799.06, 3121.28, 3511.31, 4154.59", \
                        "2757.61, 2980.41, 3305.62, 3692.06, 4326.59", \
                        "3440.97, 3663.85, 3989.53, 4378.44, 5017.9", \
                        "5669.49, 5891.79, 6216.31, 6604.07, 7249.86", \
                        "11927.1, 12220.2, 12610, 13031.5, 13691" \
                    );
                }
                rise_transition (delay_template) {
                    index_1 ("100, 400, 1500, 5000, 15000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "488.05, 560.013, 661.173, 826.514, 1320.67", \
                        "487.7, 560.043, 661.045, 827.341, 1323.29", \
                        "488.177, 560.223, 661.068, 827.689, 1323.67", \
                        "490.497, 563.418, 666.362, 830.955, 1324.39", \
                        "738.035, 781.137, 809, 900.825, 1347.6" \
                    );
                }
                cell_fall (delay_template) {
                    index_1 ("100, 400, 1500, 5000, 15000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "1019.94, 1225.06, 1739.59, 2871.98, 5983.91", \
                        "1194.44, 1399.88, 1914.86, 3044.18, 6150.23", \
                        "1823.29, 2025.78, 2537.79, 3667, 6779.59", \
                        "3472.98, 3688.64, 4203.92, 5331.76, 8445.34", \
                        "5665, 6007.99, 6637.18, 7800.34, 10908.7" \
                    );
                }
                fall_transition (delay_template) {
                    index_1 ("100, 400, 1500, 5000, 15000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "294.507, 522.781, 1140.6, 2531.84, 6395.26", \
                        "293.992, 522.244, 1139.81, 2531.44, 6394.57", \
                        "294.506, 521.976, 1139.51, 2530.45, 6393.83", \
                        "348.703, 557.022, 1148.99, 2530.54, 6392.74", \
                        "690.735, 875.823, 1369.92, 2633.96, 6421.84" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (energy_template) {
                    index_1 ("100, 400, 1500, 5000, 15000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.000265978, 0.000269367, 0.00027598, 0.000282217, 0.000285487", \
                        "0.000264033, 0.000267524, 0.000274339, 0.000281632, 0.000286348", \
                        "0.000260054, 0.00026356, 0.000270114, 0.000277372, 0.00028287", \
                        "0.000258789, 0.000261525, 0.000266319, 0.000272029, 0.00027788", \
                        "0.000280887, 0.000279486, 0.000279345, 0.000280885, 0.000285112" \
                    );
                }
                fall_power (energy_template) {
                    index_1 ("100, 400, 1500, 5000, 15000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.000574729, 0.000579688, 0.000584313, 0.000594335, 0.000601149", \
                        "0.000572583, 0.000577881, 0.000583467, 0.000589041, 0.000592302", \
                        "0.000567505, 0.000571578, 0.000576381, 0.000581193, 0.00058219", \
                        "0.000560007, 0.000563233, 0.000567946, 0.000572838, 0.000578882", \
                        "0.000574858, 0.000575744, 0.000578029, 0.000581476, 0.000586062" \
                    );
                }
            }
        }
    }
    cell (rrsrc__conb_1) {
        area : 3.7536;
        cell_leakage_power : 1.30104e-09;
        leakage_power () { value : 1.30104e-09; }
        pg_pin (VGND) { pg_type : primary_ground; voltage_name : VGND; }
        pg_pin (VNB) { pg_type : pwell; voltage_name : VNB; physical_connection : device_layer; }
        pg_pin (VPB) { pg_type : nwell; voltage_name : VPB; physical_connection : device_layer; }
        pg_pin (VPWR) { pg_type : primary_power; voltage_name : VPWR; }
        pin (HI) {
            direction : output;
            function : "1";
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            max_capacitance : 0.04;
        }
        pin (LO) {
            direction : output;
            function : "0";
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            max_capacitance : 0.04;
        }
    }
    cell (rrsrc__tap_1) {
        area : 1.2512;
        cell_leakage_power : 0;
        pg_pin (VGND) { pg_type : primary_ground; voltage_name : VGND; }
        pg_pin (VPWR) { pg_type : primary_power; voltage_name : VPWR; }
    }
    cell (rrsrc__fill_1) {
        area : 1.2512;
        cell_leakage_power : 0;
        pg_pin (VGND) { pg_type : primary_ground; voltage_name : VGND; }
        pg_pin (VNB) { pg_type : pwell; voltage_name : VNB; physical_connection : device_layer; }
        pg_pin (VPB) { pg_type : nwell; voltage_name : VPB; physical_connection : device_layer; }
        pg_pin (VPWR) { pg_type : primary_power; voltage_name : VPWR; }
    }
}
