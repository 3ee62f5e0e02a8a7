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
        index_1 ("0.01, 0.06, 0.25, 1, 4");
        index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
    }
    power_lut_template (energy_template) {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.06, 0.25, 1, 4");
        index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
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
            capacitance : 0.00571909;
            rise_capacitance : 0.00577121;
            fall_capacitance : 0.00566697;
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
                        "0.0878747, 0.121184, 0.196162, 0.362188, 0.822536", \
                        "0.105532, 0.137494, 0.214524, 0.381567, 0.841772", \
                        "0.164403, 0.206673, 0.287452, 0.457204, 0.919441", \
                        "0.231497, 0.333922, 0.509691, 0.753114, 1.22539", \
                        "0.152252, 0.377769, 0.770811, 1.32767, 2.25376" \
                    );
                }
                fall_transition (delay_template) {
                    index_1 ("0.01, 0.06, 0.25, 1, 4");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.0456705, 0.0838488, 0.185227, 0.412979, 1.04537", \
                        "0.0456785, 0.083833, 0.185233, 0.412979, 1.04536", \
                        "0.0642188, 0.0927646, 0.185607, 0.412962, 1.04534", \
                        "0.139016, 0.205665, 0.319406, 0.49347, 1.0503", \
                        "0.389823, 0.5312, 0.759458, 1.07932, 1.64731" \
                    );
                }
                cell_rise (delay_template) {
                    index_1 ("0.01, 0.06, 0.25, 1, 4");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.183238, 0.327906, 0.58002, 1.10151, 2.53988", \
                        "0.208285, 0.328048, 0.586166, 1.11703, 2.55941", \
                        "0.270144, 0.3722, 0.629502, 1.17275, 2.62742", \
                        "0.487825, 0.644173, 0.920196, 1.45083, 2.91048", \
                        "0.968432, 1.25312, 1.7958, 2.62386, 4.1503" \
                    );
                }
                rise_transition (delay_template) {
                    index_1 ("0.01, 0.06, 0.25, 1, 4");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.144123, 0.266339, 0.594354, 1.33237, 3.38131", \
                        "0.144027, 0.266302, 0.594108, 1.33206, 3.38123", \
                        "0.140477, 0.264196, 0.592787, 1.33098, 3.38053", \
                        "0.261008, 0.386837, 0.631612, 1.32882, 3.37906", \
                        "0.464997, 0.714955, 1.17, 1.81056, 3.48138" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                fall_power (energy_template) {
                    index_1 ("0.01, 0.06, 0.25, 1, 4");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "-0.00364421, -0.00328619, -0.00325945, -0.00324077, -0.00323674", \
                        "-0.00387244, -0.00357556, -0.00334997, -0.00325866, -0.00327399", \
                        "-0.00455543, -0.00418627, -0.00372292, -0.00344028, -0.0032894", \
                        "-0.00478391, -0.0046259, -0.0042676, -0.00384637, -0.00349472", \
                        "-0.00257777, -0.00283129, -0.00316002, -0.00336442, -0.00335947" \
                    );
                }
                rise_power (energy_template) {
                    index_1 ("0.01, 0.06, 0.25, 1, 4");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.00925518, 0.0105665, 0.01101, 0.011117, 0.0112081", \
                        "0.00930486, 0.0100174, 0.0106123, 0.0108977, 0.0111003", \
                        "0.00883104, 0.00917729, 0.00978409, 0.0103709, 0.0108076", \
                        "0.00915786, 0.00918185, 0.00931604, 0.00965184, 0.0102303", \
                        "0.0118729, 0.0116631, 0.0112959, 0.0108606, 0.0104861" \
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
            capacitance : 0.00483672;
            rise_capacitance : 0.00483764;
            fall_capacitance : 0.00483579;
        }
        pin (B) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.0047506;
            rise_capacitance : 0.00475984;
            fall_capacitance : 0.00474136;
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
                        "0.101629, 0.136439, 0.224635, 0.42009, 0.961868", \
                        "0.111035, 0.147433, 0.237735, 0.434433, 0.976409", \
                        "0.155328, 0.20189, 0.295755, 0.495214, 1.03924", \
                        "0.178161, 0.279735, 0.464326, 0.736129, 1.29011", \
                        "-0.0353752, 0.170418, 0.549046, 1.11371, 2.10676" \
                    );
                }
                fall_transition (delay_template) {
                    index_1 ("0.01, 0.06, 0.25, 1, 4");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.064799, 0.110152, 0.230393, 0.500414, 1.25009", \
                        "0.0648154, 0.110152, 0.230393, 0.500389, 1.25007", \
                        "0.084373, 0.119742, 0.230762, 0.500419, 1.25008", \
                        "0.16075, 0.23031, 0.362221, 0.582851, 1.25525", \
                        "0.42397, 0.561148, 0.797437, 1.15056, 1.83911" \
                    );
                }
                cell_rise (delay_template) {
                    index_1 ("0.01, 0.06, 0.25, 1, 4");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.190184, 0.327298, 0.575322, 1.09502, 2.53118", \
                        "0.211979, 0.327384, 0.58528, 1.11559, 2.5568", \
                        "0.278799, 0.377355, 0.631028, 1.17263, 2.6261", \
                        "0.511627, 0.65976, 0.927865, 1.45418, 2.91015", \
                        "1.10747, 1.36233, 1.86686, 2.66362, 4.16962" \
                    );
                }
                rise_transition (delay_template) {
                    index_1 ("0.01, 0.06, 0.25, 1, 4");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.156249, 0.279342, 0.607312, 1.34509, 3.39422", \
                        "0.156248, 0.279338, 0.607336, 1.34513, 3.39437", \
                        "0.156264, 0.279344, 0.607342, 1.34513, 3.39437", \
                        "0.288921, 0.403246, 0.64991, 1.34513, 3.39438", \
                        "0.490784, 0.71837, 1.16092, 1.80586, 3.49522" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                fall_power (energy_template) {
                    index_1 ("0.01, 0.06, 0.25, 1, 4");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "-0.00321968, -0.00312858, -0.00311721, -0.003101, -0.00309313", \
                        "-0.00363076, -0.00340946, -0.00320846, -0.00311507, -0.00312656", \
                        "-0.00423899, -0.00394144, -0.0035533, -0.00329035, -0.00314101", \
                        "-0.00426963, -0.00418185, -0.00393034, -0.0035986, -0.00330534", \
                        "-0.0012562, -0.00157971, -0.00207046, -0.00250269, -0.00277001" \
                    );
                }
                rise_power (energy_template) {
                    index_1 ("0.01, 0.06, 0.25, 1, 4");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.00925032, 0.010451, 0.010854, 0.0109532, 0.0110225", \
                        "0.00922371, 0.00989955, 0.0105466, 0.010855, 0.0110578", \
                        "0.0089468, 0.00923674, 0.00979441, 0.0103707, 0.010801", \
                        "0.00952055, 0.00950012, 0.00954376, 0.00977344, 0.0102654", \
                        "0.0129228, 0.0126743, 0.0122279, 0.0116471, 0.011009" \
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
                        "0.120426, 0.155657, 0.243849, 0.439207, 0.981038", \
                        "0.134449, 0.171103, 0.261225, 0.457652, 0.999606", \
                        "0.169473, 0.212555, 0.30658, 0.505877, 1.04982", \
                        "0.192847, 0.270431, 0.419233, 0.665911, 1.22284", \
                        "-0.0412582, 0.127483, 0.444462, 0.914955, 1.75902" \
                    );
                }
                fall_transition (delay_template) {
                    index_1 ("0.01, 0.06, 0.25, 1, 4");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.0648399, 0.110154, 0.230393, 0.500414, 1.24999", \
                        "0.0648453, 0.110149, 0.230367, 0.500415, 1.25006", \
                        "0.07837, 0.117168, 0.231196, 0.500419, 1.25011", \
                        "0.171968, 0.218279, 0.32951, 0.561158, 1.25931", \
                        "0.500501, 0.571729, 0.731182, 1.01659, 1.6806" \
                    );
                }
                cell_rise (delay_template) {
                    index_1 ("0.01, 0.06, 0.25, 1, 4");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.364521, 0.453522, 0.686631, 1.2053, 2.64141", \
                        "0.362634, 0.455698, 0.692783, 1.21407, 2.65097", \
                        "0.41662, 0.510454, 0.752045, 1.2796, 2.72255", \
                        "0.716464, 0.821445, 1.05476, 1.57647, 3.02035", \
                        "1.49031, 1.68222, 2.10722, 2.82898, 4.29469" \
                    );
                }
                rise_transition (delay_template) {
                    index_1 ("0.01, 0.06, 0.25, 1, 4");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.278202, 0.402539, 0.732574, 1.47278, 3.52516", \
                        "0.278164, 0.402487, 0.732482, 1.47273, 3.52517", \
                        "0.278177, 0.402477, 0.732449, 1.47269, 3.52515", \
                        "0.377529, 0.47091, 0.753172, 1.4727, 3.52513", \
                        "0.678693, 0.872386, 1.26747, 1.8801, 3.61025" \
                    );
                }
            }
            internal_power () {
                related_pin : "B";
                fall_power (energy_template) {
                    index_1 ("0.01, 0.06, 0.25, 1, 4");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "-0.00327974, -0.00316189, -0.00311261, -0.00310096, -0.00309576", \
                        "-0.00361821, -0.00338004, -0.00318807, -0.00310841, -0.00313094", \
                        "-0.00425234, -0.0039417, -0.00354024, -0.00328203, -0.00314152", \
                        "-0.00446928, -0.00431083, -0.00398302, -0.00361192, -0.00330909", \
                        "-0.00182447, -0.00204707, -0.00236754, -0.0026318, -0.0027798" \
                    );
                }
                rise_power (energy_template) {
                    index_1 ("0.01, 0.06, 0.25, 1, 4");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.0143236, 0.0143588, 0.0143842, 0.0144524, 0.0145354", \
                        "0.0137514, 0.0138645, 0.0139922, 0.0140814, 0.0141986", \
                        "0.0131895, 0.0133244, 0.0135595, 0.0137959, 0.0139954", \
                        "0.0134438, 0.0134348, 0.0134541, 0.0135582, 0.0137794", \
                        "0.0166593, 0.0164748, 0.016096, 0.01555, 0.0148703" \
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
            capacitance : 0.00572262;
            rise_capacitance : 0.00577427;
            fall_capacitance : 0.00567097;
        }
        pin (B) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.0059789;
            rise_capacitance : 0.00603118;
            fall_capacitance : 0.00592662;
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
                        "0.12334, 0.161246, 0.247807, 0.424182, 0.892667", \
                        "0.141781, 0.179066, 0.265067, 0.441111, 0.909006", \
                        "0.220538, 0.254581, 0.338924, 0.51485, 0.983372", \
                        "0.41052, 0.476952, 0.610343, 0.820489, 1.28914", \
                        "0.571874, 0.71794, 1.01987, 1.50008, 2.3584" \
                    );
                }
                fall_transition (delay_template) {
                    index_1 ("0.01, 0.06, 0.25, 1, 4");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.116285, 0.154692, 0.255256, 0.480679, 1.11007", \
                        "0.112211, 0.151364, 0.253387, 0.480088, 1.11004", \
                        "0.110601, 0.147178, 0.249894, 0.47918, 1.10997", \
                        "0.217973, 0.266429, 0.36385, 0.537722, 1.11165", \
                        "0.537863, 0.641271, 0.835629, 1.13256, 1.68274" \
                    );
                }
                cell_rise (delay_template) {
                    index_1 ("0.01, 0.06, 0.25, 1, 4");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.590732, 0.845364, 1.34669, 2.40718, 5.33441", \
                        "0.60119, 0.836784, 1.34609, 2.42055, 5.3549", \
                        "0.637291, 0.844989, 1.36125, 2.45945, 5.41614", \
                        "0.806756, 1.02112, 1.51874, 2.61176, 5.58934", \
                        "1.2511, 1.55544, 2.21077, 3.40054, 6.31825" \
                    );
                }
                rise_transition (delay_template) {
                    index_1 ("0.01, 0.06, 0.25, 1, 4");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.459832, 0.703949, 1.36733, 2.8562, 6.98454", \
                        "0.455786, 0.703504, 1.3671, 2.8559, 6.98479", \
                        "0.454547, 0.702631, 1.36613, 2.85497, 6.98435", \
                        "0.536061, 0.742575, 1.36607, 2.85265, 6.98287", \
                        "0.948928, 1.1937, 1.79543, 3.05541, 6.98288" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                fall_power (energy_template) {
                    index_1 ("0.01, 0.06, 0.25, 1, 4");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "-0.00177421, -0.00175834, -0.00183013, -0.001862, -0.00188903", \
                        "-0.00201725, -0.00201052, -0.00200265, -0.00199907, -0.00201059", \
                        "-0.00242966, -0.00239618, -0.00235019, -0.00231293, -0.00228215", \
                        "-0.00291416, -0.00284521, -0.00272477, -0.00260001, -0.0024963", \
                        "-0.00184011, -0.00192779, -0.00205946, -0.00216972, -0.00225438" \
                    );
                }
                rise_power (energy_template) {
                    index_1 ("0.01, 0.06, 0.25, 1, 4");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.0151367, 0.0158964, 0.0161268, 0.0160712, 0.0153259", \
                        "0.0148252, 0.0154332, 0.0158169, 0.0158624, 0.0152366", \
                        "0.0143017, 0.0146065, 0.015081, 0.0154109, 0.0149372", \
                        "0.0138587, 0.0139986, 0.0142776, 0.0146057, 0.0144489", \
                        "0.0157605, 0.0156152, 0.0153712, 0.0151031, 0.0145437" \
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
                        "0.100404, 0.133641, 0.208615, 0.374671, 0.835049", \
                        "0.120799, 0.153103, 0.230072, 0.397188, 0.857446", \
                        "0.190266, 0.226749, 0.307008, 0.476827, 0.939197", \
                        "0.288736, 0.380209, 0.544046, 0.777378, 1.2472", \
                        "0.218944, 0.43, 0.814991, 1.36719, 2.28399" \
                    );
                }
                fall_transition (delay_template) {
                    index_1 ("0.01, 0.06, 0.25, 1, 4");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.0558505, 0.0935178, 0.194665, 0.422314, 1.05466", \
                        "0.0556406, 0.0933842, 0.194623, 0.422325, 1.05471", \
                        "0.0661964, 0.097168, 0.194654, 0.422318, 1.05472", \
                        "0.147929, 0.205936, 0.314853, 0.490872, 1.05775", \
                        "0.403581, 0.533592, 0.754364, 1.07033, 1.6382" \
                    );
                }
                cell_rise (delay_template) {
                    index_1 ("0.01, 0.06, 0.25, 1, 4");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.467165, 0.726647, 1.23725, 2.29919, 5.22707", \
                        "0.467231, 0.703814, 1.22331, 2.30317, 5.2401", \
                        "0.471644, 0.682062, 1.20771, 2.31518, 5.27806", \
                        "0.71691, 0.921753, 1.40791, 2.49606, 5.47478", \
                        "1.33894, 1.69259, 2.41553, 3.59282, 6.49731" \
                    );
                }
                rise_transition (delay_template) {
                    index_1 ("0.01, 0.06, 0.25, 1, 4");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.458657, 0.704353, 1.36797, 2.85652, 6.98495", \
                        "0.455563, 0.704401, 1.36787, 2.85626, 6.98501", \
                        "0.452943, 0.70323, 1.36696, 2.85536, 6.9844", \
                        "0.530629, 0.733785, 1.36178, 2.8523, 6.98269", \
                        "0.731073, 1.09995, 1.82827, 3.04305, 6.97957" \
                    );
                }
            }
            internal_power () {
                related_pin : "B";
                fall_power (energy_template) {
                    index_1 ("0.01, 0.06, 0.25, 1, 4");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "-0.00351402, -0.00311745, -0.00309701, -0.00311456, -0.00313183", \
                        "-0.00347429, -0.00317976, -0.00296152, -0.00286759, -0.00282082", \
                        "-0.00389057, -0.00351141, -0.00305506, -0.00276819, -0.00261279", \
                        "-0.00427718, -0.00402094, -0.00353531, -0.00304317, -0.00266768", \
                        "-0.00290596, -0.00300977, -0.00307302, -0.00295174, -0.00266226" \
                    );
                }
                rise_power (energy_template) {
                    index_1 ("0.01, 0.06, 0.25, 1, 4");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.0109251, 0.0117167, 0.0121585, 0.0120982, 0.0113118", \
                        "0.0106777, 0.0112982, 0.0117954, 0.0119118, 0.0112196", \
                        "0.0100242, 0.0103639, 0.0109413, 0.011384, 0.0109932", \
                        "0.0100709, 0.0101329, 0.0103126, 0.0105977, 0.0104754", \
                        "0.012226, 0.0120741, 0.0118069, 0.0114626, 0.0107448" \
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
