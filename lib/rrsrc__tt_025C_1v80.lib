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
    default_max_transition : 5;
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
        index_1 ("0.01, 0.05, 0.2, 1, 5");
        index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
    }
    power_lut_template (energy_template) {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.05, 0.2, 1, 5");
        index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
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
            capacitance : 0.00590647;
            rise_capacitance : 0.00595806;
            fall_capacitance : 0.00585489;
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
                    index_1 ("0.01, 0.05, 0.2, 1, 5");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.0545071, 0.0739969, 0.118158, 0.215631, 0.485906", \
                        "0.067262, 0.0861975, 0.131797, 0.230159, 0.500687", \
                        "0.102378, 0.132814, 0.186204, 0.286173, 0.557874", \
                        "0.105015, 0.187905, 0.330624, 0.529848, 0.864527", \
                        "-0.227688, -0.0376156, 0.300469, 0.793415, 1.63456" \
                    );
                }
                fall_transition (delay_template) {
                    index_1 ("0.01, 0.05, 0.2, 1, 5");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.026131, 0.0485068, 0.107959, 0.24149, 0.61228", \
                        "0.0261446, 0.0485271, 0.107951, 0.241493, 0.61227", \
                        "0.0410879, 0.0647844, 0.112863, 0.241504, 0.612285", \
                        "0.114175, 0.168086, 0.255788, 0.385363, 0.669111", \
                        "0.39199, 0.525561, 0.734855, 1.01608, 1.49754" \
                    );
                }
                cell_rise (delay_template) {
                    index_1 ("0.01, 0.05, 0.2, 1, 5");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.121817, 0.212698, 0.376494, 0.710554, 1.62965", \
                        "0.13261, 0.207847, 0.376516, 0.719078, 1.64277", \
                        "0.186069, 0.248879, 0.411595, 0.760456, 1.69355", \
                        "0.382886, 0.502736, 0.722565, 1.06923, 1.9961", \
                        "1.04418, 1.2676, 1.69131, 2.37393, 3.65001" \
                    );
                }
                rise_transition (delay_template) {
                    index_1 ("0.01, 0.05, 0.2, 1, 5");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.0919752, 0.170688, 0.382007, 0.857851, 2.17908", \
                        "0.0918719, 0.170667, 0.381968, 0.857718, 2.17901", \
                        "0.0935611, 0.169148, 0.381128, 0.857129, 2.17864", \
                        "0.188151, 0.294942, 0.472765, 0.874843, 2.17755", \
                        "0.387517, 0.581292, 0.954747, 1.54596, 2.63403" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                fall_power (energy_template) {
                    index_1 ("0.01, 0.05, 0.2, 1, 5");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "-0.00492449, -0.00441488, -0.00436049, -0.00431275, -0.00429445", \
                        "-0.00525397, -0.00486636, -0.00452798, -0.00436355, -0.00429209", \
                        "-0.00609273, -0.00564253, -0.00505319, -0.00464897, -0.00441923", \
                        "-0.00562996, -0.00561981, -0.00544381, -0.00507759, -0.00467276", \
                        "0.00279077, 0.0021184, 0.000957543, -0.000412992, -0.00184973" \
                    );
                }
                rise_power (energy_template) {
                    index_1 ("0.01, 0.05, 0.2, 1, 5");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.0119656, 0.0135331, 0.0142758, 0.0144106, 0.0145127", \
                        "0.0116963, 0.012548, 0.0134845, 0.0139993, 0.0142688", \
                        "0.0112324, 0.0115787, 0.0122863, 0.0131162, 0.013802", \
                        "0.0125705, 0.0124725, 0.0123809, 0.0124533, 0.0128961", \
                        "0.0216176, 0.0211906, 0.0203639, 0.019132, 0.0172747" \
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
            capacitance : 0.00499311;
            rise_capacitance : 0.00499328;
            fall_capacitance : 0.00499293;
        }
        pin (B) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.00490785;
            rise_capacitance : 0.00491831;
            fall_capacitance : 0.00489739;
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
                    index_1 ("0.01, 0.05, 0.2, 1, 5");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.0616329, 0.0819559, 0.133746, 0.248176, 0.565194", \
                        "0.0695197, 0.0910276, 0.144245, 0.25962, 0.577032", \
                        "0.09551, 0.127923, 0.188535, 0.305511, 0.624125", \
                        "0.0621445, 0.141989, 0.287406, 0.500701, 0.879309", \
                        "-0.420955, -0.24834, 0.072502, 0.558781, 1.4247" \
                    );
                }
                fall_transition (delay_template) {
                    index_1 ("0.01, 0.05, 0.2, 1, 5");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.0372194, 0.0637514, 0.134133, 0.292178, 0.73101", \
                        "0.0372131, 0.0637517, 0.134127, 0.29219, 0.731005", \
                        "0.0514159, 0.0798369, 0.139134, 0.292184, 0.731008", \
                        "0.130207, 0.184281, 0.279788, 0.432985, 0.786659", \
                        "0.424045, 0.550663, 0.76106, 1.05791, 1.59567" \
                    );
                }
                cell_rise (delay_template) {
                    index_1 ("0.01, 0.05, 0.2, 1, 5");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.122188, 0.207716, 0.371375, 0.70537, 1.6233", \
                        "0.133656, 0.206654, 0.374782, 0.717344, 1.64057", \
                        "0.191304, 0.252254, 0.412492, 0.759892, 1.69221", \
                        "0.408298, 0.520337, 0.732553, 1.07447, 1.99771", \
                        "1.21818, 1.41859, 1.8077, 2.45174, 3.69099" \
                    );
                }
                rise_transition (delay_template) {
                    index_1 ("0.01, 0.05, 0.2, 1, 5");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.0998641, 0.179283, 0.390825, 0.866573, 2.18791", \
                        "0.0998601, 0.17928, 0.390825, 0.866581, 2.18795", \
                        "0.10378, 0.179282, 0.39083, 0.866583, 2.18795", \
                        "0.205176, 0.307527, 0.482487, 0.885914, 2.18795", \
                        "0.411662, 0.582449, 0.931228, 1.51426, 2.6199" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                fall_power (energy_template) {
                    index_1 ("0.01, 0.05, 0.2, 1, 5");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "-0.00442438, -0.00424775, -0.00419409, -0.0041451, -0.00412941", \
                        "-0.00495934, -0.00465768, -0.00435674, -0.00419655, -0.00411827", \
                        "-0.00568361, -0.00532356, -0.00482384, -0.00445924, -0.00423999", \
                        "-0.00479845, -0.00487861, -0.00484766, -0.00463759, -0.00436373", \
                        "0.00553515, 0.00480325, 0.00346658, 0.00176192, -0.000213009" \
                    );
                }
                rise_power (energy_template) {
                    index_1 ("0.01, 0.05, 0.2, 1, 5");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.0118491, 0.0132437, 0.0140454, 0.0142164, 0.0142925", \
                        "0.0116136, 0.0124367, 0.0134125, 0.0139665, 0.014241", \
                        "0.011461, 0.0117365, 0.0123591, 0.0131492, 0.0138198", \
                        "0.0132067, 0.0130698, 0.0128836, 0.0128098, 0.0130786", \
                        "0.0240114, 0.0235237, 0.0225985, 0.0212192, 0.0190233" \
                    );
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_fall (delay_template) {
                    index_1 ("0.01, 0.05, 0.2, 1, 5");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.0733591, 0.0938755, 0.145682, 0.260025, 0.577109", \
                        "0.0828215, 0.104397, 0.157535, 0.272771, 0.590168", \
                        "0.100817, 0.128332, 0.187311, 0.304279, 0.622856", \
                        "0.0694251, 0.131419, 0.247575, 0.424322, 0.785414", \
                        "-0.44713, -0.308608, -0.036491, 0.379101, 1.10782" \
                    );
                }
                fall_transition (delay_template) {
                    index_1 ("0.01, 0.05, 0.2, 1, 5");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.0372151, 0.0637534, 0.134124, 0.292187, 0.731", \
                        "0.0372475, 0.0637535, 0.134126, 0.292176, 0.73099", \
                        "0.0512973, 0.0751844, 0.138427, 0.292247, 0.731013", \
                        "0.149747, 0.181439, 0.252372, 0.391896, 0.771836", \
                        "0.527225, 0.588048, 0.720153, 0.941185, 1.39398" \
                    );
                }
                cell_rise (delay_template) {
                    index_1 ("0.01, 0.05, 0.2, 1, 5");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.232278, 0.289686, 0.438485, 0.769643, 1.68781", \
                        "0.231118, 0.29167, 0.444692, 0.778978, 1.69819", \
                        "0.277934, 0.33733, 0.491629, 0.829734, 1.75336", \
                        "0.568285, 0.649925, 0.825449, 1.1543, 2.0717", \
                        "1.54134, 1.68628, 2.01383, 2.6034, 3.78706" \
                    );
                }
                rise_transition (delay_template) {
                    index_1 ("0.01, 0.05, 0.2, 1, 5");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.181468, 0.261511, 0.474084, 0.951112, 2.27413", \
                        "0.181468, 0.261497, 0.474063, 0.951091, 2.27412", \
                        "0.18147, 0.261496, 0.474056, 0.951082, 2.27412", \
                        "0.295642, 0.375653, 0.539735, 0.962737, 2.27411", \
                        "0.54561, 0.695497, 1.02345, 1.58121, 2.67879" \
                    );
                }
            }
            internal_power () {
                related_pin : "B";
                fall_power (energy_template) {
                    index_1 ("0.01, 0.05, 0.2, 1, 5");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "-0.00445271, -0.00424332, -0.00418847, -0.00414523, -0.00413697", \
                        "-0.00494194, -0.00462581, -0.00433467, -0.00418739, -0.0041247", \
                        "-0.00574396, -0.00534813, -0.00482305, -0.00445722, -0.00424276", \
                        "-0.00518742, -0.00515165, -0.00498358, -0.00468085, -0.00436866", \
                        "0.00490146, 0.00424671, 0.00307451, 0.00161388, -0.000105935" \
                    );
                }
                rise_power (energy_template) {
                    index_1 ("0.01, 0.05, 0.2, 1, 5");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.0182158, 0.0182587, 0.0183395, 0.0183697, 0.0184667", \
                        "0.0174029, 0.0176029, 0.0178402, 0.0179996, 0.0180995", \
                        "0.0167715, 0.0169212, 0.0172199, 0.0175624, 0.0178412", \
                        "0.0180866, 0.0179879, 0.0178236, 0.0176902, 0.0176929", \
                        "0.0288197, 0.0284527, 0.0276475, 0.0263204, 0.0240885" \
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
            capacitance : 0.00591006;
            rise_capacitance : 0.00596217;
            fall_capacitance : 0.00585794;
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
                    index_1 ("0.01, 0.05, 0.2, 1, 5");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.071641, 0.0954708, 0.147697, 0.251877, 0.527219", \
                        "0.0864963, 0.109363, 0.160852, 0.264827, 0.540026", \
                        "0.145179, 0.167822, 0.216499, 0.319938, 0.595375", \
                        "0.25457, 0.308153, 0.416754, 0.588241, 0.902444", \
                        "0.111623, 0.238005, 0.50527, 0.940294, 1.72965" \
                    );
                }
                fall_transition (delay_template) {
                    index_1 ("0.01, 0.05, 0.2, 1, 5");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.0705391, 0.0934146, 0.152094, 0.28385, 0.653128", \
                        "0.0670246, 0.0902872, 0.150198, 0.283231, 0.653095", \
                        "0.0766481, 0.0943359, 0.148882, 0.282171, 0.653038", \
                        "0.181299, 0.21899, 0.292817, 0.413401, 0.70127", \
                        "0.556522, 0.649439, 0.821091, 1.07651, 1.53786" \
                    );
                }
                cell_rise (delay_template) {
                    index_1 ("0.01, 0.05, 0.2, 1, 5");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.373059, 0.533504, 0.865256, 1.53644, 3.38612", \
                        "0.376781, 0.52825, 0.856394, 1.54042, 3.39773", \
                        "0.412342, 0.542303, 0.86803, 1.56589, 3.44041", \
                        "0.562838, 0.716195, 1.04754, 1.72919, 3.60695", \
                        "1.24394, 1.46451, 1.92835, 2.77355, 4.6952" \
                    );
                }
                rise_transition (delay_template) {
                    index_1 ("0.01, 0.05, 0.2, 1, 5");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.300589, 0.453559, 0.876258, 1.8262, 4.46079", \
                        "0.295587, 0.453118, 0.876223, 1.82614, 4.46076", \
                        "0.295463, 0.45288, 0.875764, 1.82567, 4.46066", \
                        "0.425155, 0.540333, 0.908137, 1.82414, 4.45943", \
                        "0.771099, 0.938485, 1.3738, 2.25946, 4.61516" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                fall_power (energy_template) {
                    index_1 ("0.01, 0.05, 0.2, 1, 5");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "-0.00258242, -0.00255692, -0.00260554, -0.00259092, -0.00264339", \
                        "-0.00290808, -0.00289996, -0.00289131, -0.00287451, -0.00287215", \
                        "-0.00347403, -0.00342229, -0.00335276, -0.00329541, -0.00325219", \
                        "-0.0038068, -0.00376717, -0.00367964, -0.00357003, -0.00347112", \
                        "0.00232373, 0.00194022, 0.00120589, 0.000256622, -0.000888345" \
                    );
                }
                rise_power (energy_template) {
                    index_1 ("0.01, 0.05, 0.2, 1, 5");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.0195169, 0.0203821, 0.0209752, 0.0201265, 0.0162293", \
                        "0.0190523, 0.0198659, 0.0203393, 0.0197969, 0.0161825", \
                        "0.0184729, 0.0188078, 0.0192719, 0.0191167, 0.0158238", \
                        "0.0183089, 0.0183576, 0.0184698, 0.0182891, 0.0156564", \
                        "0.0261878, 0.0258386, 0.0251366, 0.024037, 0.0211838" \
                    );
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_fall (delay_template) {
                    index_1 ("0.01, 0.05, 0.2, 1, 5");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.061953, 0.0816763, 0.125841, 0.223331, 0.493567", \
                        "0.0770797, 0.0960345, 0.141557, 0.239959, 0.510531", \
                        "0.121708, 0.148538, 0.198397, 0.298349, 0.570123", \
                        "0.1478, 0.222515, 0.357321, 0.549504, 0.877853", \
                        "-0.22799, -0.0426585, 0.3001, 0.802662, 1.65108" \
                    );
                }
                fall_transition (delay_template) {
                    index_1 ("0.01, 0.05, 0.2, 1, 5");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.0324958, 0.0542481, 0.113426, 0.246909, 0.617688", \
                        "0.0321737, 0.0540932, 0.11338, 0.246897, 0.617693", \
                        "0.0468903, 0.0647246, 0.115806, 0.246907, 0.617663", \
                        "0.120281, 0.167278, 0.251265, 0.380711, 0.66896", \
                        "0.405842, 0.530944, 0.735913, 1.01469, 1.49421" \
                    );
                }
                cell_rise (delay_template) {
                    index_1 ("0.01, 0.05, 0.2, 1, 5");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.293432, 0.453566, 0.791066, 1.46378, 3.31401", \
                        "0.285226, 0.435203, 0.771017, 1.45983, 3.31941", \
                        "0.302097, 0.432017, 0.762526, 1.46667, 3.34634", \
                        "0.544762, 0.70343, 1.02184, 1.69575, 3.56824", \
                        "1.37837, 1.64399, 2.19713, 3.14501, 5.0696" \
                    );
                }
                rise_transition (delay_template) {
                    index_1 ("0.01, 0.05, 0.2, 1, 5");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.300352, 0.453693, 0.876562, 1.82638, 4.46103", \
                        "0.294964, 0.45353, 0.876653, 1.82632, 4.46098", \
                        "0.292362, 0.452423, 0.876112, 1.82585, 4.46067", \
                        "0.422681, 0.535493, 0.897185, 1.82347, 4.45928", \
                        "0.552735, 0.815366, 1.38378, 2.33452, 4.60347" \
                    );
                }
            }
            internal_power () {
                related_pin : "B";
                fall_power (energy_template) {
                    index_1 ("0.01, 0.05, 0.2, 1, 5");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "-0.00464593, -0.00414373, -0.00405022, -0.00405368, -0.00409578", \
                        "-0.00459086, -0.00425558, -0.00393357, -0.00377127, -0.00371454", \
                        "-0.0051151, -0.00466668, -0.00408966, -0.0036883, -0.00345331", \
                        "-0.00518406, -0.00500597, -0.00457799, -0.00403197, -0.00354619", \
                        "0.000946896, 0.000514108, -0.000209276, -0.000967114, -0.00162485" \
                    );
                }
                rise_power (energy_template) {
                    index_1 ("0.01, 0.05, 0.2, 1, 5");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.0139837, 0.014832, 0.0155367, 0.0147904, 0.0109854", \
                        "0.0133632, 0.0141485, 0.0148207, 0.014436, 0.010825", \
                        "0.0126337, 0.0129908, 0.0135859, 0.013638, 0.0105629", \
                        "0.0134564, 0.013417, 0.013368, 0.0130305, 0.0103278", \
                        "0.0207055, 0.0203821, 0.0197413, 0.0186958, 0.0156646" \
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
