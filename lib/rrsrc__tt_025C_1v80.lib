/* Written by char/liberty.tcl from ngspice runs on the netlists of signoff extract. */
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
                cell_fall (delay_template) {
                    index_1 ("0.01, 0.05, 0.2, 0.8, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.0545114, 0.0740037, 0.118201, 0.21577, 0.485965", \
                        "0.0672415, 0.0861901, 0.131813, 0.230186, 0.500854", \
                        "0.102366, 0.132804, 0.186206, 0.286179, 0.557909", \
                        "0.113274, 0.186063, 0.311024, 0.485376, 0.787705", \
                        "-0.0434127, 0.105853, 0.367757, 0.742701, 1.37317" \
                    );
                }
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
    cell (rrsrc__nor2_1) {
        area : 8.7584;
        cell_leakage_power : 0.00473425;
        leakage_power () { when : "!A&!B"; value : 0.000434327; }
        leakage_power () { when : "!A&B"; value : 0.00848223; }
        leakage_power () { when : "A&!B"; value : 0.00760646; }
        leakage_power () { when : "A&B"; value : 0.002414; }
        pg_pin (VGND) { pg_type : primary_ground; voltage_name : VGND; }
        pg_pin (VNB) { pg_type : pwell; voltage_name : VNB; physical_connection : device_layer; }
        pg_pin (VPB) { pg_type : nwell; voltage_name : VPB; physical_connection : device_layer; }
        pg_pin (VPWR) { pg_type : primary_power; voltage_name : VPWR; }
        pin (A) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.00590989;
            rise_capacitance : 0.00596211;
            fall_capacitance : 0.00585767;
        }
        pin (B) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.00616617;
            rise_capacitance : 0.00621839;
            fall_capacitance : 0.00611394;
        }
        pin (Y) {
            direction : output;
            function : "!(A|B)";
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
                        "0.0716545, 0.095491, 0.147734, 0.251997, 0.527253", \
                        "0.0865053, 0.109371, 0.160872, 0.264856, 0.540176", \
                        "0.14518, 0.167823, 0.216501, 0.319949, 0.595414", \
                        "0.242474, 0.28969, 0.384941, 0.535529, 0.825318", \
                        "0.230312, 0.327911, 0.531429, 0.857815, 1.44516" \
                    );
                }
                fall_transition (delay_template) {
                    index_1 ("0.01, 0.05, 0.2, 0.8, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.0705036, 0.0933836, 0.152055, 0.283824, 0.653103", \
                        "0.0670089, 0.0902765, 0.150172, 0.283209, 0.65306", \
                        "0.0766445, 0.0943172, 0.148861, 0.282156, 0.653005", \
                        "0.158076, 0.191355, 0.257687, 0.36738, 0.673079", \
                        "0.382831, 0.452284, 0.582086, 0.779532, 1.14656" \
                    );
                }
                cell_rise (delay_template) {
                    index_1 ("0.01, 0.05, 0.2, 0.8, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.373034, 0.533509, 0.865246, 1.53658, 3.38634", \
                        "0.376856, 0.528249, 0.856369, 1.54042, 3.39789", \
                        "0.412334, 0.542284, 0.868031, 1.56588, 3.44047", \
                        "0.531339, 0.679978, 0.996914, 1.68352, 3.56499", \
                        "0.906363, 1.09686, 1.50972, 2.27268, 4.11273" \
                    );
                }
                rise_transition (delay_template) {
                    index_1 ("0.01, 0.05, 0.2, 0.8, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.300573, 0.453565, 0.876266, 1.82622, 4.46104", \
                        "0.295578, 0.453124, 0.876233, 1.82612, 4.46096", \
                        "0.295463, 0.452875, 0.875766, 1.82565, 4.46064", \
                        "0.382036, 0.505347, 0.886592, 1.82416, 4.45968", \
                        "0.623828, 0.781238, 1.17991, 1.99805, 4.47721" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                fall_power (energy_template) {
                    index_1 ("0.01, 0.05, 0.2, 0.8, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "-0.00257106, -0.00256963, -0.00257523, -0.00254945, -0.002579", \
                        "-0.00290621, -0.00289899, -0.00288841, -0.00287728, -0.00285741", \
                        "-0.00347438, -0.00342216, -0.00335215, -0.00329533, -0.0032523", \
                        "-0.0038891, -0.00382896, -0.00371294, -0.00358546, -0.00347559", \
                        "-0.00126671, -0.00146987, -0.001818, -0.00220199, -0.00260843" \
                    );
                }
                rise_power (energy_template) {
                    index_1 ("0.01, 0.05, 0.2, 0.8, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.0194855, 0.020363, 0.0208976, 0.0200739, 0.0161955", \
                        "0.0190555, 0.0198623, 0.0203371, 0.019803, 0.0160326", \
                        "0.0184714, 0.0188068, 0.019271, 0.0191171, 0.0158284", \
                        "0.018129, 0.0182367, 0.0184354, 0.0182973, 0.0155997", \
                        "0.02194, 0.0216979, 0.0212457, 0.0205128, 0.0178451" \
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
                        "0.061979, 0.0816991, 0.125917, 0.2235, 0.493674", \
                        "0.0770619, 0.0960329, 0.141576, 0.239999, 0.510712", \
                        "0.121702, 0.148526, 0.198392, 0.29836, 0.570154", \
                        "0.153253, 0.218479, 0.335615, 0.503092, 0.801005", \
                        "-0.00899205, 0.131842, 0.390631, 0.765334, 1.39256" \
                    );
                }
                fall_transition (delay_template) {
                    index_1 ("0.01, 0.05, 0.2, 0.8, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.0324724, 0.0542285, 0.113409, 0.24689, 0.617656", \
                        "0.0321594, 0.0540738, 0.113379, 0.246887, 0.617655", \
                        "0.0468543, 0.0647215, 0.115807, 0.246885, 0.617662", \
                        "0.103114, 0.144359, 0.219578, 0.338365, 0.639766", \
                        "0.272956, 0.364088, 0.516188, 0.729296, 1.11056" \
                    );
                }
                cell_rise (delay_template) {
                    index_1 ("0.01, 0.05, 0.2, 0.8, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.293397, 0.45351, 0.790969, 1.4638, 3.31422", \
                        "0.285241, 0.435178, 0.771, 1.45982, 3.31946", \
                        "0.302166, 0.432072, 0.762632, 1.46673, 3.34634", \
                        "0.49424, 0.641145, 0.946279, 1.62662, 3.50556", \
                        "0.980801, 1.20756, 1.67953, 2.46589, 4.28856" \
                    );
                }
                rise_transition (delay_template) {
                    index_1 ("0.01, 0.05, 0.2, 0.8, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.300331, 0.453674, 0.876571, 1.82637, 4.46104", \
                        "0.294957, 0.453513, 0.87666, 1.82629, 4.46097", \
                        "0.292367, 0.452409, 0.876139, 1.82584, 4.46065", \
                        "0.378198, 0.499096, 0.878499, 1.82388, 4.45954", \
                        "0.466345, 0.707786, 1.20654, 2.00545, 4.45985" \
                    );
                }
            }
            internal_power () {
                related_pin : "B";
                fall_power (energy_template) {
                    index_1 ("0.01, 0.05, 0.2, 0.8, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "-0.00459095, -0.00415077, -0.00403422, -0.0040079, -0.00404103", \
                        "-0.0046206, -0.0042577, -0.00393061, -0.00377248, -0.00369462", \
                        "-0.00511627, -0.00466803, -0.00408711, -0.00368725, -0.00345074", \
                        "-0.00531492, -0.0050748, -0.00456854, -0.00399678, -0.00352803", \
                        "-0.0024716, -0.00269767, -0.00297294, -0.00308501, -0.00300925" \
                    );
                }
                rise_power (energy_template) {
                    index_1 ("0.01, 0.05, 0.2, 0.8, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.013966, 0.0148352, 0.0155178, 0.0147454, 0.0109407", \
                        "0.0133643, 0.0141485, 0.0148192, 0.0144412, 0.0108136", \
                        "0.0126353, 0.0129917, 0.013588, 0.0136395, 0.0105629", \
                        "0.0131481, 0.0131535, 0.0131906, 0.0129458, 0.0102627", \
                        "0.016983, 0.0167488, 0.0163008, 0.0154983, 0.0125557" \
                    );
                }
            }
        }
    }
    cell (rrsrc__tap_1) {
        area : 1.2512;
        cell_leakage_power : 0;
        pg_pin (VGND) { pg_type : primary_ground; voltage_name : VGND; }
        pg_pin (VNB) { pg_type : pwell; voltage_name : VNB; physical_connection : device_layer; }
        pg_pin (VPB) { pg_type : nwell; voltage_name : VPB; physical_connection : device_layer; }
        pg_pin (VPWR) { pg_type : primary_power; voltage_name : VPWR; }
    }
}
