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
    default_max_transition : 8;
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
        index_1 ("0.01, 0.06, 0.3, 1.5, 8");
        index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
    }
    power_lut_template (energy_template) {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.06, 0.3, 1.5, 8");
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
            capacitance : 0.00571878;
            rise_capacitance : 0.00576988;
            fall_capacitance : 0.00566769;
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
                    index_1 ("0.01, 0.06, 0.3, 1.5, 8");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.0878747, 0.121184, 0.196162, 0.362188, 0.822536", \
                        "0.105532, 0.137494, 0.214524, 0.381567, 0.841772", \
                        "0.174643, 0.222181, 0.307047, 0.477201, 0.939786", \
                        "0.235569, 0.366321, 0.591212, 0.903409, 1.43003", \
                        "-0.072836, 0.243007, 0.804701, 1.61947, 3.00119" \
                    );
                }
                fall_transition (delay_template) {
                    index_1 ("0.01, 0.06, 0.3, 1.5, 8");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.0456705, 0.0838488, 0.185227, 0.412979, 1.04537", \
                        "0.0456785, 0.083833, 0.185233, 0.412979, 1.04536", \
                        "0.0691955, 0.101701, 0.188466, 0.412985, 1.04538", \
                        "0.185464, 0.268278, 0.406285, 0.608931, 1.09983", \
                        "0.658267, 0.870148, 1.20778, 1.66623, 2.45388" \
                    );
                }
                cell_rise (delay_template) {
                    index_1 ("0.01, 0.06, 0.3, 1.5, 8");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.183238, 0.327906, 0.58002, 1.10151, 2.53988", \
                        "0.208285, 0.328048, 0.586166, 1.11703, 2.55941", \
                        "0.29105, 0.390455, 0.645448, 1.189, 2.64553", \
                        "0.583717, 0.773929, 1.11668, 1.65569, 3.1088", \
                        "1.49195, 1.86626, 2.581, 3.71838, 5.7931" \
                    );
                }
                rise_transition (delay_template) {
                    index_1 ("0.01, 0.06, 0.3, 1.5, 8");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.144123, 0.266339, 0.594354, 1.33237, 3.38131", \
                        "0.144027, 0.266302, 0.594108, 1.33206, 3.38123", \
                        "0.14246, 0.263646, 0.592417, 1.33074, 3.38039", \
                        "0.305139, 0.465772, 0.726262, 1.35095, 3.37852", \
                        "0.658535, 0.98333, 1.59836, 2.5345, 4.17439" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                fall_power (energy_template) {
                    index_1 ("0.01, 0.06, 0.3, 1.5, 8");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "-0.00364421, -0.00328619, -0.00325945, -0.00324077, -0.00323674", \
                        "-0.00387244, -0.00357556, -0.00334997, -0.00325866, -0.00327399", \
                        "-0.00463307, -0.0042685, -0.00379999, -0.00348535, -0.00330798", \
                        "-0.00454544, -0.00449578, -0.00428504, -0.0039324, -0.00356231", \
                        "0.00118245, 0.000694515, -0.000128743, -0.00106384, -0.00197005" \
                    );
                }
                rise_power (energy_template) {
                    index_1 ("0.01, 0.06, 0.3, 1.5, 8");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.00925518, 0.0105665, 0.01101, 0.011117, 0.0112081", \
                        "0.00930486, 0.0100174, 0.0106123, 0.0108977, 0.0111003", \
                        "0.00881123, 0.00910692, 0.00967, 0.0102701, 0.0107511", \
                        "0.00956324, 0.00951521, 0.00950033, 0.00963869, 0.0100728", \
                        "0.0157848, 0.0154646, 0.0148475, 0.0139509, 0.0126767" \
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
            capacitance : 0.00483505;
            rise_capacitance : 0.00483382;
            fall_capacitance : 0.00483628;
        }
        pin (B) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.00475052;
            rise_capacitance : 0.00475882;
            fall_capacitance : 0.00474221;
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
                    index_1 ("0.01, 0.06, 0.3, 1.5, 8");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.101629, 0.136439, 0.224635, 0.42009, 0.961868", \
                        "0.111035, 0.147433, 0.237735, 0.434433, 0.976409", \
                        "0.162123, 0.213531, 0.311619, 0.511482, 1.05587", \
                        "0.157881, 0.283789, 0.513379, 0.851097, 1.45875", \
                        "-0.437279, -0.153533, 0.374385, 1.17279, 2.5924" \
                    );
                }
                fall_transition (delay_template) {
                    index_1 ("0.01, 0.06, 0.3, 1.5, 8");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.064799, 0.110152, 0.230393, 0.500414, 1.25009", \
                        "0.0648154, 0.110152, 0.230393, 0.500389, 1.25007", \
                        "0.0877272, 0.128796, 0.234072, 0.500417, 1.2501", \
                        "0.210681, 0.294226, 0.446691, 0.694889, 1.30605", \
                        "0.706251, 0.906551, 1.24532, 1.72981, 2.61893" \
                    );
                }
                cell_rise (delay_template) {
                    index_1 ("0.01, 0.06, 0.3, 1.5, 8");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.190184, 0.327298, 0.575322, 1.09502, 2.53118", \
                        "0.211979, 0.327384, 0.58528, 1.11559, 2.5568", \
                        "0.299925, 0.396231, 0.647372, 1.18895, 2.64424", \
                        "0.622717, 0.800219, 1.13093, 1.6628, 3.11046", \
                        "1.8006, 2.13298, 2.78368, 3.85017, 5.85852" \
                    );
                }
                rise_transition (delay_template) {
                    index_1 ("0.01, 0.06, 0.3, 1.5, 8");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.156249, 0.279342, 0.607312, 1.34509, 3.39422", \
                        "0.156248, 0.279338, 0.607336, 1.34513, 3.39437", \
                        "0.15817, 0.279336, 0.607345, 1.34513, 3.39437", \
                        "0.332064, 0.486198, 0.742745, 1.36848, 3.39438", \
                        "0.693408, 0.978947, 1.55231, 2.47626, 4.1486" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                fall_power (energy_template) {
                    index_1 ("0.01, 0.06, 0.3, 1.5, 8");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "-0.00321968, -0.00312858, -0.00311721, -0.003101, -0.00309313", \
                        "-0.00363076, -0.00340946, -0.00320846, -0.00311507, -0.00312656", \
                        "-0.00430442, -0.00401434, -0.00361807, -0.00332963, -0.003158", \
                        "-0.00388809, -0.00391357, -0.00382827, -0.00359724, -0.00332413", \
                        "0.00348819, 0.00294422, 0.00196035, 0.000730368, -0.000640539" \
                    );
                }
                rise_power (energy_template) {
                    index_1 ("0.01, 0.06, 0.3, 1.5, 8");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.00925032, 0.010451, 0.010854, 0.0109532, 0.0110225", \
                        "0.00922371, 0.00989955, 0.0105466, 0.010855, 0.0110578", \
                        "0.00895804, 0.00919651, 0.00969649, 0.0102746, 0.0107467", \
                        "0.0100399, 0.00995228, 0.00985042, 0.00986378, 0.0101636", \
                        "0.0177741, 0.0174003, 0.0166886, 0.0156409, 0.0140411" \
                    );
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_fall (delay_template) {
                    index_1 ("0.01, 0.06, 0.3, 1.5, 8");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.120426, 0.155657, 0.243849, 0.439207, 0.981038", \
                        "0.134449, 0.171103, 0.261225, 0.457652, 0.999606", \
                        "0.174758, 0.220262, 0.317463, 0.517214, 1.06148", \
                        "0.172674, 0.270599, 0.454278, 0.741091, 1.33849", \
                        "-0.481905, -0.249258, 0.202539, 0.886779, 2.083" \
                    );
                }
                fall_transition (delay_template) {
                    index_1 ("0.01, 0.06, 0.3, 1.5, 8");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.0648399, 0.110154, 0.230393, 0.500414, 1.24999", \
                        "0.0648453, 0.110149, 0.230367, 0.500415, 1.25006", \
                        "0.0849127, 0.123408, 0.234194, 0.50041, 1.25011", \
                        "0.231695, 0.283575, 0.402386, 0.641011, 1.2983", \
                        "0.860155, 0.957584, 1.17261, 1.53819, 2.30247" \
                    );
                }
                cell_rise (delay_template) {
                    index_1 ("0.01, 0.06, 0.3, 1.5, 8");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.364521, 0.453522, 0.686631, 1.2053, 2.64141", \
                        "0.362634, 0.455698, 0.692783, 1.21407, 2.65097", \
                        "0.435573, 0.528795, 0.770005, 1.29801, 2.74182", \
                        "0.873661, 1.0015, 1.27147, 1.78757, 3.22586", \
                        "2.32817, 2.57212, 3.12083, 4.09482, 6.01042" \
                    );
                }
                rise_transition (delay_template) {
                    index_1 ("0.01, 0.06, 0.3, 1.5, 8");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.278202, 0.402539, 0.732574, 1.47278, 3.52516", \
                        "0.278164, 0.402487, 0.732482, 1.47273, 3.52517", \
                        "0.278181, 0.402476, 0.732457, 1.4727, 3.52513", \
                        "0.458924, 0.576726, 0.826418, 1.48531, 3.52513", \
                        "0.907852, 1.15797, 1.6931, 2.57393, 4.23267" \
                    );
                }
            }
            internal_power () {
                related_pin : "B";
                fall_power (energy_template) {
                    index_1 ("0.01, 0.06, 0.3, 1.5, 8");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "-0.00327974, -0.00316189, -0.00311261, -0.00310096, -0.00309576", \
                        "-0.00361821, -0.00338004, -0.00318807, -0.00310841, -0.00313094", \
                        "-0.0043312, -0.00401641, -0.00360374, -0.00332133, -0.00315843", \
                        "-0.00419039, -0.00412668, -0.00392965, -0.00363095, -0.00333058", \
                        "0.00287633, 0.00239215, 0.00154093, 0.000510126, -0.000645283" \
                    );
                }
                rise_power (energy_template) {
                    index_1 ("0.01, 0.06, 0.3, 1.5, 8");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.0143236, 0.0143588, 0.0143842, 0.0144524, 0.0145354", \
                        "0.0137514, 0.0138645, 0.0139922, 0.0140814, 0.0141986", \
                        "0.0131528, 0.0132738, 0.0135003, 0.0137487, 0.0139669", \
                        "0.0138914, 0.013833, 0.0137478, 0.0137078, 0.0137987", \
                        "0.0215022, 0.0212225, 0.0206122, 0.0196204, 0.0180171" \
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
            capacitance : 0.00572263;
            rise_capacitance : 0.00577408;
            fall_capacitance : 0.00567117;
        }
        pin (B) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.00597922;
            rise_capacitance : 0.00603134;
            fall_capacitance : 0.00592711;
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
                    index_1 ("0.01, 0.06, 0.3, 1.5, 8");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.12334, 0.161246, 0.247807, 0.424182, 0.892667", \
                        "0.141781, 0.179066, 0.265067, 0.441111, 0.909006", \
                        "0.241612, 0.275725, 0.359054, 0.534878, 1.00349", \
                        "0.47227, 0.556348, 0.726295, 0.993492, 1.49441", \
                        "0.501252, 0.711112, 1.15264, 1.86779, 3.15951" \
                    );
                }
                fall_transition (delay_template) {
                    index_1 ("0.01, 0.06, 0.3, 1.5, 8");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.116285, 0.154692, 0.255256, 0.480679, 1.11007", \
                        "0.112211, 0.151364, 0.253387, 0.480088, 1.11004", \
                        "0.116659, 0.150845, 0.249323, 0.478943, 1.10994", \
                        "0.277966, 0.338375, 0.456605, 0.644967, 1.15292", \
                        "0.887914, 1.04111, 1.3248, 1.74623, 2.50439" \
                    );
                }
                cell_rise (delay_template) {
                    index_1 ("0.01, 0.06, 0.3, 1.5, 8");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.590732, 0.845364, 1.34669, 2.40718, 5.33441", \
                        "0.60119, 0.836784, 1.34609, 2.42055, 5.3549", \
                        "0.649564, 0.855055, 1.36987, 2.47001, 5.43037", \
                        "0.880043, 1.12417, 1.64266, 2.72448, 5.69719", \
                        "1.81875, 2.19169, 2.97155, 4.36649, 7.45888" \
                    );
                }
                rise_transition (delay_template) {
                    index_1 ("0.01, 0.06, 0.3, 1.5, 8");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.459832, 0.703949, 1.36733, 2.8562, 6.98454", \
                        "0.455786, 0.703504, 1.3671, 2.8559, 6.98479", \
                        "0.45477, 0.702529, 1.36588, 2.85476, 6.98421", \
                        "0.650665, 0.829867, 1.4072, 2.85173, 6.9821", \
                        "1.26615, 1.54522, 2.24744, 3.63312, 7.26364" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                fall_power (energy_template) {
                    index_1 ("0.01, 0.06, 0.3, 1.5, 8");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "-0.00177421, -0.00175834, -0.00183013, -0.001862, -0.00188903", \
                        "-0.00201725, -0.00201052, -0.00200265, -0.00199907, -0.00201059", \
                        "-0.00249833, -0.00245605, -0.00239973, -0.00235383, -0.00231623", \
                        "-0.00292209, -0.00287145, -0.00276625, -0.00264086, -0.00252673", \
                        "0.00107516, 0.000814029, 0.000318499, -0.000302801, -0.00101064" \
                    );
                }
                rise_power (energy_template) {
                    index_1 ("0.01, 0.06, 0.3, 1.5, 8");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.0151367, 0.0158964, 0.0161268, 0.0160712, 0.0153259", \
                        "0.0148252, 0.0154332, 0.0158169, 0.0158624, 0.0152366", \
                        "0.0142235, 0.0145034, 0.0149628, 0.0153192, 0.0148806", \
                        "0.0139748, 0.0140405, 0.0142037, 0.0144348, 0.0142855", \
                        "0.0193429, 0.0190797, 0.0185579, 0.0177996, 0.0165333" \
                    );
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_fall (delay_template) {
                    index_1 ("0.01, 0.06, 0.3, 1.5, 8");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.100404, 0.133641, 0.208615, 0.374671, 0.835049", \
                        "0.120799, 0.153103, 0.230072, 0.397188, 0.857446", \
                        "0.203838, 0.245598, 0.327003, 0.497237, 0.959951", \
                        "0.301844, 0.419848, 0.632263, 0.933322, 1.45198", \
                        "-0.0628954, 0.245645, 0.813457, 1.64118, 3.03121" \
                    );
                }
                fall_transition (delay_template) {
                    index_1 ("0.01, 0.06, 0.3, 1.5, 8");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.0558505, 0.0935178, 0.194665, 0.422314, 1.05466", \
                        "0.0556406, 0.0933842, 0.194623, 0.422325, 1.05471", \
                        "0.0760685, 0.103548, 0.195405, 0.422314, 1.05466", \
                        "0.194805, 0.267695, 0.399862, 0.601854, 1.10223", \
                        "0.688897, 0.88779, 1.21677, 1.66823, 2.44872" \
                    );
                }
                cell_rise (delay_template) {
                    index_1 ("0.01, 0.06, 0.3, 1.5, 8");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.467165, 0.726647, 1.23725, 2.29919, 5.22707", \
                        "0.467231, 0.703814, 1.22331, 2.30317, 5.2401", \
                        "0.484047, 0.690616, 1.21302, 2.32211, 5.28926", \
                        "0.841969, 1.09009, 1.58851, 2.66019, 5.62754", \
                        "2.0253, 2.46828, 3.38576, 4.93347, 8.01581" \
                    );
                }
                rise_transition (delay_template) {
                    index_1 ("0.01, 0.06, 0.3, 1.5, 8");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.458657, 0.704353, 1.36797, 2.85652, 6.98495", \
                        "0.455563, 0.704401, 1.36787, 2.85626, 6.98501", \
                        "0.451577, 0.702448, 1.36659, 2.85512, 6.98427", \
                        "0.650725, 0.822831, 1.39152, 2.85107, 6.98185", \
                        "0.924621, 1.35368, 2.25796, 3.74374, 7.23769" \
                    );
                }
            }
            internal_power () {
                related_pin : "B";
                fall_power (energy_template) {
                    index_1 ("0.01, 0.06, 0.3, 1.5, 8");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "-0.00351402, -0.00311745, -0.00309701, -0.00311456, -0.00313183", \
                        "-0.00347429, -0.00317976, -0.00296152, -0.00286759, -0.00282082", \
                        "-0.00395446, -0.00358023, -0.0030994, -0.00278166, -0.00260092", \
                        "-0.00421171, -0.00404137, -0.00364556, -0.00315621, -0.00272696", \
                        "9.36039e-06, -0.000311673, -0.000834305, -0.00134876, -0.00171279" \
                    );
                }
                rise_power (energy_template) {
                    index_1 ("0.01, 0.06, 0.3, 1.5, 8");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.04");
                    values ( \
                        "0.0109251, 0.0117167, 0.0121585, 0.0120982, 0.0113118", \
                        "0.0106777, 0.0112982, 0.0117954, 0.0119118, 0.0112196", \
                        "0.00996666, 0.0102685, 0.0108135, 0.0112803, 0.0109427", \
                        "0.0103736, 0.0103676, 0.0104126, 0.0105348, 0.0103391", \
                        "0.0154417, 0.0151931, 0.0147045, 0.0139835, 0.0126815" \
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
