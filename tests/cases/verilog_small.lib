/* Two-input NAND of the typical corner */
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
    cell (rrsrc__nand2_1) {
        area : 8.7584;
        cell_leakage_power : 0.00458784;
        leakage_power () { when : "!A&!B"; value : 0.000222223; }
        leakage_power () { when : "!A&B"; value : 0.000597472; }
        leakage_power () { when : "A&!B"; value : 0.000567184; }
        leakage_power () { when : "A&B"; value : 0.0169645; }
        pg_pin (VGND) { pg_type : primary_ground; voltage_name : VGND; }
        pg_pin (VNB) { pg_type : pwell; voltage_name : VNB; physical_connection : device_layer; }
        pg_pin (VPB) { pg_type : nwell; voltage_name : VPB; physical_connection : device_layer; }
        pg_pin (VPWR) { pg_type : primary_power; voltage_name : VPWR; }
        pin (A) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.00499285;
            rise_capacitance : 0.00499305;
            fall_capacitance : 0.00499265;
        }
        pin (B) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.00490751;
            rise_capacitance : 0.00491817;
            fall_capacitance : 0.00489684;
        }
        pin (Y) {
            direction : output;
            function : "!(A&B)";
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            max_capacitance : 0.04;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_fall (delay_template) {
                    index_1 ("0.01, 0.05, 0.2, 0.8, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.0616143, 0.0819755, 0.133787, 0.248259, 0.565265", \
                        "0.0694983, 0.0910166, 0.144245, 0.259638, 0.577148", \
                        "0.0955112, 0.127922, 0.188528, 0.305511, 0.624147", \
                        "0.078318, 0.149468, 0.278551, 0.467785, 0.81519", \
                        "-0.160814, -0.0239239, 0.22837, 0.606367, 1.2726" \
                    );
                }
                fall_transition (delay_template) {
                    index_1 ("0.01, 0.05, 0.2, 0.8, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.0372031, 0.0637365, 0.134119, 0.292174, 0.730984", \
                        "0.0371959, 0.0637357, 0.134122, 0.292174, 0.730983", \
                        "0.0514062, 0.0798261, 0.139125, 0.292171, 0.730978", \
                        "0.111671, 0.160182, 0.24742, 0.391464, 0.755914", \
                        "0.288921, 0.38464, 0.545216, 0.778081, 1.22105" \
                    );
                }
                cell_rise (delay_template) {
                    index_1 ("0.01, 0.05, 0.2, 0.8, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.122291, 0.207687, 0.371404, 0.705347, 1.62391", \
                        "0.133657, 0.206652, 0.374788, 0.717369, 1.64068", \
                        "0.191296, 0.252249, 0.412487, 0.759897, 1.69224", \
                        "0.36203, 0.46481, 0.656814, 0.990164, 1.91764", \
                        "0.830155, 0.994144, 1.31926, 1.84872, 2.84823" \
                    );
                }
                rise_transition (delay_template) {
                    index_1 ("0.01, 0.05, 0.2, 0.8, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.0998619, 0.179246, 0.3908, 0.866564, 2.1879", \
                        "0.0998625, 0.179249, 0.390804, 0.866566, 2.18794", \
                        "0.103766, 0.179261, 0.39081, 0.866569, 2.18794", \
                        "0.191761, 0.283949, 0.444907, 0.870258, 2.18794", \
                        "0.316858, 0.462927, 0.760915, 1.22676, 2.30293" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                fall_power (energy_template) {
                    index_1 ("0.01, 0.05, 0.2, 0.8, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "-0.0044049, -0.00426181, -0.00415866, -0.0041325, -0.00411834", \
                        "-0.00495929, -0.00465637, -0.00435549, -0.00420337, -0.00412112", \
                        "-0.00568386, -0.00532304, -0.00482287, -0.00446045, -0.004241", \
                        "-0.00519461, -0.00519051, -0.00502413, -0.00471186, -0.0043912", \
                        "0.000140743, -0.000377698, -0.00123044, -0.00212466, -0.00290532" \
                    );
                }
                rise_power (energy_template) {
                    index_1 ("0.01, 0.05, 0.2, 0.8, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.0118304, 0.0132298, 0.0139955, 0.0141595, 0.0142455", \
                        "0.0116138, 0.0124355, 0.0134093, 0.0139689, 0.0142135", \
                        "0.0114604, 0.0117356, 0.0123575, 0.0131484, 0.0138198", \
                        "0.0127133, 0.0126221, 0.0125381, 0.0126309, 0.013094", \
                        "0.0185119, 0.0181439, 0.0174691, 0.0165227, 0.0152603" \
                    );
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_fall (delay_template) {
                    index_1 ("0.01, 0.05, 0.2, 0.8, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.0733573, 0.0939027, 0.145732, 0.260128, 0.577083", \
                        "0.0827905, 0.104386, 0.157529, 0.272777, 0.590222", \
                        "0.100803, 0.128326, 0.187302, 0.304277, 0.622852", \
                        "0.0857876, 0.14049, 0.243126, 0.403431, 0.745311", \
                        "-0.168946, -0.0583101, 0.153118, 0.469802, 1.02584" \
                    );
                }
                fall_transition (delay_template) {
                    index_1 ("0.01, 0.05, 0.2, 0.8, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.0372109, 0.0637388, 0.134122, 0.29217, 0.73098", \
                        "0.0372329, 0.0637413, 0.134123, 0.292174, 0.730983", \
                        "0.0512755, 0.0751724, 0.138405, 0.292231, 0.730983", \
                        "0.126546, 0.15594, 0.223137, 0.360642, 0.751903", \
                        "0.354847, 0.402061, 0.506231, 0.686689, 1.08569" \
                    );
                }
                cell_rise (delay_template) {
                    index_1 ("0.01, 0.05, 0.2, 0.8, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.232302, 0.28968, 0.438513, 0.769932, 1.68732", \
                        "0.231148, 0.291707, 0.444711, 0.778993, 1.69836", \
                        "0.277945, 0.337349, 0.49164, 0.829746, 1.75339", \
                        "0.506885, 0.580845, 0.738809, 1.06932, 1.98973", \
                        "1.08236, 1.20488, 1.481, 1.96324, 2.92914" \
                    );
                }
                rise_transition (delay_template) {
                    index_1 ("0.01, 0.05, 0.2, 0.8, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.181463, 0.261491, 0.474047, 0.951079, 2.27411", \
                        "0.181466, 0.261493, 0.47405, 0.951076, 2.27411", \
                        "0.181461, 0.261495, 0.474056, 0.951082, 2.27411", \
                        "0.272406, 0.335607, 0.508351, 0.951692, 2.27411", \
                        "0.44165, 0.569357, 0.840501, 1.27887, 2.37568" \
                    );
                }
            }
            internal_power () {
                related_pin : "B";
                fall_power (energy_template) {
                    index_1 ("0.01, 0.05, 0.2, 0.8, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "-0.00443883, -0.00426759, -0.00415508, -0.00415126, -0.00412632", \
                        "-0.00494158, -0.00462645, -0.0043328, -0.0041977, -0.00412529", \
                        "-0.00574987, -0.00534795, -0.00482267, -0.00445506, -0.00424611", \
                        "-0.00552106, -0.00541182, -0.00512882, -0.00474385, -0.00439629", \
                        "-0.000517977, -0.000923691, -0.0015735, -0.00224753, -0.0028627" \
                    );
                }
                rise_power (energy_template) {
                    index_1 ("0.01, 0.05, 0.2, 0.8, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.0181931, 0.0182471, 0.01829, 0.0183272, 0.0183697", \
                        "0.0174038, 0.017604, 0.0178375, 0.0180016, 0.018075", \
                        "0.0167706, 0.0169211, 0.0172191, 0.0175622, 0.0178412", \
                        "0.017638, 0.0175737, 0.017489, 0.0174798, 0.0176209", \
                        "0.023286, 0.0230072, 0.0224164, 0.0215079, 0.0201918" \
                    );
                }
            }
        }
    }
}
