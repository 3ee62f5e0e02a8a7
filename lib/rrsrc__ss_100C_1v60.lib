/* Written by char/liberty.tcl from ngspice runs on the netlists of signoff extract. */
library (rrsrc__ss_100C_1v60) {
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
    nom_temperature : 100;
    nom_voltage : 1.60;
    default_max_transition : 4;
    default_cell_leakage_power : 0;
    default_leakage_power_density : 0;
    default_inout_pin_cap : 0;
    default_input_pin_cap : 0;
    default_output_pin_cap : 0;
    default_fanout_load : 1;
    voltage_map (VPWR, 1.60);
    voltage_map (VPB, 1.60);
    voltage_map (VGND, 0);
    voltage_map (VNB, 0);
    operating_conditions (ss_100C_1v60) {
        process : 1;
        temperature : 100;
        voltage : 1.60;
    }
    default_operating_conditions : ss_100C_1v60;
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
        cell_leakage_power : 0.0245586;
        leakage_power () { when : "!A"; value : 0.00598619; }
        leakage_power () { when : "A"; value : 0.043131; }
        pg_pin (VGND) { pg_type : primary_ground; voltage_name : VGND; }
        pg_pin (VNB) { pg_type : pwell; voltage_name : VNB; physical_connection : device_layer; }
        pg_pin (VPB) { pg_type : nwell; voltage_name : VPB; physical_connection : device_layer; }
        pg_pin (VPWR) { pg_type : primary_power; voltage_name : VPWR; }
        pin (A) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.0057188;
            rise_capacitance : 0.00577008;
            fall_capacitance : 0.00566753;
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
                    index_1 ("0.01, 0.06, 0.25, 1, 4");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.0878993, 0.121253, 0.196284, 0.362253, 0.822497", \
                        "0.105473, 0.137494, 0.214573, 0.381689, 0.842366", \
                        "0.164379, 0.206662, 0.287464, 0.457231, 0.919555", \
                        "0.23149, 0.333913, 0.509682, 0.753115, 1.2254", \
                        "0.152328, 0.377854, 0.770866, 1.32767, 2.25378" \
                    );
                }
                fall_transition (delay_template) {
                    index_1 ("0.01, 0.06, 0.25, 1, 4");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.0456168, 0.0838033, 0.185186, 0.412932, 1.04531", \
                        "0.0456254, 0.0838078, 0.185191, 0.412932, 1.04531", \
                        "0.0641717, 0.0927095, 0.185572, 0.412932, 1.04532", \
                        "0.139005, 0.205631, 0.319377, 0.493399, 1.05014", \
                        "0.38967, 0.531086, 0.759391, 1.07927, 1.64719" \
                    );
                }
                cell_rise (delay_template) {
                    index_1 ("0.01, 0.06, 0.25, 1, 4");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.183664, 0.328202, 0.580327, 1.10166, 2.53991", \
                        "0.208317, 0.328023, 0.586174, 1.11709, 2.55994", \
                        "0.270326, 0.372332, 0.62958, 1.17281, 2.62752", \
                        "0.487932, 0.644261, 0.92021, 1.45089, 2.91055", \
                        "0.968435, 1.25313, 1.79581, 2.62387, 4.15037" \
                    );
                }
                rise_transition (delay_template) {
                    index_1 ("0.01, 0.06, 0.25, 1, 4");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.144113, 0.266322, 0.594339, 1.33238, 3.38138", \
                        "0.144012, 0.266291, 0.594105, 1.33204, 3.38122", \
                        "0.14049, 0.264219, 0.592792, 1.33098, 3.38054", \
                        "0.260932, 0.386712, 0.631546, 1.3288, 3.37906", \
                        "0.464857, 0.714797, 1.16993, 1.81046, 3.48129" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                fall_power (energy_template) {
                    index_1 ("0.01, 0.06, 0.25, 1, 4");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "-0.00370663, -0.00328265, -0.00325949, -0.00321976, -0.00322827", \
                        "-0.00387199, -0.00357652, -0.00335096, -0.00325514, -0.00320693", \
                        "-0.00455222, -0.00418055, -0.00372685, -0.00344374, -0.00329089", \
                        "-0.00478242, -0.00462438, -0.00426745, -0.0038467, -0.00349609", \
                        "-0.00257764, -0.00283122, -0.00315952, -0.00336361, -0.00336027" \
                    );
                }
                rise_power (energy_template) {
                    index_1 ("0.01, 0.06, 0.25, 1, 4");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.00921867, 0.0105018, 0.010982, 0.011062, 0.0111675", \
                        "0.00930291, 0.0100153, 0.0106118, 0.0108981, 0.0110503", \
                        "0.0088356, 0.00918057, 0.00978377, 0.0103722, 0.0108079", \
                        "0.0091585, 0.00918209, 0.00931556, 0.009652, 0.0102316", \
                        "0.0118723, 0.0116625, 0.0112952, 0.0108601, 0.0104863" \
                    );
                }
            }
        }
    }
    cell (rrsrc__nand2_1) {
        area : 8.7584;
        cell_leakage_power : 0.0290091;
        leakage_power () { when : "!A&!B"; value : 0.00613976; }
        leakage_power () { when : "!A&B"; value : 0.011752; }
        leakage_power () { when : "A&!B"; value : 0.0122848; }
        leakage_power () { when : "A&B"; value : 0.08586; }
        pg_pin (VGND) { pg_type : primary_ground; voltage_name : VGND; }
        pg_pin (VNB) { pg_type : pwell; voltage_name : VNB; physical_connection : device_layer; }
        pg_pin (VPB) { pg_type : nwell; voltage_name : VPB; physical_connection : device_layer; }
        pg_pin (VPWR) { pg_type : primary_power; voltage_name : VPWR; }
        pin (A) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.00483661;
            rise_capacitance : 0.00483703;
            fall_capacitance : 0.00483619;
        }
        pin (B) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.00475066;
            rise_capacitance : 0.00475974;
            fall_capacitance : 0.00474157;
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
                    index_1 ("0.01, 0.06, 0.25, 1, 4");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.101606, 0.136483, 0.22472, 0.420138, 0.961851", \
                        "0.110982, 0.14741, 0.23775, 0.434514, 0.976811", \
                        "0.155311, 0.201856, 0.295747, 0.495234, 1.03934", \
                        "0.178169, 0.279748, 0.464332, 0.736132, 1.29012", \
                        "-0.0353161, 0.170492, 0.549075, 1.11372, 2.10679" \
                    );
                }
                fall_transition (delay_template) {
                    index_1 ("0.01, 0.06, 0.25, 1, 4");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.0647964, 0.110118, 0.230362, 0.500377, 1.25004", \
                        "0.0647798, 0.110116, 0.230359, 0.500378, 1.25005", \
                        "0.0843551, 0.119705, 0.230719, 0.50038, 1.25004", \
                        "0.160662, 0.230235, 0.362147, 0.582781, 1.2552", \
                        "0.423853, 0.56114, 0.797342, 1.15044, 1.83896" \
                    );
                }
                cell_rise (delay_template) {
                    index_1 ("0.01, 0.06, 0.25, 1, 4");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.190475, 0.327286, 0.57548, 1.09556, 2.53116", \
                        "0.211987, 0.327393, 0.585302, 1.11568, 2.55718", \
                        "0.278787, 0.377356, 0.631032, 1.17264, 2.62621", \
                        "0.511631, 0.659762, 0.927867, 1.45419, 2.91017", \
                        "1.10748, 1.36234, 1.86685, 2.66361, 4.1696" \
                    );
                }
                rise_transition (delay_template) {
                    index_1 ("0.01, 0.06, 0.25, 1, 4");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.156243, 0.279326, 0.607295, 1.34506, 3.39419", \
                        "0.156242, 0.279326, 0.607329, 1.34512, 3.39435", \
                        "0.156245, 0.27933, 0.607329, 1.34512, 3.39435", \
                        "0.288885, 0.403223, 0.64988, 1.34512, 3.39435", \
                        "0.490638, 0.718297, 1.16086, 1.80583, 3.49515" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                fall_power (energy_template) {
                    index_1 ("0.01, 0.06, 0.25, 1, 4");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "-0.00328967, -0.00313877, -0.00311388, -0.00307393, -0.00308403", \
                        "-0.00362919, -0.00341007, -0.00320953, -0.00311093, -0.0030604", \
                        "-0.00423978, -0.00393967, -0.00355389, -0.00329223, -0.00314249", \
                        "-0.00426881, -0.00418214, -0.0039306, -0.00359876, -0.00330559", \
                        "-0.00125652, -0.00157953, -0.00207035, -0.00250271, -0.00277013" \
                    );
                }
                rise_power (energy_template) {
                    index_1 ("0.01, 0.06, 0.25, 1, 4");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.0092097, 0.0103765, 0.0108202, 0.0109075, 0.0109788", \
                        "0.00922067, 0.00989836, 0.0105464, 0.0108561, 0.0110047", \
                        "0.00894693, 0.00923664, 0.00979233, 0.010371, 0.0108016", \
                        "0.00952063, 0.00949946, 0.0095436, 0.00977328, 0.0102655", \
                        "0.0129229, 0.0126743, 0.0122279, 0.0116471, 0.011009" \
                    );
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_fall (delay_template) {
                    index_1 ("0.01, 0.06, 0.25, 1, 4");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.12049, 0.155769, 0.244013, 0.439318, 0.980928", \
                        "0.134436, 0.171093, 0.261248, 0.45771, 0.99991", \
                        "0.169412, 0.212546, 0.306568, 0.505883, 1.0498", \
                        "0.192798, 0.270404, 0.419181, 0.665906, 1.22283", \
                        "-0.0412706, 0.127481, 0.444472, 0.914959, 1.75903" \
                    );
                }
                fall_transition (delay_template) {
                    index_1 ("0.01, 0.06, 0.25, 1, 4");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.0648086, 0.110121, 0.230362, 0.500374, 1.25", \
                        "0.0648156, 0.110115, 0.230362, 0.500377, 1.25005", \
                        "0.078338, 0.117119, 0.231165, 0.50038, 1.25004", \
                        "0.171935, 0.218257, 0.329525, 0.561093, 1.25925", \
                        "0.500471, 0.571643, 0.731127, 1.01652, 1.68048" \
                    );
                }
                cell_rise (delay_template) {
                    index_1 ("0.01, 0.06, 0.25, 1, 4");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.364526, 0.453699, 0.686333, 1.20471, 2.64135", \
                        "0.362676, 0.455736, 0.692811, 1.21417, 2.65168", \
                        "0.416633, 0.510498, 0.752069, 1.27964, 2.72265", \
                        "0.71653, 0.821465, 1.05476, 1.57649, 3.02036", \
                        "1.49028, 1.6822, 2.10721, 2.82903, 4.2947" \
                    );
                }
                rise_transition (delay_template) {
                    index_1 ("0.01, 0.06, 0.25, 1, 4");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.278158, 0.402474, 0.732487, 1.47274, 3.52515", \
                        "0.278158, 0.402474, 0.732456, 1.47269, 3.52513", \
                        "0.278157, 0.402471, 0.732455, 1.47269, 3.52511", \
                        "0.377522, 0.470878, 0.753118, 1.47269, 3.52512", \
                        "0.678556, 0.872235, 1.26734, 1.88005, 3.6102" \
                    );
                }
            }
            internal_power () {
                related_pin : "B";
                fall_power (energy_template) {
                    index_1 ("0.01, 0.06, 0.25, 1, 4");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "-0.00331699, -0.00313768, -0.00311604, -0.00307915, -0.00309166", \
                        "-0.00361701, -0.003381, -0.00318884, -0.00310797, -0.00306442", \
                        "-0.00425197, -0.00393271, -0.00353733, -0.00328279, -0.0031427", \
                        "-0.00447046, -0.00430939, -0.00398243, -0.00361285, -0.0033093", \
                        "-0.00182559, -0.00204768, -0.00236764, -0.00263146, -0.00278044" \
                    );
                }
                rise_power (energy_template) {
                    index_1 ("0.01, 0.06, 0.25, 1, 4");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.0142807, 0.0142914, 0.0143418, 0.0143814, 0.0144922", \
                        "0.0137492, 0.0138641, 0.0139922, 0.0140827, 0.0141533", \
                        "0.0131893, 0.0133252, 0.0135581, 0.0137969, 0.0139954", \
                        "0.0134445, 0.0134348, 0.0134538, 0.0135585, 0.0137796", \
                        "0.0166585, 0.0164738, 0.0160944, 0.0155506, 0.0148704" \
                    );
                }
            }
        }
    }
    cell (rrsrc__nor2_1) {
        area : 8.7584;
        cell_leakage_power : 0.0268064;
        leakage_power () { when : "!A&!B"; value : 0.00972662; }
        leakage_power () { when : "!A&B"; value : 0.0431238; }
        leakage_power () { when : "A&!B"; value : 0.0394261; }
        leakage_power () { when : "A&B"; value : 0.0149491; }
        pg_pin (VGND) { pg_type : primary_ground; voltage_name : VGND; }
        pg_pin (VNB) { pg_type : pwell; voltage_name : VNB; physical_connection : device_layer; }
        pg_pin (VPB) { pg_type : nwell; voltage_name : VPB; physical_connection : device_layer; }
        pg_pin (VPWR) { pg_type : primary_power; voltage_name : VPWR; }
        pin (A) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.00572269;
            rise_capacitance : 0.00577452;
            fall_capacitance : 0.00567086;
        }
        pin (B) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.00597923;
            rise_capacitance : 0.00603164;
            fall_capacitance : 0.00592683;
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
                    index_1 ("0.01, 0.06, 0.25, 1, 4");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.123407, 0.161324, 0.247933, 0.424207, 0.892645", \
                        "0.141803, 0.179101, 0.265127, 0.441225, 0.909554", \
                        "0.220529, 0.254576, 0.338934, 0.514886, 0.983491", \
                        "0.410577, 0.476969, 0.610359, 0.820502, 1.28916", \
                        "0.571947, 0.718029, 1.01994, 1.50012, 2.35844" \
                    );
                }
                fall_transition (delay_template) {
                    index_1 ("0.01, 0.06, 0.25, 1, 4");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.116206, 0.15462, 0.255187, 0.48065, 1.10999", \
                        "0.112204, 0.151339, 0.253342, 0.480069, 1.10996", \
                        "0.110564, 0.147144, 0.249857, 0.479146, 1.1099", \
                        "0.217895, 0.266341, 0.363771, 0.537639, 1.11151", \
                        "0.537652, 0.641115, 0.835532, 1.13246, 1.68258" \
                    );
                }
                cell_rise (delay_template) {
                    index_1 ("0.01, 0.06, 0.25, 1, 4");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.59097, 0.845801, 1.34738, 2.4074, 5.33453", \
                        "0.601407, 0.836736, 1.34607, 2.42064, 5.35549", \
                        "0.637369, 0.844955, 1.36124, 2.45948, 5.4162", \
                        "0.80672, 1.0211, 1.51866, 2.61162, 5.58933", \
                        "1.25116, 1.55548, 2.21076, 3.4005, 6.31807" \
                    );
                }
                rise_transition (delay_template) {
                    index_1 ("0.01, 0.06, 0.25, 1, 4");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.459847, 0.703885, 1.36727, 2.85615, 6.98507", \
                        "0.455798, 0.703458, 1.36706, 2.85588, 6.9849", \
                        "0.454548, 0.702594, 1.3661, 2.85494, 6.9843", \
                        "0.535966, 0.742514, 1.36603, 2.8526, 6.98282", \
                        "0.948618, 1.19292, 1.79531, 3.05533, 6.98281" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                fall_power (energy_template) {
                    index_1 ("0.01, 0.06, 0.25, 1, 4");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "-0.00180266, -0.00178258, -0.00181861, -0.00180712, -0.00185707", \
                        "-0.00201431, -0.00201049, -0.00200417, -0.00199366, -0.00198595", \
                        "-0.00242969, -0.00239432, -0.00234846, -0.00231258, -0.00228357", \
                        "-0.00291424, -0.00284459, -0.00272437, -0.00260073, -0.00249802", \
                        "-0.00184011, -0.00192797, -0.00205921, -0.0021697, -0.00225457" \
                    );
                }
                rise_power (energy_template) {
                    index_1 ("0.01, 0.06, 0.25, 1, 4");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.0150577, 0.0157785, 0.0161066, 0.0160037, 0.0152456", \
                        "0.0148238, 0.0154279, 0.0158141, 0.0158661, 0.0151083", \
                        "0.0143027, 0.0146065, 0.0150789, 0.0154117, 0.0149278", \
                        "0.0138586, 0.0139983, 0.0142768, 0.0146039, 0.0144487", \
                        "0.0157594, 0.0156122, 0.0153715, 0.0151022, 0.0145412" \
                    );
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_fall (delay_template) {
                    index_1 ("0.01, 0.06, 0.25, 1, 4");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.100453, 0.133723, 0.208789, 0.374765, 0.834991", \
                        "0.120814, 0.153114, 0.230136, 0.397332, 0.858066", \
                        "0.19026, 0.226756, 0.307013, 0.476859, 0.939317", \
                        "0.288751, 0.380226, 0.544061, 0.777386, 1.24721", \
                        "0.218954, 0.430013, 0.815007, 1.36722, 2.28399" \
                    );
                }
                fall_transition (delay_template) {
                    index_1 ("0.01, 0.06, 0.25, 1, 4");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.0558276, 0.0934741, 0.194626, 0.422289, 1.05465", \
                        "0.0555888, 0.0933599, 0.194583, 0.422279, 1.05464", \
                        "0.0661503, 0.0971252, 0.19461, 0.422271, 1.05465", \
                        "0.147863, 0.205858, 0.314785, 0.490788, 1.05759", \
                        "0.403442, 0.533499, 0.754346, 1.07021, 1.63813" \
                    );
                }
                cell_rise (delay_template) {
                    index_1 ("0.01, 0.06, 0.25, 1, 4");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.467256, 0.726932, 1.23774, 2.29947, 5.22712", \
                        "0.467286, 0.703768, 1.22329, 2.30315, 5.24036", \
                        "0.47178, 0.68208, 1.20769, 2.31516, 5.2781", \
                        "0.71702, 0.921735, 1.40795, 2.49608, 5.47477", \
                        "1.33889, 1.69272, 2.41567, 3.59289, 6.49729" \
                    );
                }
                rise_transition (delay_template) {
                    index_1 ("0.01, 0.06, 0.25, 1, 4");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.458612, 0.704284, 1.36789, 2.85648, 6.98512", \
                        "0.455556, 0.704351, 1.36783, 2.85624, 6.98497", \
                        "0.452948, 0.703198, 1.36693, 2.85533, 6.98436", \
                        "0.530573, 0.733722, 1.36172, 2.85227, 6.98263", \
                        "0.73099, 1.09987, 1.82807, 3.04285, 6.97951" \
                    );
                }
            }
            internal_power () {
                related_pin : "B";
                fall_power (energy_template) {
                    index_1 ("0.01, 0.06, 0.25, 1, 4");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "-0.00350533, -0.00311924, -0.0030591, -0.00307048, -0.00311508", \
                        "-0.00348373, -0.00318132, -0.00296179, -0.00286404, -0.00282031", \
                        "-0.00389052, -0.00351035, -0.00305397, -0.00276759, -0.00260871", \
                        "-0.00427811, -0.00402093, -0.00353579, -0.00304303, -0.00266733", \
                        "-0.00290485, -0.00300874, -0.00307227, -0.00295191, -0.00266215" \
                    );
                }
                rise_power (energy_template) {
                    index_1 ("0.01, 0.06, 0.25, 1, 4");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.0109402, 0.0117214, 0.012138, 0.0120624, 0.0112899", \
                        "0.010678, 0.011299, 0.0117978, 0.0119126, 0.0112095", \
                        "0.0100263, 0.0103649, 0.01094, 0.0113848, 0.0109943", \
                        "0.0100726, 0.0101329, 0.0103131, 0.010598, 0.0104757", \
                        "0.0122254, 0.0120747, 0.0118083, 0.0114636, 0.0107448" \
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
