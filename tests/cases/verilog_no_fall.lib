library (rrsrc__tt_025C_1v80) {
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
    nom_voltage : 1.80;
    default_max_transition : 3;
    default_cell_leakage_power : 0;
    default_leakage_power_density : 0;
    default_inout_pin_cap : 0;
    default_input_pin_cap : 0;
    default_output_pin_cap : 0;
    default_fanout_load : 1;
    voltage_map (VPWR, 1.80);
    voltage_map (VPB, 1.80);
    voltage_map (VGND, 0);
    voltage_map (VNB, 0);
    operating_conditions (tt_025C_1v80) {
        process : 1;
        temperature : 25;
        voltage : 1.80;
    }
    default_operating_conditions : tt_025C_1v80;
    lu_table_template (delay_template) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
    }
    power_lut_template (energy_template) {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
    }
    cell (rrsrc__inv_1) {
        area : 5.0048;
        cell_leakage_power : 0.00435013;
        leakage_power () { when : "!A"; value : 0.000217892; }
        leakage_power () { when : "A"; value : 0.00848237; }
        pg_pin (VGND) { pg_type : primary_ground; voltage_name : VGND; }
        pg_pin (VNB) { pg_type : pwell; voltage_name : VNB; physical_connection : device_layer; }
        pg_pin (VPB) { pg_type : nwell; voltage_name : VPB; physical_connection : device_layer; }
        pg_pin (VPWR) { pg_type : primary_power; voltage_name : VPWR; }
        pin (A) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.00590625;
            rise_capacitance : 0.00595794;
            fall_capacitance : 0.00585456;
        }
        pin (Y) {
            direction : output;
            function : "!A";
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            max_capacitance : 0.04;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                fall_transition (delay_template) {
                    index_1 ("0.01, 0.05, 0.2, 0.8, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.0261088, 0.0485015, 0.107941, 0.241471, 0.612249", \
                        "0.0261323, 0.0485057, 0.107944, 0.241473, 0.612251", \
                        "0.0410546, 0.0647676, 0.112831, 0.241482, 0.612251", \
                        "0.0970258, 0.144601, 0.223247, 0.342143, 0.638003", \
                        "0.26477, 0.364005, 0.520516, 0.735359, 1.11622" \
                    );
                }
                cell_rise (delay_template) {
                    index_1 ("0.01, 0.05, 0.2, 0.8, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.121978, 0.212658, 0.376479, 0.710646, 1.62978", \
                        "0.132626, 0.207826, 0.376517, 0.719092, 1.64291", \
                        "0.186096, 0.248922, 0.411623, 0.760492, 1.69358", \
                        "0.342839, 0.451799, 0.649774, 0.986642, 1.91711", \
                        "0.731273, 0.913709, 1.26364, 1.81503, 2.83108" \
                    );
                }
                rise_transition (delay_template) {
                    index_1 ("0.01, 0.05, 0.2, 0.8, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.0919319, 0.170658, 0.381983, 0.857838, 2.17909", \
                        "0.0918302, 0.17064, 0.381947, 0.8577, 2.179", \
                        "0.0935332, 0.169149, 0.381121, 0.857126, 2.17863", \
                        "0.17427, 0.270314, 0.433811, 0.859277, 2.17772", \
                        "0.2984, 0.460592, 0.769873, 1.2339, 2.29685" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                fall_power (energy_template) {
                    index_1 ("0.01, 0.05, 0.2, 0.8, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "-0.00489562, -0.00443378, -0.00432373, -0.00430897, -0.00428923", \
                        "-0.00526084, -0.00486754, -0.00452641, -0.00437282, -0.00429384", \
                        "-0.00609178, -0.00564325, -0.00505281, -0.00465178, -0.00441962", \
                        "-0.00591803, -0.0058286, -0.00552445, -0.00508026, -0.00465755", \
                        "-0.00167262, -0.00212048, -0.00278996, -0.00339999, -0.00380656" \
                    );
                }
                rise_power (energy_template) {
                    index_1 ("0.01, 0.05, 0.2, 0.8, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.0119463, 0.0135184, 0.0142231, 0.0143595, 0.0144426", \
                        "0.0116964, 0.0125458, 0.0134809, 0.0140013, 0.0142416", \
                        "0.0112325, 0.0115792, 0.0122855, 0.0131171, 0.0138018", \
                        "0.0121629, 0.0121156, 0.0121304, 0.0123611, 0.012967", \
                        "0.01701, 0.0166869, 0.0160914, 0.0152933, 0.0143423" \
                    );
                }
            }
        }
    }
}
