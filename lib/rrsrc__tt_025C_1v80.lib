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
        index_1 ("0.01, 0.05, 0.2, 0.8, 3");
        index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
    }
    power_lut_template (energy_template) {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.05, 0.2, 0.8, 3");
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
                    index_1 ("0.01, 0.05, 0.2, 0.8, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.0545071, 0.0739969, 0.118158, 0.215631, 0.485906", \
                        "0.067262, 0.0861975, 0.131797, 0.230159, 0.500687", \
                        "0.102378, 0.132814, 0.186204, 0.286173, 0.557874", \
                        "0.113259, 0.186045, 0.311033, 0.485386, 0.787695", \
                        "-0.0435243, 0.105795, 0.367754, 0.742682, 1.37317" \
                    );
                }
                fall_transition (delay_template) {
                    index_1 ("0.01, 0.05, 0.2, 0.8, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.026131, 0.0485068, 0.107959, 0.24149, 0.61228", \
                        "0.0261446, 0.0485271, 0.107951, 0.241493, 0.61227", \
                        "0.0410879, 0.0647844, 0.112863, 0.241504, 0.612285", \
                        "0.0970896, 0.144633, 0.223253, 0.342177, 0.638054", \
                        "0.264903, 0.364031, 0.520579, 0.735394, 1.11622" \
                    );
                }
                cell_rise (delay_template) {
                    index_1 ("0.01, 0.05, 0.2, 0.8, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.121817, 0.212698, 0.376494, 0.710554, 1.62965", \
                        "0.13261, 0.207847, 0.376516, 0.719078, 1.64277", \
                        "0.186069, 0.248879, 0.411595, 0.760456, 1.69355", \
                        "0.342829, 0.451732, 0.649747, 0.986619, 1.91707", \
                        "0.731259, 0.91369, 1.26362, 1.81501, 2.83107" \
                    );
                }
                rise_transition (delay_template) {
                    index_1 ("0.01, 0.05, 0.2, 0.8, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.0919752, 0.170688, 0.382007, 0.857851, 2.17908", \
                        "0.0918719, 0.170667, 0.381968, 0.857718, 2.17901", \
                        "0.0935611, 0.169148, 0.381128, 0.857129, 2.17864", \
                        "0.174331, 0.270366, 0.433848, 0.859292, 2.17773", \
                        "0.298575, 0.460702, 0.769928, 1.23396, 2.29689" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                fall_power (energy_template) {
                    index_1 ("0.01, 0.05, 0.2, 0.8, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "-0.00492449, -0.00441488, -0.00436049, -0.00431275, -0.00429445", \
                        "-0.00525397, -0.00486636, -0.00452798, -0.00436355, -0.00429209", \
                        "-0.00609273, -0.00564253, -0.00505319, -0.00464897, -0.00441923", \
                        "-0.00591948, -0.00582734, -0.00552571, -0.00507905, -0.00465631", \
                        "-0.00167182, -0.00212219, -0.0027908, -0.00340038, -0.00380609" \
                    );
                }
                rise_power (energy_template) {
                    index_1 ("0.01, 0.05, 0.2, 0.8, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.0119656, 0.0135331, 0.0142758, 0.0144106, 0.0145127", \
                        "0.0116963, 0.012548, 0.0134845, 0.0139993, 0.0142688", \
                        "0.0112324, 0.0115787, 0.0122863, 0.0131162, 0.013802", \
                        "0.0121629, 0.0121158, 0.0121296, 0.0123608, 0.0129666", \
                        "0.0170105, 0.0166876, 0.0160918, 0.0152938, 0.014342" \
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
                    index_1 ("0.01, 0.05, 0.2, 0.8, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.0616329, 0.0819559, 0.133746, 0.248176, 0.565194", \
                        "0.0695197, 0.0910276, 0.144245, 0.25962, 0.577032", \
                        "0.09551, 0.127923, 0.188535, 0.305511, 0.624125", \
                        "0.0782918, 0.149448, 0.27855, 0.467782, 0.815192", \
                        "-0.160864, -0.0239717, 0.228345, 0.606354, 1.27259" \
                    );
                }
                fall_transition (delay_template) {
                    index_1 ("0.01, 0.05, 0.2, 0.8, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.0372194, 0.0637514, 0.134133, 0.292178, 0.73101", \
                        "0.0372131, 0.0637517, 0.134127, 0.29219, 0.731005", \
                        "0.0514159, 0.0798369, 0.139134, 0.292184, 0.731008", \
                        "0.111727, 0.160219, 0.247456, 0.391506, 0.755952", \
                        "0.288989, 0.384697, 0.545243, 0.778142, 1.22111" \
                    );
                }
                cell_rise (delay_template) {
                    index_1 ("0.01, 0.05, 0.2, 0.8, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.122188, 0.207716, 0.371375, 0.70537, 1.6233", \
                        "0.133656, 0.206654, 0.374782, 0.717344, 1.64057", \
                        "0.191304, 0.252254, 0.412492, 0.759892, 1.69221", \
                        "0.36203, 0.46481, 0.656815, 0.990166, 1.91764", \
                        "0.830147, 0.994145, 1.31926, 1.84872, 2.84823" \
                    );
                }
                rise_transition (delay_template) {
                    index_1 ("0.01, 0.05, 0.2, 0.8, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.0998641, 0.179283, 0.390825, 0.866573, 2.18791", \
                        "0.0998601, 0.17928, 0.390825, 0.866581, 2.18795", \
                        "0.10378, 0.179282, 0.39083, 0.866583, 2.18795", \
                        "0.191781, 0.283962, 0.444919, 0.870271, 2.18795", \
                        "0.316935, 0.462998, 0.760951, 1.22679, 2.30294" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                fall_power (energy_template) {
                    index_1 ("0.01, 0.05, 0.2, 0.8, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "-0.00442438, -0.00424775, -0.00419409, -0.0041451, -0.00412941", \
                        "-0.00495934, -0.00465768, -0.00435674, -0.00419655, -0.00411827", \
                        "-0.00568361, -0.00532356, -0.00482384, -0.00445924, -0.00423999", \
                        "-0.00519465, -0.00519035, -0.00502485, -0.0047115, -0.00438997", \
                        "0.000141042, -0.00037813, -0.00123099, -0.00212416, -0.00290467" \
                    );
                }
                rise_power (energy_template) {
                    index_1 ("0.01, 0.05, 0.2, 0.8, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.0118491, 0.0132437, 0.0140454, 0.0142164, 0.0142925", \
                        "0.0116136, 0.0124367, 0.0134125, 0.0139665, 0.014241", \
                        "0.011461, 0.0117365, 0.0123591, 0.0131492, 0.0138198", \
                        "0.0127135, 0.0126225, 0.0125384, 0.0126313, 0.0130942", \
                        "0.0185126, 0.018145, 0.0174698, 0.0165236, 0.015261" \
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
                        "0.0733591, 0.0938755, 0.145682, 0.260025, 0.577109", \
                        "0.0828215, 0.104397, 0.157535, 0.272771, 0.590168", \
                        "0.100817, 0.128332, 0.187311, 0.304279, 0.622856", \
                        "0.0858118, 0.140488, 0.243143, 0.403431, 0.745318", \
                        "-0.168962, -0.058327, 0.153108, 0.469785, 1.02585" \
                    );
                }
                fall_transition (delay_template) {
                    index_1 ("0.01, 0.05, 0.2, 0.8, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.0372151, 0.0637534, 0.134124, 0.292187, 0.731", \
                        "0.0372475, 0.0637535, 0.134126, 0.292176, 0.73099", \
                        "0.0512973, 0.0751844, 0.138427, 0.292247, 0.731013", \
                        "0.126551, 0.155974, 0.223139, 0.360686, 0.751956", \
                        "0.354959, 0.402174, 0.506303, 0.686753, 1.08576" \
                    );
                }
                cell_rise (delay_template) {
                    index_1 ("0.01, 0.05, 0.2, 0.8, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.232278, 0.289686, 0.438485, 0.769643, 1.68781", \
                        "0.231118, 0.29167, 0.444692, 0.778978, 1.69819", \
                        "0.277934, 0.33733, 0.491629, 0.829734, 1.75336", \
                        "0.506791, 0.580807, 0.738809, 1.06931, 1.98973", \
                        "1.08242, 1.20491, 1.48103, 1.96319, 2.92913" \
                    );
                }
                rise_transition (delay_template) {
                    index_1 ("0.01, 0.05, 0.2, 0.8, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.181468, 0.261511, 0.474084, 0.951112, 2.27413", \
                        "0.181468, 0.261497, 0.474063, 0.951091, 2.27412", \
                        "0.18147, 0.261496, 0.474056, 0.951082, 2.27412", \
                        "0.272366, 0.335618, 0.50837, 0.951702, 2.27412", \
                        "0.441733, 0.569481, 0.840591, 1.27889, 2.37572" \
                    );
                }
            }
            internal_power () {
                related_pin : "B";
                fall_power (energy_template) {
                    index_1 ("0.01, 0.05, 0.2, 0.8, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "-0.00445271, -0.00424332, -0.00418847, -0.00414523, -0.00413697", \
                        "-0.00494194, -0.00462581, -0.00433467, -0.00418739, -0.0041247", \
                        "-0.00574396, -0.00534813, -0.00482305, -0.00445722, -0.00424276", \
                        "-0.00552529, -0.00541119, -0.0051274, -0.00474721, -0.00439743", \
                        "-0.000517826, -0.000925064, -0.00157326, -0.00224767, -0.00286329" \
                    );
                }
                rise_power (energy_template) {
                    index_1 ("0.01, 0.05, 0.2, 0.8, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.0182158, 0.0182587, 0.0183395, 0.0183697, 0.0184667", \
                        "0.0174029, 0.0176029, 0.0178402, 0.0179996, 0.0180995", \
                        "0.0167715, 0.0169212, 0.0172199, 0.0175624, 0.0178412", \
                        "0.0176357, 0.0175728, 0.0174897, 0.0174794, 0.017621", \
                        "0.0232872, 0.023009, 0.0224186, 0.021507, 0.0201918" \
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
                    index_1 ("0.01, 0.05, 0.2, 0.8, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.071641, 0.0954708, 0.147697, 0.251877, 0.527219", \
                        "0.0864963, 0.109363, 0.160852, 0.264827, 0.540026", \
                        "0.145179, 0.167822, 0.216499, 0.319938, 0.595375", \
                        "0.242452, 0.289678, 0.384935, 0.53552, 0.825313", \
                        "0.230231, 0.32785, 0.531405, 0.857751, 1.44514" \
                    );
                }
                fall_transition (delay_template) {
                    index_1 ("0.01, 0.05, 0.2, 0.8, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.0705391, 0.0934146, 0.152094, 0.28385, 0.653128", \
                        "0.0670246, 0.0902872, 0.150198, 0.283231, 0.653095", \
                        "0.0766481, 0.0943359, 0.148882, 0.282171, 0.653038", \
                        "0.158109, 0.191375, 0.257707, 0.367406, 0.673148", \
                        "0.382958, 0.452362, 0.582164, 0.779569, 1.14667" \
                    );
                }
                cell_rise (delay_template) {
                    index_1 ("0.01, 0.05, 0.2, 0.8, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.373059, 0.533504, 0.865256, 1.53644, 3.38612", \
                        "0.376781, 0.52825, 0.856394, 1.54042, 3.39773", \
                        "0.412342, 0.542303, 0.86803, 1.56589, 3.44041", \
                        "0.53131, 0.679979, 0.996912, 1.68356, 3.56508", \
                        "0.906361, 1.09684, 1.50974, 2.27264, 4.11273" \
                    );
                }
                rise_transition (delay_template) {
                    index_1 ("0.01, 0.05, 0.2, 0.8, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.300589, 0.453559, 0.876258, 1.8262, 4.46079", \
                        "0.295587, 0.453118, 0.876223, 1.82614, 4.46076", \
                        "0.295463, 0.45288, 0.875764, 1.82567, 4.46066", \
                        "0.381887, 0.505398, 0.886595, 1.82417, 4.45971", \
                        "0.624181, 0.781698, 1.17991, 1.99811, 4.47724" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                fall_power (energy_template) {
                    index_1 ("0.01, 0.05, 0.2, 0.8, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "-0.00258242, -0.00255692, -0.00260554, -0.00259092, -0.00264339", \
                        "-0.00290808, -0.00289996, -0.00289131, -0.00287451, -0.00287215", \
                        "-0.00347403, -0.00342229, -0.00335276, -0.00329541, -0.00325219", \
                        "-0.00388944, -0.00382904, -0.00371319, -0.00358519, -0.00347537", \
                        "-0.00126676, -0.00147041, -0.00181777, -0.00220325, -0.0026087" \
                    );
                }
                rise_power (energy_template) {
                    index_1 ("0.01, 0.05, 0.2, 0.8, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.0195169, 0.0203821, 0.0209752, 0.0201265, 0.0162293", \
                        "0.0190523, 0.0198659, 0.0203393, 0.0197969, 0.0161825", \
                        "0.0184729, 0.0188078, 0.0192719, 0.0191167, 0.0158238", \
                        "0.0181256, 0.018237, 0.0184349, 0.0182982, 0.0156018", \
                        "0.0219429, 0.0217017, 0.0212439, 0.0205117, 0.0178448" \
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
                        "0.061953, 0.0816763, 0.125841, 0.223331, 0.493567", \
                        "0.0770797, 0.0960345, 0.141557, 0.239959, 0.510531", \
                        "0.121708, 0.148538, 0.198397, 0.298349, 0.570123", \
                        "0.153243, 0.218477, 0.335621, 0.503089, 0.801003", \
                        "-0.00901591, 0.131819, 0.390628, 0.765338, 1.39254" \
                    );
                }
                fall_transition (delay_template) {
                    index_1 ("0.01, 0.05, 0.2, 0.8, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.0324958, 0.0542481, 0.113426, 0.246909, 0.617688", \
                        "0.0321737, 0.0540932, 0.11338, 0.246897, 0.617693", \
                        "0.0468903, 0.0647246, 0.115806, 0.246907, 0.617663", \
                        "0.103126, 0.14439, 0.219606, 0.338388, 0.639811", \
                        "0.273, 0.364137, 0.516234, 0.729313, 1.11065" \
                    );
                }
                cell_rise (delay_template) {
                    index_1 ("0.01, 0.05, 0.2, 0.8, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.293432, 0.453566, 0.791066, 1.46378, 3.31401", \
                        "0.285226, 0.435203, 0.771017, 1.45983, 3.31941", \
                        "0.302097, 0.432017, 0.762526, 1.46667, 3.34634", \
                        "0.494162, 0.641067, 0.946248, 1.62657, 3.50553", \
                        "0.980808, 1.20759, 1.6795, 2.4659, 4.28849" \
                    );
                }
                rise_transition (delay_template) {
                    index_1 ("0.01, 0.05, 0.2, 0.8, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.300352, 0.453693, 0.876562, 1.82638, 4.46103", \
                        "0.294964, 0.45353, 0.876653, 1.82632, 4.46098", \
                        "0.292362, 0.452423, 0.876112, 1.82585, 4.46067", \
                        "0.378162, 0.499182, 0.878515, 1.82389, 4.45955", \
                        "0.466404, 0.707834, 1.20665, 2.00554, 4.45989" \
                    );
                }
            }
            internal_power () {
                related_pin : "B";
                fall_power (energy_template) {
                    index_1 ("0.01, 0.05, 0.2, 0.8, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "-0.00464593, -0.00414373, -0.00405022, -0.00405368, -0.00409578", \
                        "-0.00459086, -0.00425558, -0.00393357, -0.00377127, -0.00371454", \
                        "-0.0051151, -0.00466668, -0.00408966, -0.0036883, -0.00345331", \
                        "-0.0053145, -0.00507572, -0.00456776, -0.00399727, -0.00352846", \
                        "-0.00247214, -0.00269871, -0.00297393, -0.00308538, -0.00300975" \
                    );
                }
                rise_power (energy_template) {
                    index_1 ("0.01, 0.05, 0.2, 0.8, 3");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.0139837, 0.014832, 0.0155367, 0.0147904, 0.0109854", \
                        "0.0133632, 0.0141485, 0.0148207, 0.014436, 0.010825", \
                        "0.0126337, 0.0129908, 0.0135859, 0.013638, 0.0105629", \
                        "0.0131454, 0.013152, 0.0131897, 0.0129447, 0.0102623", \
                        "0.0169833, 0.0167495, 0.0163002, 0.0154981, 0.0125542" \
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
