/* Written by char/liberty.tcl from ngspice runs on the netlists of signoff extract. */
library (rrsrc__ss_025C_0v30) {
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
    default_max_transition : 70000;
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
    operating_conditions (ss_025C_0v30) {
        process : 1;
        temperature : 25;
        voltage : 0.30;
    }
    default_operating_conditions : ss_025C_0v30;
    lu_table_template (delay_template) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("300, 1200, 5000, 20000, 70000");
        index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
    }
    power_lut_template (energy_template) {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("300, 1200, 5000, 20000, 70000");
        index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
    }
    cell (rrsrc__inv_1) {
        area : 5.0048;
        cell_leakage_power : 1.76068e-05;
        leakage_power () { when : "!A"; value : 8.80395e-06; }
        leakage_power () { when : "A"; value : 2.64096e-05; }
        pg_pin (VGND) { pg_type : primary_ground; voltage_name : VGND; }
        pg_pin (VNB) { pg_type : pwell; voltage_name : VNB; physical_connection : device_layer; }
        pg_pin (VPB) { pg_type : nwell; voltage_name : VPB; physical_connection : device_layer; }
        pg_pin (VPWR) { pg_type : primary_power; voltage_name : VPWR; }
        pin (A) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.00307773;
            rise_capacitance : 0.00308946;
            fall_capacitance : 0.00306601;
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
                    index_1 ("300, 1200, 5000, 20000, 70000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "1813.7, 2927, 5856.32, 12480.4, 30857.5", \
                        "2373.46, 3496.52, 6447.47, 13059.7, 31410.2", \
                        "4776.19, 5907.78, 8874.85, 15504.8, 33875.2", \
                        "13034.5, 15274.1, 18502, 25146.4, 43559.2", \
                        "29329.4, 36845.6, 46918.4, 57309.3, 75744.2" \
                    );
                }
                fall_transition (delay_template) {
                    index_1 ("300, 1200, 5000, 20000, 70000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "1308.56, 2678.75, 6336.82, 14565.5, 37420.9", \
                        "1308.71, 2678.87, 6336.73, 14565.3, 37421", \
                        "1316.66, 2679.71, 6336.73, 14565.3, 37421", \
                        "3919.75, 4408, 6656.44, 14565.1, 37420.8", \
                        "13928.2, 15657.2, 17087.6, 19115.6, 37453.5" \
                    );
                }
                cell_rise (delay_template) {
                    index_1 ("300, 1200, 5000, 20000, 70000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "1354.11, 2257.32, 4604.5, 9883.93, 24494.7", \
                        "1893.74, 2811.13, 5177.29, 10445.2, 25026.4", \
                        "4195.67, 5120.77, 7503.96, 12787.2, 27387.8", \
                        "10684.4, 13292.6, 16698, 21997.9, 36632.4", \
                        "20691.1, 28685.8, 39745.8, 51440.6, 67375.5" \
                    );
                }
                rise_transition (delay_template) {
                    index_1 ("300, 1200, 5000, 20000, 70000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "1090.48, 2240.17, 5303.8, 12177.4, 31247.7", \
                        "1082, 2228.38, 5289.57, 12164.3, 31238.6", \
                        "1260.04, 2229.87, 5277.82, 12150.5, 31226.5", \
                        "4713.31, 5268.53, 6427.57, 12161.2, 31214.9", \
                        "15072.3, 17521.3, 19648.9, 21062.3, 32549.8" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                fall_power (energy_template) {
                    index_1 ("300, 1200, 5000, 20000, 70000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "-7.21673e-05, -7.18824e-05, -7.21342e-05, -7.29658e-05, -7.44573e-05", \
                        "-7.31122e-05, -7.19211e-05, -7.13877e-05, -7.11867e-05, -7.15377e-05", \
                        "-7.6205e-05, -7.42898e-05, -7.25676e-05, -7.14338e-05, -7.07909e-05", \
                        "-7.79474e-05, -7.67945e-05, -7.51507e-05, -7.34611e-05, -7.18905e-05", \
                        "-6.97493e-05, -7.17033e-05, -7.32838e-05, -7.37725e-05, -7.3204e-05" \
                    );
                }
                rise_power (energy_template) {
                    index_1 ("300, 1200, 5000, 20000, 70000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.000194388, 0.000195319, 0.000197097, 0.000198765, 0.000200897", \
                        "0.000189729, 0.00019239, 0.000194408, 0.00019544, 0.000195457", \
                        "0.000183373, 0.000187178, 0.000191332, 0.000193974, 0.000195137", \
                        "0.000180222, 0.000182118, 0.000185704, 0.000189919, 0.000193328", \
                        "0.000191573, 0.000189405, 0.000187616, 0.000187614, 0.00018969" \
                    );
                }
            }
        }
    }
    cell (rrsrc__nand2_1) {
        area : 8.7584;
        cell_leakage_power : 2.55027e-05;
        leakage_power () { when : "!A&!B"; value : 9.67455e-06; }
        leakage_power () { when : "!A&B"; value : 1.9933e-05; }
        leakage_power () { when : "A&!B"; value : 1.96145e-05; }
        leakage_power () { when : "A&B"; value : 5.27886e-05; }
        pg_pin (VGND) { pg_type : primary_ground; voltage_name : VGND; }
        pg_pin (VNB) { pg_type : pwell; voltage_name : VNB; physical_connection : device_layer; }
        pg_pin (VPB) { pg_type : nwell; voltage_name : VPB; physical_connection : device_layer; }
        pg_pin (VPWR) { pg_type : primary_power; voltage_name : VPWR; }
        pin (A) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.00259734;
            rise_capacitance : 0.00259683;
            fall_capacitance : 0.00259784;
        }
        pin (B) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.00250983;
            rise_capacitance : 0.00251262;
            fall_capacitance : 0.00250704;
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
                    index_1 ("300, 1200, 5000, 20000, 70000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "1504.33, 2404.49, 4779.45, 10132.3, 24996.8", \
                        "1987.04, 2898.59, 5288.13, 10638.2, 25475.8", \
                        "4121.61, 5037.05, 7440.32, 12806, 27670.6", \
                        "10111.4, 12480.5, 15981.9, 21371, 36242.1", \
                        "20136.2, 26795.8, 36728.4, 48178.2, 64905.4" \
                    );
                }
                fall_transition (delay_template) {
                    index_1 ("300, 1200, 5000, 20000, 70000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "1237.09, 2341.78, 5291.72, 11929.1, 30363.6", \
                        "1237.21, 2341.92, 5291.67, 11928.7, 30363.5", \
                        "1470.33, 2377.17, 5291.63, 11929, 30363.5", \
                        "4822.85, 5404.88, 6685.87, 12039.2, 30362.7", \
                        "14482.9, 16463.5, 18704, 21267.9, 32329.5" \
                    );
                }
                cell_rise (delay_template) {
                    index_1 ("300, 1200, 5000, 20000, 70000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "1529.53, 2426.59, 4759.13, 10016.3, 24594", \
                        "2031.82, 2948.79, 5312.58, 10568.7, 25125.3", \
                        "4307.76, 5216.61, 7598.17, 12883.1, 27471.8", \
                        "11132, 13510.1, 16782.2, 22063.7, 36668.1", \
                        "22972.9, 29927.5, 40229.8, 51599.9, 67428.7" \
                    );
                }
                rise_transition (delay_template) {
                    index_1 ("300, 1200, 5000, 20000, 70000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "1253.56, 2396.5, 5446.83, 12308.7, 31369", \
                        "1254.46, 2396.5, 5446.42, 12308.6, 31368.8", \
                        "1421.35, 2403.73, 5446.39, 12308.6, 31368", \
                        "5006.16, 5472.62, 6617.89, 12331.2, 31368.3", \
                        "15126.4, 17469.9, 19711.1, 21203.7, 32731.5" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                fall_power (energy_template) {
                    index_1 ("300, 1200, 5000, 20000, 70000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "-6.54271e-05, -6.50469e-05, -6.51265e-05, -6.58865e-05, -6.73003e-05", \
                        "-6.6858e-05, -6.5369e-05, -6.4528e-05, -6.42048e-05, -6.44558e-05", \
                        "-7.03593e-05, -6.82897e-05, -6.62437e-05, -6.48751e-05, -6.39558e-05", \
                        "-6.92362e-05, -6.91245e-05, -6.8218e-05, -6.67889e-05, -6.52093e-05", \
                        "-4.91647e-05, -5.35048e-05, -5.87091e-05, -6.24914e-05, -6.45064e-05" \
                    );
                }
                rise_power (energy_template) {
                    index_1 ("300, 1200, 5000, 20000, 70000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.000200293, 0.000201558, 0.000203271, 0.000204274, 0.000205205", \
                        "0.000194512, 0.000197876, 0.000200331, 0.000201004, 0.000200115", \
                        "0.000188952, 0.000191721, 0.000195717, 0.00019854, 0.000199234", \
                        "0.000189729, 0.000189915, 0.000191089, 0.000193472, 0.000195761", \
                        "0.000210518, 0.00020624, 0.000200598, 0.000195979, 0.0001932" \
                    );
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_fall (delay_template) {
                    index_1 ("300, 1200, 5000, 20000, 70000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "1744.89, 2640.3, 5005, 10361.4, 25229.2", \
                        "2326.33, 3222.8, 5602.79, 10947.9, 25785.9", \
                        "4667.48, 5568.79, 7956.64, 13314.4, 28173.7", \
                        "11722.9, 13587.1, 16662.6, 22034.7, 36909.4", \
                        "23384, 29435.7, 38583, 49348.3, 65813.5" \
                    );
                }
                fall_transition (delay_template) {
                    index_1 ("300, 1200, 5000, 20000, 70000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "1237.11, 2341.67, 5291.41, 11929, 30363.6", \
                        "1236.88, 2341.99, 5292, 11929, 30363.4", \
                        "1255.51, 2342.57, 5291.56, 11929, 30363.4", \
                        "3362.4, 4253.46, 6110.9, 11954, 30363.2", \
                        "12329.5, 14161.7, 16601.3, 19693.6, 31860.6" \
                    );
                }
                cell_rise (delay_template) {
                    index_1 ("300, 1200, 5000, 20000, 70000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "1828.26, 2744.22, 5113.95, 10399.8, 25006", \
                        "2358.03, 3280.9, 5669.64, 10948.9, 25529.3", \
                        "4652.49, 5579.23, 7979.49, 13277.4, 27882.4", \
                        "12395.9, 14280, 17185.1, 22485.1, 37115.2", \
                        "26950.6, 32568.7, 41632.6, 52280, 67883.8" \
                    );
                }
                rise_transition (delay_template) {
                    index_1 ("300, 1200, 5000, 20000, 70000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "1488.35, 2665.1, 5759.16, 12663.5, 31773", \
                        "1488.76, 2665.11, 5759.12, 12663.4, 31773", \
                        "1529.31, 2664.94, 5759.36, 12663.5, 31772.7", \
                        "4556.47, 5153.95, 6679.6, 12669.8, 31772.7", \
                        "14499.6, 16807.6, 19234.1, 20998.3, 33029.3" \
                    );
                }
            }
            internal_power () {
                related_pin : "B";
                fall_power (energy_template) {
                    index_1 ("300, 1200, 5000, 20000, 70000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "-6.49313e-05, -6.48888e-05, -6.51861e-05, -6.60568e-05, -6.75803e-05", \
                        "-6.45061e-05, -6.41923e-05, -6.41327e-05, -6.41557e-05, -6.4605e-05", \
                        "-6.6144e-05, -6.53585e-05, -6.46812e-05, -6.41254e-05, -6.36797e-05", \
                        "-6.71046e-05, -6.66307e-05, -6.59699e-05, -6.52648e-05, -6.45201e-05", \
                        "-5.90566e-05, -6.07418e-05, -6.25937e-05, -6.3908e-05, -6.46391e-05" \
                    );
                }
                rise_power (energy_template) {
                    index_1 ("300, 1200, 5000, 20000, 70000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.000252121, 0.000252894, 0.000255286, 0.000257132, 0.000259252", \
                        "0.000248817, 0.000250411, 0.000252545, 0.000253598, 0.000253533", \
                        "0.000245059, 0.00024689, 0.000249976, 0.000252286, 0.000253192", \
                        "0.000245114, 0.000245618, 0.000247173, 0.000249525, 0.000251459", \
                        "0.000262978, 0.000260232, 0.000256345, 0.000253108, 0.000250881" \
                    );
                }
            }
        }
    }
    cell (rrsrc__nor2_1) {
        area : 8.7584;
        cell_leakage_power : 2.00341e-05;
        leakage_power () { when : "!A&!B"; value : 1.7397e-05; }
        leakage_power () { when : "!A&B"; value : 2.63948e-05; }
        leakage_power () { when : "A&!B"; value : 2.52652e-05; }
        leakage_power () { when : "A&B"; value : 1.10794e-05; }
        pg_pin (VGND) { pg_type : primary_ground; voltage_name : VGND; }
        pg_pin (VNB) { pg_type : pwell; voltage_name : VNB; physical_connection : device_layer; }
        pg_pin (VPB) { pg_type : nwell; voltage_name : VPB; physical_connection : device_layer; }
        pg_pin (VPWR) { pg_type : primary_power; voltage_name : VPWR; }
        pin (A) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.00308191;
            rise_capacitance : 0.00309351;
            fall_capacitance : 0.00307031;
        }
        pin (B) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.00333858;
            rise_capacitance : 0.00334993;
            fall_capacitance : 0.00332722;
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
                    index_1 ("300, 1200, 5000, 20000, 70000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "2227.25, 3350.03, 6297.52, 12937.8, 31327.6", \
                        "2799.89, 3926.27, 6890.77, 13517.5, 31879.9", \
                        "5212.32, 6348.31, 9324.98, 15966, 34346", \
                        "14128.7, 15897.8, 18958.6, 25613.9, 44033", \
                        "33156.6, 39119.3, 48010.5, 57809.3, 76218.5" \
                    );
                }
                fall_transition (delay_template) {
                    index_1 ("300, 1200, 5000, 20000, 70000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "1790.95, 3175.76, 6852.78, 15101.7, 37979.1", \
                        "1790.97, 3175.71, 6853.08, 15102, 37979", \
                        "1791.71, 3176.28, 6852.92, 15101.8, 37978.6", \
                        "4014.99, 4510.84, 7073.16, 15101.7, 37978.8", \
                        "14323.5, 15730, 17067.6, 19348.4, 37999.5" \
                    );
                }
                cell_rise (delay_template) {
                    index_1 ("300, 1200, 5000, 20000, 70000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "3625.24, 5621.85, 10863, 22608.2, 55124.2", \
                        "4138.01, 6159.26, 11425.4, 23165.4, 55655.4", \
                        "6172.66, 8222.49, 13532.4, 25305.2, 57827.2", \
                        "13578.3, 16199.5, 21541.9, 33356.9, 65932.9", \
                        "26886.2, 34271.5, 45820.6, 60237.2, 92845.2" \
                    );
                }
                rise_transition (delay_template) {
                    index_1 ("300, 1200, 5000, 20000, 70000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "3046.98, 5534.61, 12142.7, 26975.2, 68139.7", \
                        "3025.21, 5509.36, 12118.2, 26956.9, 68129.2", \
                        "3007.16, 5487.48, 12092.1, 26932.5, 68113.2", \
                        "5044.38, 6528.68, 12148.6, 26909.6, 68094.1", \
                        "15719.2, 18201.1, 21911.5, 30337.5, 68074.2" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                fall_power (energy_template) {
                    index_1 ("300, 1200, 5000, 20000, 70000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "-5.11869e-05, -5.11496e-05, -5.13279e-05, -5.20144e-05, -5.35376e-05", \
                        "-5.12947e-05, -5.07471e-05, -5.04585e-05, -5.01899e-05, -5.06017e-05", \
                        "-5.36832e-05, -5.24473e-05, -5.1189e-05, -5.02261e-05, -4.97864e-05", \
                        "-5.56583e-05, -5.47874e-05, -5.33346e-05, -5.18424e-05, -5.06974e-05", \
                        "-4.93438e-05, -5.06115e-05, -5.18198e-05, -5.22402e-05, -5.19626e-05" \
                    );
                }
                rise_power (energy_template) {
                    index_1 ("300, 1200, 5000, 20000, 70000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.000231077, 0.00023212, 0.000233501, 0.00023493, 0.000237306", \
                        "0.000227078, 0.000229116, 0.000231097, 0.000232682, 0.000234176", \
                        "0.000221058, 0.000224215, 0.000228061, 0.000230852, 0.000232688", \
                        "0.000215276, 0.000217856, 0.000222062, 0.000226568, 0.000230317", \
                        "0.000220547, 0.000220021, 0.000220375, 0.000222277, 0.000225748" \
                    );
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_fall (delay_template) {
                    index_1 ("300, 1200, 5000, 20000, 70000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "2272.19, 3387.15, 6317.81, 12941.2, 31314.7", \
                        "2824, 3952.98, 6907.28, 13520.1, 31867.5", \
                        "5200, 6345.47, 9325.48, 15960.6, 34330.4", \
                        "13952, 15827.4, 18924.6, 25585.4, 44006.1", \
                        "32104.4, 38534.6, 47782.1, 57740.7, 76166.1" \
                    );
                }
                fall_transition (delay_template) {
                    index_1 ("300, 1200, 5000, 20000, 70000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "1672.41, 3044.08, 6701.95, 14929.6, 37782.2", \
                        "1672.47, 3044.83, 6701.89, 14929.7, 37782.1", \
                        "1673.04, 3043.63, 6701.86, 14929.7, 37781.8", \
                        "3927.83, 4386.63, 6909.93, 14929.3, 37781.9", \
                        "14335.8, 15660.2, 16936.2, 19163.1, 37801.2" \
                    );
                }
                cell_rise (delay_template) {
                    index_1 ("300, 1200, 5000, 20000, 70000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "3667.67, 5675.36, 10927.4, 22669.2, 55185.3", \
                        "4063.14, 6111.3, 11395.9, 23144.3, 55636.1", \
                        "5884.19, 7961.27, 13301.8, 25093.2, 57623.8", \
                        "12804.4, 15592.3, 20967.1, 32785.9, 65374.1", \
                        "24915.9, 32358, 44086.9, 58848.1, 91313.5" \
                    );
                }
                rise_transition (delay_template) {
                    index_1 ("300, 1200, 5000, 20000, 70000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "3046.69, 5533.11, 12140.3, 26972.6, 68137.8", \
                        "3027.04, 5509.67, 12116.9, 26955, 68127.5", \
                        "3007.35, 5487.51, 12091.6, 26931.4, 68111.8", \
                        "5587.74, 6916.04, 12251, 26908.3, 68092.9", \
                        "16531, 19176.8, 22997.9, 31047.6, 68073.8" \
                    );
                }
            }
            internal_power () {
                related_pin : "B";
                fall_power (energy_template) {
                    index_1 ("300, 1200, 5000, 20000, 70000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "-7.04218e-05, -7.00403e-05, -7.0254e-05, -7.11003e-05, -7.2706e-05", \
                        "-7.1865e-05, -7.03644e-05, -6.96233e-05, -6.93581e-05, -6.97902e-05", \
                        "-7.66679e-05, -7.38942e-05, -7.13841e-05, -6.98851e-05, -6.91978e-05", \
                        "-8.04888e-05, -7.85854e-05, -7.5734e-05, -7.29793e-05, -7.08221e-05", \
                        "-7.42923e-05, -7.54556e-05, -7.6088e-05, -7.55116e-05, -7.37114e-05" \
                    );
                }
                rise_power (energy_template) {
                    index_1 ("300, 1200, 5000, 20000, 70000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.000240234, 0.000241365, 0.00024319, 0.000245083, 0.000247473", \
                        "0.000235523, 0.000238225, 0.000240743, 0.000242368, 0.000243202", \
                        "0.000227982, 0.000232137, 0.00023694, 0.000240347, 0.000242339", \
                        "0.000223005, 0.0002255, 0.000230036, 0.0002353, 0.000239675", \
                        "0.000232611, 0.000231297, 0.00023057, 0.000231707, 0.000234997" \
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
