/* Written by char/liberty.tcl from ngspice runs on the netlists of signoff extract. */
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
    cell (rrsrc__inv_1) {
        area : 5.0048;
        cell_leakage_power : 0.00039167;
        leakage_power () { when : "!A"; value : 2.89096e-05; }
        leakage_power () { when : "A"; value : 0.000754431; }
        pg_pin (VGND) { pg_type : primary_ground; voltage_name : VGND; }
        pg_pin (VNB) { pg_type : pwell; voltage_name : VNB; physical_connection : device_layer; }
        pg_pin (VPB) { pg_type : nwell; voltage_name : VPB; physical_connection : device_layer; }
        pg_pin (VPWR) { pg_type : primary_power; voltage_name : VPWR; }
        pin (A) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.00313619;
            rise_capacitance : 0.00315118;
            fall_capacitance : 0.00312119;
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
                    index_1 ("100, 400, 1500, 5000, 15000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "605.421, 989.916, 1986.8, 4224.91, 10430.1", \
                        "779.489, 1165.31, 2171.49, 4410.76, 10612", \
                        "1468.12, 1850.78, 2856.69, 5102.65, 11314.5", \
                        "3520.89, 4085.36, 5089.01, 7331.34, 13548.9", \
                        "7848.05, 9285.1, 11341.9, 13766.6, 19958.1" \
                    );
                }
                fall_transition (delay_template) {
                    index_1 ("100, 400, 1500, 5000, 15000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "429.583, 893.145, 2128.59, 4909.7, 12634.1", \
                        "429.879, 893.17, 2128.6, 4909.72, 12634.1", \
                        "431.213, 893.214, 2128.53, 4909.71, 12634", \
                        "979.202, 1165.59, 2141.05, 4909.54, 12634", \
                        "2703.36, 3182.15, 3623.51, 5233.07, 12633.8" \
                    );
                }
                cell_rise (delay_template) {
                    index_1 ("100, 400, 1500, 5000, 15000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "135.077, 195.169, 350.099, 704.307, 1686.5", \
                        "304.134, 370.337, 528.481, 880.114, 1854.96", \
                        "646.211, 863.612, 1151.14, 1517.03, 2495.54", \
                        "839.007, 1486.66, 2370.97, 3315.39, 4514.6", \
                        "-263.163, 1247.4, 3510.18, 6069.11, 9288.91" \
                    );
                }
                rise_transition (delay_template) {
                    index_1 ("100, 400, 1500, 5000, 15000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "73.0695, 149.008, 354.876, 819.546, 2107.05", \
                        "101.39, 157.739, 354.812, 818.434, 2105.11", \
                        "367.363, 427.749, 505.448, 839.511, 2103.92", \
                        "1147.53, 1344.38, 1539.57, 1700.42, 2330.4", \
                        "2819.06, 3506.14, 4215.61, 4732.14, 5192.55" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                fall_power (energy_template) {
                    index_1 ("100, 400, 1500, 5000, 15000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "-7.40839e-05, -7.18107e-05, -7.02355e-05, -6.9515e-05, -6.83569e-05", \
                        "-7.72866e-05, -7.4689e-05, -7.16299e-05, -6.91129e-05, -6.59401e-05", \
                        "-8.04527e-05, -7.82555e-05, -7.54084e-05, -7.19481e-05, -6.6844e-05", \
                        "-7.86973e-05, -7.83509e-05, -7.71656e-05, -7.47474e-05, -6.97643e-05", \
                        "-5.46726e-05, -5.97457e-05, -6.53904e-05, -6.91087e-05, -6.89907e-05" \
                    );
                }
                rise_power (energy_template) {
                    index_1 ("100, 400, 1500, 5000, 15000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.000194229, 0.000194259, 0.000190859, 0.000198066, 0.000199172", \
                        "0.000187961, 0.000191324, 0.000192411, 0.000193169, 0.000188256", \
                        "0.000184051, 0.000186945, 0.000189728, 0.000191562, 0.000189335", \
                        "0.000186853, 0.00018645, 0.000187187, 0.000188193, 0.000187756", \
                        "0.000213411, 0.000207182, 0.000198792, 0.000191562, 0.000185746" \
                    );
                }
            }
        }
    }
    cell (rrsrc__nand2_1) {
        area : 8.7584;
        cell_leakage_power : 0.000415188;
        leakage_power () { when : "!A&!B"; value : 2.97783e-05; }
        leakage_power () { when : "!A&B"; value : 6.18375e-05; }
        leakage_power () { when : "A&!B"; value : 6.03897e-05; }
        leakage_power () { when : "A&B"; value : 0.00150874; }
        pg_pin (VGND) { pg_type : primary_ground; voltage_name : VGND; }
        pg_pin (VNB) { pg_type : pwell; voltage_name : VNB; physical_connection : device_layer; }
        pg_pin (VPB) { pg_type : nwell; voltage_name : VPB; physical_connection : device_layer; }
        pg_pin (VPWR) { pg_type : primary_power; voltage_name : VPWR; }
        pin (A) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.0026274;
            rise_capacitance : 0.00262742;
            fall_capacitance : 0.00262737;
        }
        pin (B) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.00253846;
            rise_capacitance : 0.00254335;
            fall_capacitance : 0.00253357;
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
                    index_1 ("100, 400, 1500, 5000, 15000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "528.528, 867.909, 1745.41, 3708.27, 9151.68", \
                        "672.413, 1013.01, 1899.17, 3867.22, 9308.31", \
                        "1291.1, 1622.31, 2503.41, 4475.3, 9928.02", \
                        "2940.26, 3536.41, 4506.27, 6458.29, 11903.4", \
                        "6330.73, 7587.79, 9632.85, 12234.8, 17624.5" \
                    );
                }
                fall_transition (delay_template) {
                    index_1 ("100, 400, 1500, 5000, 15000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "442.509, 847.893, 1928.89, 4361.96, 11120.4", \
                        "442.544, 847.831, 1928.82, 4361.93, 11120.5", \
                        "499.51, 850.684, 1928.86, 4361.88, 11120.5", \
                        "1198.8, 1415.38, 2089.25, 4361.81, 11120.3", \
                        "2773.58, 3333.53, 4090.13, 5312.97, 11130.4" \
                    );
                }
                cell_rise (delay_template) {
                    index_1 ("100, 400, 1500, 5000, 15000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "147.794, 207.333, 361.88, 714.532, 1693.87", \
                        "315.703, 379.672, 537.753, 888.733, 1861.53", \
                        "676.174, 878.403, 1158.9, 1522.73, 2499.9", \
                        "958.313, 1541.28, 2387.14, 3318.29, 4515.55", \
                        "299.714, 1585.6, 3648.69, 6106.3, 9288.72" \
                    );
                }
                rise_transition (delay_template) {
                    index_1 ("100, 400, 1500, 5000, 15000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "82.9093, 160.524, 365.892, 828.543, 2114.07", \
                        "110.085, 167.306, 365.892, 828.709, 2114.12", \
                        "399.663, 448.623, 517.678, 850.542, 2113.81", \
                        "1207.4, 1390.78, 1576.15, 1725.52, 2344.63", \
                        "2804.66, 3438.94, 4178.73, 4745.27, 5222.44" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                fall_power (energy_template) {
                    index_1 ("100, 400, 1500, 5000, 15000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "-6.84551e-05, -6.56328e-05, -6.33715e-05, -6.16605e-05, -5.83579e-05", \
                        "-7.28074e-05, -6.95754e-05, -6.54535e-05, -6.16582e-05, -5.61537e-05", \
                        "-7.43626e-05, -7.27149e-05, -6.96875e-05, -6.51364e-05, -5.75508e-05", \
                        "-6.34857e-05, -6.53859e-05, -6.68535e-05, -6.59277e-05, -6.00452e-05", \
                        "-1.82971e-05, -2.5646e-05, -3.60458e-05, -4.5584e-05, -5.11303e-05" \
                    );
                }
                rise_power (energy_template) {
                    index_1 ("100, 400, 1500, 5000, 15000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.000197858, 0.000198483, 0.000194805, 0.000200875, 0.000199737", \
                        "0.000190974, 0.000195044, 0.000196198, 0.000196057, 0.000189127", \
                        "0.000189009, 0.000190494, 0.000192413, 0.000193373, 0.000189217", \
                        "0.000197651, 0.000194592, 0.000191345, 0.000188722, 0.000185309", \
                        "0.000240971, 0.000231536, 0.000216685, 0.000200555, 0.00018407" \
                    );
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_fall (delay_template) {
                    index_1 ("100, 400, 1500, 5000, 15000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "631.211, 961.716, 1831.59, 3793.6, 9237.09", \
                        "816.789, 1148.36, 2024.4, 3984.47, 9421.58", \
                        "1495.13, 1825.7, 2701.91, 4666.62, 10112", \
                        "3307.18, 3808.02, 4727.42, 6690.57, 12137.4", \
                        "6764.34, 7978.6, 9936.97, 12458.2, 17888.1" \
                    );
                }
                fall_transition (delay_template) {
                    index_1 ("100, 400, 1500, 5000, 15000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "442.413, 847.843, 1928.86, 4361.95, 11120.6", \
                        "442.661, 847.943, 1928.89, 4361.93, 11120.5", \
                        "443.544, 847.867, 1928.87, 4361.9, 11120.4", \
                        "874.215, 1150.4, 1994.92, 4361.73, 11120.5", \
                        "2524.84, 3000.95, 3731.27, 5101.82, 11120.8" \
                    );
                }
                cell_rise (delay_template) {
                    index_1 ("100, 400, 1500, 5000, 15000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "160.358, 222.182, 379.76, 735.745, 1718.58", \
                        "333.71, 395.279, 555.555, 909.542, 1885.46", \
                        "765.322, 931.51, 1183.42, 1544.35, 2524.18", \
                        "1261.49, 1737.63, 2488.8, 3367.67, 4540.5", \
                        "983.98, 2078.68, 3939.72, 6258.74, 9354.02" \
                    );
                }
                rise_transition (delay_template) {
                    index_1 ("100, 400, 1500, 5000, 15000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "97.4461, 174.514, 382.201, 847.561, 2136.71", \
                        "110.499, 177.243, 382.276, 847.211, 2137.56", \
                        "363.715, 425.107, 514.313, 864.902, 2137.44", \
                        "1122.24, 1318.92, 1532.88, 1704.4, 2356.22", \
                        "2738.51, 3353.02, 4099.83, 4695.98, 5203.21" \
                    );
                }
            }
            internal_power () {
                related_pin : "B";
                fall_power (energy_template) {
                    index_1 ("100, 400, 1500, 5000, 15000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "-6.48269e-05, -6.37999e-05, -6.26661e-05, -6.14306e-05, -5.84872e-05", \
                        "-6.61753e-05, -6.47864e-05, -6.27926e-05, -6.05012e-05, -5.58397e-05", \
                        "-6.79632e-05, -6.66959e-05, -6.48539e-05, -6.19392e-05, -5.6093e-05", \
                        "-6.66677e-05, -6.61952e-05, -6.52996e-05, -6.31888e-05, -5.7565e-05", \
                        "-4.05371e-05, -4.48101e-05, -4.99439e-05, -5.37281e-05, -5.38738e-05" \
                    );
                }
                rise_power (energy_template) {
                    index_1 ("100, 400, 1500, 5000, 15000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.000250989, 0.000251151, 0.00024775, 0.000254793, 0.000254937", \
                        "0.000247227, 0.000248882, 0.000249215, 0.000249562, 0.000243547", \
                        "0.000245157, 0.000246135, 0.000247104, 0.000247758, 0.000244027", \
                        "0.000251809, 0.00024999, 0.000247754, 0.00024534, 0.00024144", \
                        "0.000290404, 0.000283483, 0.000271696, 0.000257884, 0.000242488" \
                    );
                }
            }
        }
    }
    cell (rrsrc__nor2_1) {
        area : 8.7584;
        cell_leakage_power : 0.000460692;
        leakage_power () { when : "!A&!B"; value : 5.76087e-05; }
        leakage_power () { when : "!A&B"; value : 0.00075366; }
        leakage_power () { when : "A&!B"; value : 0.000716187; }
        leakage_power () { when : "A&B"; value : 0.000315312; }
        pg_pin (VGND) { pg_type : primary_ground; voltage_name : VGND; }
        pg_pin (VNB) { pg_type : pwell; voltage_name : VNB; physical_connection : device_layer; }
        pg_pin (VPB) { pg_type : nwell; voltage_name : VPB; physical_connection : device_layer; }
        pg_pin (VPWR) { pg_type : primary_power; voltage_name : VPWR; }
        pin (A) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.00314053;
            rise_capacitance : 0.00315553;
            fall_capacitance : 0.00312554;
        }
        pin (B) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.0033973;
            rise_capacitance : 0.00341167;
            fall_capacitance : 0.00338293;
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
                    index_1 ("100, 400, 1500, 5000, 15000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "788.565, 1169.33, 2166.09, 4404.26, 10609", \
                        "965.851, 1350.22, 2355.19, 4592.6, 10791.9", \
                        "1654.38, 2037.17, 3043.97, 5288.84, 11497.4", \
                        "3843.32, 4277.14, 5276.4, 7519.38, 13735.3", \
                        "8658.41, 9801.22, 11607.4, 13952.8, 20144.8" \
                    );
                }
                fall_transition (delay_template) {
                    index_1 ("100, 400, 1500, 5000, 15000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "617.09, 1086.45, 2328.15, 5114.2, 12841.9", \
                        "617.154, 1086.48, 2328.14, 5114.22, 12841.9", \
                        "617.317, 1086.58, 2328.1, 5114.16, 12841.9", \
                        "1001.23, 1260, 2330.63, 5114.19, 12841.7", \
                        "2844.54, 3223.14, 3642.24, 5387.91, 12841.8" \
                    );
                }
                cell_rise (delay_template) {
                    index_1 ("100, 400, 1500, 5000, 15000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "274.758, 401.774, 732.943, 1481.83, 3556.72", \
                        "427.552, 556.353, 891.439, 1638.87, 3707.19", \
                        "858.733, 1066.81, 1430.69, 2181.37, 4254.44", \
                        "1303.32, 1879.64, 2770.47, 3870.8, 5969.68", \
                        "643.641, 2017.45, 4229.58, 6905.83, 10627.1" \
                    );
                }
                rise_transition (delay_template) {
                    index_1 ("100, 400, 1500, 5000, 15000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "189.94, 349.465, 774.103, 1727.34, 4372.26", \
                        "189.069, 347.883, 771.854, 1725.2, 4370.7", \
                        "386.492, 486.826, 805.817, 1723.2, 4368.92", \
                        "1179.55, 1367.33, 1658.03, 2156.41, 4385.39", \
                        "3068.43, 3599.53, 4284.31, 4998.49, 6214.51" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                fall_power (energy_template) {
                    index_1 ("100, 400, 1500, 5000, 15000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "-5.00863e-05, -4.92327e-05, -4.84795e-05, -4.81383e-05, -4.72092e-05", \
                        "-5.26245e-05, -5.10552e-05, -4.90088e-05, -4.7256e-05, -4.46262e-05", \
                        "-5.58474e-05, -5.43757e-05, -5.21272e-05, -4.92863e-05, -4.49199e-05", \
                        "-5.50904e-05, -5.47934e-05, -5.38304e-05, -5.17297e-05, -4.71825e-05", \
                        "-3.5042e-05, -3.85138e-05, -4.30509e-05, -4.63968e-05, -4.63557e-05" \
                    );
                }
                rise_power (energy_template) {
                    index_1 ("100, 400, 1500, 5000, 15000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.000233083, 0.000233832, 0.000232941, 0.000236034, 0.00023668", \
                        "0.000228523, 0.000230687, 0.000232277, 0.000232488, 0.000228132", \
                        "0.000222538, 0.000225367, 0.000228987, 0.000231197, 0.000230411", \
                        "0.000221426, 0.000222127, 0.000224302, 0.000226534, 0.000227416", \
                        "0.000242772, 0.000238157, 0.000232025, 0.000226973, 0.000222617" \
                    );
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_fall (delay_template) {
                    index_1 ("100, 400, 1500, 5000, 15000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "755.947, 1143.74, 2142.78, 4381.39, 10586", \
                        "917.275, 1309.65, 2322.57, 4565.32, 10767.3", \
                        "1594.55, 1981.77, 2995.61, 5249.57, 11466.4", \
                        "3735.04, 4214.02, 5216.29, 7465.5, 13691.9", \
                        "8344.95, 9603.53, 11512.4, 13890.1, 20088.4" \
                    );
                }
                fall_transition (delay_template) {
                    index_1 ("100, 400, 1500, 5000, 15000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "551.405, 1014.94, 2250.44, 5031.07, 12754.3", \
                        "551.47, 1014.96, 2250.38, 5031.14, 12754.3", \
                        "551.407, 1014.98, 2250.35, 5031.07, 12754.3", \
                        "1004.68, 1218, 2254.06, 5031.02, 12754.3", \
                        "2852.34, 3229.44, 3627.19, 5317.25, 12754.1" \
                    );
                }
                cell_rise (delay_template) {
                    index_1 ("100, 400, 1500, 5000, 15000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "268.708, 396.353, 729.615, 1476.69, 3551.55", \
                        "409.579, 539.591, 875.772, 1623.69, 3692.38", \
                        "807.339, 1027.56, 1398.43, 2147.62, 4220.21", \
                        "1168.86, 1757.82, 2668.9, 3792.72, 5886.5", \
                        "373.682, 1743.02, 3950.17, 6639.93, 10410.2" \
                    );
                }
                rise_transition (delay_template) {
                    index_1 ("100, 400, 1500, 5000, 15000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "190.158, 349.324, 773.944, 1727.12, 4372.17", \
                        "190.378, 347.534, 771.536, 1725.24, 4370.39", \
                        "423.356, 520.176, 819.016, 1723.38, 4368.53", \
                        "1238.93, 1445.53, 1744.92, 2219.84, 4398.32", \
                        "3080.46, 3688.34, 4445.36, 5207.73, 6414.04" \
                    );
                }
            }
            internal_power () {
                related_pin : "B";
                fall_power (energy_template) {
                    index_1 ("100, 400, 1500, 5000, 15000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "-7.29213e-05, -6.99858e-05, -6.80717e-05, -6.71394e-05, -6.60466e-05", \
                        "-7.85254e-05, -7.46822e-05, -7.03749e-05, -6.7237e-05, -6.38458e-05", \
                        "-8.37492e-05, -8.06962e-05, -7.63934e-05, -7.14505e-05, -6.54178e-05", \
                        "-8.35776e-05, -8.2553e-05, -8.03156e-05, -7.6621e-05, -6.99919e-05", \
                        "-6.16351e-05, -6.56899e-05, -7.02716e-05, -7.29741e-05, -7.1578e-05" \
                    );
                }
                rise_power (energy_template) {
                    index_1 ("100, 400, 1500, 5000, 15000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.000239448, 0.000240321, 0.000240247, 0.000243736, 0.000244526", \
                        "0.000234549, 0.000237197, 0.000239377, 0.00024016, 0.000237198", \
                        "0.000228322, 0.000231538, 0.000235509, 0.000238061, 0.000237509", \
                        "0.000229425, 0.00022967, 0.000231393, 0.000233444, 0.000234353", \
                        "0.000253674, 0.000248574, 0.000241483, 0.000235443, 0.000230058" \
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
