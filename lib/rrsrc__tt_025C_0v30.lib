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
    }
    power_lut_template (energy_template) {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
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
            capacitance : 0.00313465;
            rise_capacitance : 0.00314827;
            fall_capacitance : 0.00312103;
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
                        "607.865, 992.582, 1992.83, 4227.99, 10430.1", \
                        "780.303, 1166.31, 2173.25, 4415.06, 10620.2", \
                        "1467.85, 1850.73, 2856.92, 5103.64, 11318.9", \
                        "3521.22, 4085.36, 5088.63, 7329.73, 13547", \
                        "7848.03, 9285.05, 11341.7, 13765.8, 19955.4" \
                    );
                }
                fall_transition (delay_template) {
                    index_1 ("100, 400, 1500, 5000, 15000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "429.362, 892.931, 2129.16, 4910.15, 12634.6", \
                        "429.385, 892.865, 2129.13, 4910.14, 12634.6", \
                        "430.673, 892.991, 2129.13, 4910.16, 12634.6", \
                        "978.292, 1164.89, 2141.48, 4910.12, 12634.6", \
                        "2705.32, 3182.92, 3623.38, 5233.3, 12634.5" \
                    );
                }
                cell_rise (delay_template) {
                    index_1 ("100, 400, 1500, 5000, 15000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "136.478, 196.867, 354.628, 707.496, 1686.51", \
                        "305.13, 370.792, 529.437, 883.051, 1861.93", \
                        "646.093, 864.225, 1152.58, 1517.91, 2498.64", \
                        "839.508, 1485.57, 2369.94, 3314.55, 4517.38", \
                        "-265.464, 1245.88, 3509.26, 6068.34, 9288.54" \
                    );
                }
                rise_transition (delay_template) {
                    index_1 ("100, 400, 1500, 5000, 15000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "70.9167, 148.192, 354.725, 818.687, 2105.9", \
                        "100.008, 155.248, 353.82, 817.512, 2104.78", \
                        "366.237, 426.166, 503.51, 838.03, 2103.83", \
                        "1146.46, 1345.28, 1540.07, 1700.26, 2326.23", \
                        "2820.99, 3507.57, 4217.01, 4732.98, 5190.76" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                fall_power (energy_template) {
                    index_1 ("100, 400, 1500, 5000, 15000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "-7.37173e-05, -7.13161e-05, -6.95768e-05, -6.83575e-05, -6.652e-05", \
                        "-7.73832e-05, -7.47132e-05, -7.16124e-05, -6.89e-05, -6.53921e-05", \
                        "-8.03953e-05, -7.82937e-05, -7.53599e-05, -7.19242e-05, -6.68822e-05", \
                        "-7.87292e-05, -7.84034e-05, -7.71908e-05, -7.47595e-05, -6.97546e-05", \
                        "-5.47012e-05, -5.97697e-05, -6.5411e-05, -6.91353e-05, -6.90184e-05" \
                    );
                }
                rise_power (energy_template) {
                    index_1 ("100, 400, 1500, 5000, 15000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.000193355, 0.000194693, 0.000195011, 0.000195157, 0.000197432", \
                        "0.000188815, 0.000191828, 0.000193931, 0.000194466, 0.000192901", \
                        "0.000184023, 0.000187163, 0.00019057, 0.000192564, 0.000192213", \
                        "0.000186856, 0.000186295, 0.000187004, 0.000188565, 0.000189103", \
                        "0.000213338, 0.000207117, 0.000198702, 0.000191424, 0.000185447" \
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
            capacitance : 0.00262603;
            rise_capacitance : 0.00262449;
            fall_capacitance : 0.00262758;
        }
        pin (B) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.00253865;
            rise_capacitance : 0.00254216;
            fall_capacitance : 0.00253515;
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
                        "529.913, 869.457, 1748.88, 3710.87, 9151.7", \
                        "672.868, 1013.47, 1900.08, 3869.63, 9315.27", \
                        "1291.29, 1622.64, 2503.84, 4475.94, 9930.48", \
                        "2939.98, 3536.04, 4505.84, 6458.81, 11904.3", \
                        "6330.43, 7587.46, 9632.57, 12234.4, 17623" \
                    );
                }
                fall_transition (delay_template) {
                    index_1 ("100, 400, 1500, 5000, 15000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "442.107, 847.714, 1929.12, 4362.48, 11121.1", \
                        "442.051, 847.744, 1929.13, 4362.45, 11121.1", \
                        "498.51, 850.679, 1929.09, 4362.45, 11121.1", \
                        "1198.95, 1415.44, 2089.54, 4362.41, 11121.1", \
                        "2774.91, 3334.57, 4091.15, 5314.06, 11130.6" \
                    );
                }
                cell_rise (delay_template) {
                    index_1 ("100, 400, 1500, 5000, 15000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "149.102, 209.21, 366.278, 717.767, 1693.79", \
                        "316.841, 380.112, 538.692, 891.651, 1868.39", \
                        "676.499, 879.008, 1159.12, 1523.54, 2502.96", \
                        "959.071, 1541.73, 2387.37, 3319.1, 4517.14", \
                        "298.124, 1584.5, 3647.88, 6105.19, 9287.04" \
                    );
                }
                rise_transition (delay_template) {
                    index_1 ("100, 400, 1500, 5000, 15000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "82.5268, 159.363, 365.053, 827.732, 2113.2", \
                        "108.149, 165.391, 364.943, 827.728, 2113.31", \
                        "399.095, 447.785, 516.476, 849.176, 2113.41", \
                        "1206.09, 1389.84, 1575.15, 1723.53, 2341.71", \
                        "2806.58, 3440.27, 4179.84, 4746.41, 5222.35" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                fall_power (energy_template) {
                    index_1 ("100, 400, 1500, 5000, 15000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "-6.80698e-05, -6.50905e-05, -6.2638e-05, -6.04942e-05, -5.65468e-05", \
                        "-7.28205e-05, -6.96061e-05, -6.54749e-05, -6.14687e-05, -5.561e-05", \
                        "-7.42257e-05, -7.27391e-05, -6.96603e-05, -6.5152e-05, -5.75709e-05", \
                        "-6.35134e-05, -6.5447e-05, -6.68833e-05, -6.59036e-05, -6.00337e-05", \
                        "-1.83206e-05, -2.56677e-05, -3.60634e-05, -4.56095e-05, -5.11686e-05" \
                    );
                }
                rise_power (energy_template) {
                    index_1 ("100, 400, 1500, 5000, 15000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.000197402, 0.000198972, 0.000198861, 0.000197982, 0.000198058", \
                        "0.000192454, 0.000195653, 0.000197702, 0.000197337, 0.000193707", \
                        "0.000188995, 0.000190623, 0.000192898, 0.000194286, 0.000192122", \
                        "0.000197679, 0.000194628, 0.000191387, 0.000189305, 0.000186477", \
                        "0.00024092, 0.000231487, 0.000216611, 0.000200403, 0.000183563" \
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
                        "633.404, 964.279, 1837.6, 3796.44, 9235.74", \
                        "817.312, 1149.02, 2025.63, 3988.16, 9428.68", \
                        "1494.97, 1825.65, 2701.89, 4666.85, 10114.1", \
                        "3308.74, 3809.28, 4728.04, 6689.71, 12136.9", \
                        "6764.82, 7978.95, 9937.39, 12458.4, 17887.7" \
                    );
                }
                fall_transition (delay_template) {
                    index_1 ("100, 400, 1500, 5000, 15000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "442.073, 847.745, 1929.14, 4362.47, 11121.1", \
                        "442.071, 847.69, 1929.12, 4362.47, 11121.1", \
                        "442.846, 847.691, 1929.07, 4362.43, 11121.1", \
                        "873.009, 1149.37, 1994.58, 4362.42, 11121.1", \
                        "2528.76, 3000.82, 3731.83, 5102.68, 11121.7" \
                    );
                }
                cell_rise (delay_template) {
                    index_1 ("100, 400, 1500, 5000, 15000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "161.991, 224.027, 384.306, 738.934, 1718.36", \
                        "334.111, 395.761, 556.679, 912.502, 1892.39", \
                        "766.682, 932.522, 1184.59, 1544.95, 2527.2", \
                        "1260.49, 1737.08, 2488.59, 3367.47, 4543.25", \
                        "978.761, 2075.2, 3937.6, 6257.11, 9351.78" \
                    );
                }
                rise_transition (delay_template) {
                    index_1 ("100, 400, 1500, 5000, 15000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "95.53, 173.876, 381.62, 846.875, 2135.96", \
                        "109.182, 176.359, 381.541, 846.955, 2135.96", \
                        "361.974, 424.021, 512.217, 864.33, 2135.76", \
                        "1123.64, 1320.19, 1534.15, 1705.16, 2353.01", \
                        "2737.24, 3352.86, 4100.2, 4696.2, 5203.15" \
                    );
                }
            }
            internal_power () {
                related_pin : "B";
                fall_power (energy_template) {
                    index_1 ("100, 400, 1500, 5000, 15000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "-6.44204e-05, -6.32511e-05, -6.19881e-05, -6.03956e-05, -5.6646e-05", \
                        "-6.62443e-05, -6.48953e-05, -6.28735e-05, -6.02712e-05, -5.52972e-05", \
                        "-6.78798e-05, -6.67607e-05, -6.48306e-05, -6.19277e-05, -5.60225e-05", \
                        "-6.67182e-05, -6.62643e-05, -6.53276e-05, -6.32e-05, -5.7551e-05", \
                        "-4.05992e-05, -4.48621e-05, -4.99898e-05, -5.37701e-05, -5.39203e-05" \
                    );
                }
                rise_power (energy_template) {
                    index_1 ("100, 400, 1500, 5000, 15000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.000251135, 0.000251851, 0.000251938, 0.000252065, 0.000253497", \
                        "0.000248344, 0.00024949, 0.000250719, 0.000251028, 0.000248487", \
                        "0.000245435, 0.000246443, 0.000247768, 0.000248739, 0.000247173", \
                        "0.000251628, 0.000249838, 0.000247713, 0.00024612, 0.000243266", \
                        "0.000290112, 0.000283215, 0.000271384, 0.000257481, 0.000241591" \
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
            capacitance : 0.00313845;
            rise_capacitance : 0.0031524;
            fall_capacitance : 0.00312449;
        }
        pin (B) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.00339495;
            rise_capacitance : 0.0034085;
            fall_capacitance : 0.0033814;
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
                        "791.138, 1172.3, 2171.34, 4406.74, 10608.6", \
                        "966.873, 1351.51, 2356.31, 4596.56, 10799.7", \
                        "1654.48, 2037.32, 3043.58, 5289.32, 11501.4", \
                        "3842.54, 4276.34, 5275.45, 7517.31, 13733", \
                        "8656.99, 9800.35, 11606.8, 13951.6, 20141.7" \
                    );
                }
                fall_transition (delay_template) {
                    index_1 ("100, 400, 1500, 5000, 15000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "617.086, 1085.66, 2328.32, 5114.4, 12842.2", \
                        "617.065, 1085.67, 2328.32, 5114.41, 12842.2", \
                        "617.151, 1085.76, 2328.3, 5114.4, 12842.1", \
                        "1000.39, 1259, 2330.58, 5114.39, 12842.2", \
                        "2845.53, 3223.26, 3642.21, 5387.96, 12842.1" \
                    );
                }
                cell_rise (delay_template) {
                    index_1 ("100, 400, 1500, 5000, 15000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "276.443, 403.293, 737.433, 1485.18, 3556.75", \
                        "427.777, 556.665, 892.158, 1640.57, 3713.15", \
                        "859.012, 1067.25, 1431.17, 2181.85, 4256.27", \
                        "1303.2, 1879.45, 2770.13, 3870.94, 5971.48", \
                        "641.606, 2015.99, 4228.53, 6905.61, 10626.8" \
                    );
                }
                rise_transition (delay_template) {
                    index_1 ("100, 400, 1500, 5000, 15000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "189.123, 348.937, 773.621, 1727.24, 4373", \
                        "188.191, 347.296, 771.316, 1724.86, 4371.24", \
                        "386.118, 486.402, 804.991, 1723.02, 4369.22", \
                        "1178.23, 1366.74, 1657.42, 2155.23, 4385.45", \
                        "3071.2, 3601.49, 4285.79, 4998.26, 6214.48" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                fall_power (energy_template) {
                    index_1 ("100, 400, 1500, 5000, 15000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "-4.96639e-05, -4.86967e-05, -4.78813e-05, -4.70426e-05, -4.53723e-05", \
                        "-5.27021e-05, -5.10654e-05, -4.90429e-05, -4.70461e-05, -4.40349e-05", \
                        "-5.57435e-05, -5.43888e-05, -5.21312e-05, -4.93029e-05, -4.49826e-05", \
                        "-5.51896e-05, -5.49007e-05, -5.39042e-05, -5.17841e-05, -4.72051e-05", \
                        "-3.50919e-05, -3.85661e-05, -4.30997e-05, -4.64602e-05, -4.64162e-05" \
                    );
                }
                rise_power (energy_template) {
                    index_1 ("100, 400, 1500, 5000, 15000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.000232516, 0.000233582, 0.000234216, 0.000235231, 0.0002353", \
                        "0.000228754, 0.000230942, 0.000232787, 0.000233516, 0.000231878", \
                        "0.000222482, 0.000225586, 0.000229206, 0.000231398, 0.000231429", \
                        "0.000221322, 0.00022204, 0.000224161, 0.000226678, 0.000227865", \
                        "0.000242758, 0.000238146, 0.000231942, 0.00022689, 0.000222767" \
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
                        "758.082, 1146.15, 2148.61, 4384.31, 10586", \
                        "918.128, 1310.57, 2324.28, 4569.57, 10775.3", \
                        "1594.23, 1981.74, 2995.82, 5250.56, 11470.8", \
                        "3735.29, 4213.91, 5215.96, 7463.9, 13689.9", \
                        "8344.99, 9603.52, 11512.3, 13889.4, 20085.7" \
                    );
                }
                fall_transition (delay_template) {
                    index_1 ("100, 400, 1500, 5000, 15000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "551.366, 1014.81, 2251.03, 5031.61, 12754.9", \
                        "551.411, 1014.8, 2251.01, 5031.61, 12754.8", \
                        "551.458, 1014.75, 2250.99, 5031.57, 12754.9", \
                        "1003.81, 1217.18, 2254.48, 5031.56, 12754.9", \
                        "2854.07, 3230.38, 3627.46, 5317.53, 12754.8" \
                    );
                }
                cell_rise (delay_template) {
                    index_1 ("100, 400, 1500, 5000, 15000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "269.772, 397.698, 732.373, 1480.33, 3551.57", \
                        "410.086, 539.994, 876.408, 1625.29, 3698.07", \
                        "807.354, 1027.83, 1399.03, 2148.39, 4221.99", \
                        "1167.59, 1756.63, 2667.96, 3792.83, 5888.28", \
                        "371.512, 1741.51, 3949.19, 6639.25, 10410.3" \
                    );
                }
                rise_transition (delay_template) {
                    index_1 ("100, 400, 1500, 5000, 15000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "189.35, 348.806, 773.537, 1727.16, 4372.83", \
                        "189.525, 347.28, 771.363, 1724.84, 4371.15", \
                        "422.88, 519.495, 817.777, 1722.95, 4369.2", \
                        "1239.91, 1446.44, 1745.22, 2218.49, 4396.94", \
                        "3082.16, 3689.74, 4446.53, 5208.86, 6412.99" \
                    );
                }
            }
            internal_power () {
                related_pin : "B";
                fall_power (energy_template) {
                    index_1 ("100, 400, 1500, 5000, 15000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "-7.2603e-05, -6.95602e-05, -6.74505e-05, -6.60705e-05, -6.42592e-05", \
                        "-7.85824e-05, -7.47014e-05, -7.03524e-05, -6.70118e-05, -6.33554e-05", \
                        "-8.37053e-05, -8.07431e-05, -7.63446e-05, -7.14185e-05, -6.5424e-05", \
                        "-8.35975e-05, -8.25978e-05, -8.03494e-05, -7.66322e-05, -6.99806e-05", \
                        "-6.16675e-05, -6.57121e-05, -7.02924e-05, -7.30006e-05, -7.16048e-05" \
                    );
                }
                rise_power (energy_template) {
                    index_1 ("100, 400, 1500, 5000, 15000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.000239338, 0.000240509, 0.000241325, 0.000241622, 0.000242756", \
                        "0.000234835, 0.000237488, 0.000239718, 0.000240686, 0.000239534", \
                        "0.000228245, 0.000231661, 0.00023579, 0.000238336, 0.000238407", \
                        "0.00022927, 0.000229476, 0.000231156, 0.000233582, 0.000234772", \
                        "0.000253589, 0.000248497, 0.000241406, 0.00023532, 0.000230208" \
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
