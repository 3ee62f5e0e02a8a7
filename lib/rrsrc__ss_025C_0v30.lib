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
    }
    power_lut_template (energy_template) {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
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
            capacitance : 0.00307501;
            rise_capacitance : 0.00308686;
            fall_capacitance : 0.00306317;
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
                        "1822.69, 2933.34, 5872.64, 12487.9, 30857.5", \
                        "2376.06, 3499.54, 6452.02, 13071.1, 31439", \
                        "4775.05, 5907.81, 8876.85, 15509.1, 33890.5", \
                        "13035.1, 15274.2, 18500.3, 25141.9, 43544.1", \
                        "29329.9, 36845.8, 46918, 57307.3, 75736.4" \
                    );
                }
                fall_transition (delay_template) {
                    index_1 ("300, 1200, 5000, 20000, 70000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "1307.07, 2679.99, 6338.33, 14566.8, 37422.5", \
                        "1306.83, 2679.98, 6338.28, 14566.9, 37422.4", \
                        "1313.79, 2679.88, 6338.24, 14566.8, 37422.4", \
                        "3918.41, 4406.78, 6657.11, 14566.7, 37422.3", \
                        "13932.5, 15659.9, 17088.7, 19116, 37454.4" \
                    );
                }
                cell_rise (delay_template) {
                    index_1 ("300, 1200, 5000, 20000, 70000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "1361.94, 2263.32, 4619.12, 9892.1, 24494.6", \
                        "1899.55, 2817.06, 5183.53, 10455.5, 25054.2", \
                        "4192.87, 5117.54, 7507.04, 12796.4, 27400.7", \
                        "10680.8, 13289.9, 16694.8, 21992, 36625.5", \
                        "20685.1, 28681.9, 39743.3, 51438, 67367.6" \
                    );
                }
                rise_transition (delay_template) {
                    index_1 ("300, 1200, 5000, 20000, 70000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "1089.3, 2241.87, 5304.96, 12178.7, 31248.9", \
                        "1080.57, 2230.1, 5290.35, 12165.2, 31240.2", \
                        "1258.5, 2229.24, 5278.78, 12151.4, 31227.8", \
                        "4717.22, 5272.43, 6429.52, 12160.7, 31216.4", \
                        "15078.2, 17525.6, 19652.8, 21064.7, 32551.4" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                fall_power (energy_template) {
                    index_1 ("300, 1200, 5000, 20000, 70000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "-7.17352e-05, -7.13417e-05, -7.13059e-05, -7.16265e-05, -7.2795e-05", \
                        "-7.31356e-05, -7.18514e-05, -7.10618e-05, -7.08046e-05, -7.09054e-05", \
                        "-7.62092e-05, -7.43942e-05, -7.25939e-05, -7.15153e-05, -7.07156e-05", \
                        "-7.79813e-05, -7.68233e-05, -7.51916e-05, -7.35131e-05, -7.19357e-05", \
                        "-6.97763e-05, -7.173e-05, -7.33048e-05, -7.3798e-05, -7.32426e-05" \
                    );
                }
                rise_power (energy_template) {
                    index_1 ("300, 1200, 5000, 20000, 70000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.000194012, 0.00019501, 0.000196257, 0.000196956, 0.000199367", \
                        "0.000190217, 0.000192788, 0.000194702, 0.000195817, 0.000196356", \
                        "0.000183215, 0.000187145, 0.000191487, 0.000194421, 0.000195887", \
                        "0.000180138, 0.000182001, 0.000185621, 0.000189889, 0.000193628", \
                        "0.000191522, 0.000189357, 0.000187568, 0.000187587, 0.00018969" \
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
            capacitance : 0.00259634;
            rise_capacitance : 0.00259414;
            fall_capacitance : 0.00259853;
        }
        pin (B) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.00250919;
            rise_capacitance : 0.00251175;
            fall_capacitance : 0.00250663;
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
                        "1509.85, 2409.41, 4789.74, 10139.1, 24996.7", \
                        "1988.57, 2900.59, 5291.82, 10646.9, 25504.7", \
                        "4122.43, 5037.92, 7441.26, 12808.2, 27679.1", \
                        "10110.7, 12479.8, 15981.1, 21371.9, 36246.2", \
                        "20135.3, 26795.1, 36727.4, 48176.2, 64901.3" \
                    );
                }
                fall_transition (delay_template) {
                    index_1 ("300, 1200, 5000, 20000, 70000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "1236.14, 2342.51, 5293.39, 11930.6, 30365.5", \
                        "1236.13, 2342.48, 5293.36, 11930.6, 30365.3", \
                        "1467.34, 2375.95, 5293.4, 11930.6, 30365.3", \
                        "4824.95, 5405.57, 6686.83, 12039.5, 30365.4", \
                        "14486.5, 16465.8, 18706, 21269.9, 32333.5" \
                    );
                }
                cell_rise (delay_template) {
                    index_1 ("300, 1200, 5000, 20000, 70000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "1536.6, 2432.51, 4773.72, 10024.4, 24593.9", \
                        "2034.15, 2951.58, 5316.96, 10578.4, 25152.3", \
                        "4309.36, 5218.53, 7599.51, 12886.3, 27484.3", \
                        "11128.9, 13507.2, 16779.1, 22057.4, 36680.7", \
                        "22968.1, 29924.1, 40227.6, 51596.8, 67421.1" \
                    );
                }
                rise_transition (delay_template) {
                    index_1 ("300, 1200, 5000, 20000, 70000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "1253.95, 2397.69, 5447.48, 12309.5, 31370.4", \
                        "1253.86, 2397.73, 5447.55, 12309.5, 31370.2", \
                        "1418.67, 2403.83, 5447.54, 12309.4, 31370.3", \
                        "5010.41, 5476, 6619.49, 12331.2, 31370.2", \
                        "15131.7, 17474, 19714.3, 21205.5, 32734" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                fall_power (energy_template) {
                    index_1 ("300, 1200, 5000, 20000, 70000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "-6.48929e-05, -6.4414e-05, -6.42919e-05, -6.45831e-05, -6.56536e-05", \
                        "-6.69036e-05, -6.53863e-05, -6.43869e-05, -6.38934e-05, -6.38179e-05", \
                        "-7.02156e-05, -6.82695e-05, -6.61729e-05, -6.48828e-05, -6.39594e-05", \
                        "-6.9277e-05, -6.91564e-05, -6.82657e-05, -6.68095e-05, -6.51864e-05", \
                        "-4.91932e-05, -5.35312e-05, -5.87328e-05, -6.25181e-05, -6.45473e-05" \
                    );
                }
                rise_power (energy_template) {
                    index_1 ("300, 1200, 5000, 20000, 70000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.000199793, 0.000201297, 0.000202406, 0.000202444, 0.000203675", \
                        "0.000194636, 0.000198047, 0.000200493, 0.000201334, 0.000200924", \
                        "0.000189063, 0.000191949, 0.000195783, 0.000198771, 0.000199953", \
                        "0.000189656, 0.000189801, 0.00019102, 0.000193415, 0.00019627", \
                        "0.000210473, 0.000206198, 0.000200556, 0.000195962, 0.00019323" \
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
                        "1753.07, 2646.17, 5020.87, 10370.1, 25225.1", \
                        "2328.36, 3225.11, 5606.94, 10957.9, 25812.1", \
                        "4666.02, 5566.79, 7955.42, 13312.8, 28181.2", \
                        "11727, 13590.4, 16664.7, 22034.2, 36910", \
                        "23387.4, 29437.5, 38584.2, 49348.3, 65811.3" \
                    );
                }
                fall_transition (delay_template) {
                    index_1 ("300, 1200, 5000, 20000, 70000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "1236.31, 2342.49, 5293.43, 11930.5, 30365.5", \
                        "1236.48, 2342.46, 5293.4, 11930.5, 30365.4", \
                        "1253.71, 2342.27, 5293.4, 11930.5, 30365.3", \
                        "3357.44, 4252.83, 6109.14, 11955.4, 30365.2", \
                        "12342.1, 14168.6, 16603.6, 19695.9, 31863.6" \
                    );
                }
                cell_rise (delay_template) {
                    index_1 ("300, 1200, 5000, 20000, 70000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "1838.79, 2755.28, 5125.92, 10405.5, 25003.3", \
                        "2364.07, 3287.87, 5670.85, 10956.5, 25555", \
                        "4660.61, 5585.35, 7981.33, 13277.9, 27892.3", \
                        "12385.2, 14271.9, 17178.7, 22475.9, 37108.1", \
                        "26933.5, 32557.8, 41625.9, 52274.5, 67873.8" \
                    );
                }
                rise_transition (delay_template) {
                    index_1 ("300, 1200, 5000, 20000, 70000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "1489.53, 2665.81, 5756.26, 12661.5, 31772.4", \
                        "1489.13, 2665.79, 5756.18, 12661.5, 31772.3", \
                        "1528.71, 2666, 5756.3, 12661.5, 31772.4", \
                        "4556.32, 5155.59, 6678.43, 12668.9, 31772.4", \
                        "14495.6, 16806.7, 19234.8, 20998.9, 33027.3" \
                    );
                }
            }
            internal_power () {
                related_pin : "B";
                fall_power (energy_template) {
                    index_1 ("300, 1200, 5000, 20000, 70000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "-6.43742e-05, -6.43069e-05, -6.44419e-05, -6.47983e-05, -6.59059e-05", \
                        "-6.46986e-05, -6.42904e-05, -6.39829e-05, -6.38245e-05, -6.39846e-05", \
                        "-6.61476e-05, -6.54774e-05, -6.47359e-05, -6.42328e-05, -6.36995e-05", \
                        "-6.7148e-05, -6.66726e-05, -6.60184e-05, -6.53191e-05, -6.45434e-05", \
                        "-5.9097e-05, -6.07789e-05, -6.26308e-05, -6.39386e-05, -6.46817e-05" \
                    );
                }
                rise_power (energy_template) {
                    index_1 ("300, 1200, 5000, 20000, 70000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.000251939, 0.000252915, 0.000254164, 0.000255058, 0.000257483", \
                        "0.000249195, 0.000250828, 0.000252404, 0.000253706, 0.000254192", \
                        "0.000245545, 0.000247303, 0.000249901, 0.000252178, 0.000253642", \
                        "0.000244725, 0.00024524, 0.000246786, 0.000249171, 0.000251579", \
                        "0.00026276, 0.000260026, 0.000256135, 0.000252883, 0.000250672" \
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
            capacitance : 0.00307817;
            rise_capacitance : 0.00308884;
            fall_capacitance : 0.0030675;
        }
        pin (B) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.00333529;
            rise_capacitance : 0.00334623;
            fall_capacitance : 0.00332434;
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
                        "2234.21, 3355.44, 6313.11, 12944.8, 31327.3", \
                        "2800.75, 3928.24, 6894.6, 13528.4, 31908.4", \
                        "5210.25, 6347.73, 9326.53, 15969.7, 34360.9", \
                        "14127.9, 15897.1, 18956.5, 25608.9, 44017.6", \
                        "33155.5, 39118, 48009.5, 57807.4, 76210.5" \
                    );
                }
                fall_transition (delay_template) {
                    index_1 ("300, 1200, 5000, 20000, 70000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "1791.15, 3177.13, 6854.36, 15103.2, 37980.5", \
                        "1790.96, 3177.09, 6854.36, 15103.2, 37980.4", \
                        "1790.07, 3177.04, 6854.22, 15103.1, 37980.4", \
                        "4014.91, 4508.3, 7074.1, 15103, 37980.2", \
                        "14327.3, 15732.5, 17069.4, 19349.1, 38000.9" \
                    );
                }
                cell_rise (delay_template) {
                    index_1 ("300, 1200, 5000, 20000, 70000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "3633.18, 5628.46, 10877.2, 22616.4, 55123.7", \
                        "4146.69, 6167.27, 11430.2, 23174.6, 55681.8", \
                        "6170.15, 8220.67, 13533.2, 25309.4, 57836.5", \
                        "13576.7, 16198.1, 21538.5, 33352.3, 65931.7", \
                        "26880.1, 34267.4, 45818, 60234.5, 92839.2" \
                    );
                }
                rise_transition (delay_template) {
                    index_1 ("300, 1200, 5000, 20000, 70000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "3047.25, 5535.34, 12143.7, 26976.2, 68140.2", \
                        "3025.71, 5510.05, 12118.4, 26957.5, 68130.4", \
                        "3007.2, 5487.45, 12092.3, 26933, 68113.8", \
                        "5045.39, 6530.28, 12149.4, 26909.8, 68094.7", \
                        "15725.2, 18205.5, 21914.7, 30339.3, 68075.5" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                fall_power (energy_template) {
                    index_1 ("300, 1200, 5000, 20000, 70000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "-5.07941e-05, -5.06666e-05, -5.05361e-05, -5.06731e-05, -5.18672e-05", \
                        "-5.13484e-05, -5.07528e-05, -5.01479e-05, -4.98154e-05, -4.99742e-05", \
                        "-5.37189e-05, -5.25751e-05, -5.12346e-05, -5.03233e-05, -4.97257e-05", \
                        "-5.57093e-05, -5.48318e-05, -5.33928e-05, -5.19093e-05, -5.07539e-05", \
                        "-4.9375e-05, -5.06472e-05, -5.18501e-05, -5.22784e-05, -5.2014e-05" \
                    );
                }
                rise_power (energy_template) {
                    index_1 ("300, 1200, 5000, 20000, 70000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.000230432, 0.000231304, 0.000232529, 0.000234147, 0.000235866", \
                        "0.000227484, 0.000229401, 0.000231064, 0.000232493, 0.000233756", \
                        "0.000220887, 0.000224233, 0.000228127, 0.000231053, 0.000232808", \
                        "0.000215232, 0.000217787, 0.000221948, 0.000226487, 0.000230437", \
                        "0.000220497, 0.000219973, 0.000220324, 0.000222214, 0.000225658" \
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
                        "2281.55, 3393.79, 6334.19, 12948.8, 31314.8", \
                        "2827.27, 3955.93, 6911.82, 13531.6, 31896.4", \
                        "5198.81, 6345.59, 9327.41, 15965, 34345.8", \
                        "13952.7, 15827, 18923.1, 25581, 43991.1", \
                        "32105, 38535, 47781.8, 57739.2, 76158.5" \
                    );
                }
                fall_transition (delay_template) {
                    index_1 ("300, 1200, 5000, 20000, 70000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "1673.14, 3045.98, 6703.67, 14931.1, 37783.6", \
                        "1673, 3045.98, 6703.59, 14931.1, 37783.6", \
                        "1672.9, 3045.85, 6703.6, 14931.1, 37783.6", \
                        "3927.46, 4384.38, 6911.12, 14930.9, 37783.6", \
                        "14339.9, 15662.8, 16938.1, 19164.5, 37800.6" \
                    );
                }
                cell_rise (delay_template) {
                    index_1 ("300, 1200, 5000, 20000, 70000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "3673.63, 5682.12, 10938.5, 22678.4, 55185.2", \
                        "4073.95, 6120.82, 11405.7, 23151.7, 55663.6", \
                        "5880.55, 7957.3, 13301.5, 25097.4, 57639.5", \
                        "12800.7, 15589.1, 20963.4, 32779.9, 65372", \
                        "24909.8, 32353.8, 44084.1, 58845.4, 91307.8" \
                    );
                }
                rise_transition (delay_template) {
                    index_1 ("300, 1200, 5000, 20000, 70000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "3047.07, 5533.47, 12141, 26973.6, 68138.2", \
                        "3027.81, 5510.45, 12117.8, 26955.6, 68128.7", \
                        "3007.21, 5487.43, 12091.7, 26931.9, 68112.7", \
                        "5591.11, 6918.9, 12251.5, 26908.5, 68093.5", \
                        "16536.1, 19181.1, 23001.4, 31050, 68074.5" \
                    );
                }
            }
            internal_power () {
                related_pin : "B";
                fall_power (energy_template) {
                    index_1 ("300, 1200, 5000, 20000, 70000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "-6.99924e-05, -6.95174e-05, -6.9437e-05, -6.97598e-05, -7.10626e-05", \
                        "-7.18857e-05, -7.0287e-05, -6.92902e-05, -6.89821e-05, -6.91819e-05", \
                        "-7.66808e-05, -7.39977e-05, -7.14063e-05, -6.99628e-05, -6.91151e-05", \
                        "-8.05356e-05, -7.86118e-05, -7.57722e-05, -7.30313e-05, -7.08645e-05", \
                        "-7.43205e-05, -7.54841e-05, -7.61084e-05, -7.55369e-05, -7.37483e-05" \
                    );
                }
                rise_power (energy_template) {
                    index_1 ("300, 1200, 5000, 20000, 70000");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.000239822, 0.000240996, 0.000242365, 0.000243546, 0.000245913", \
                        "0.000236044, 0.000238636, 0.000240941, 0.000242368, 0.000243532", \
                        "0.000227782, 0.000232044, 0.000236994, 0.000240557, 0.000242698", \
                        "0.000222905, 0.000225389, 0.000229913, 0.000235144, 0.000239765", \
                        "0.000232548, 0.000231237, 0.00023051, 0.000231641, 0.000234907" \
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
