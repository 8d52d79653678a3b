/* Estrel estrel_tt_027C_1v80: from estrel.signoff.characterize (ngspice, sky130 tt, 27 C, 1.8 V). */
library ("estrel_tt_027C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    nom_process : 1;
    nom_temperature : 27;
    nom_voltage : 1.8;
    operating_conditions ("tt_027C_1v80") {
        process : 1;
        temperature : 27;
        voltage : 1.8;
    }
    default_operating_conditions : "tt_027C_1v80";
    voltage_map ("VPWR", 1.8);
    voltage_map ("VGND", 0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VNB", 0);
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    default_max_transition : 1.5;
    default_fanout_load : 1;
    default_inout_pin_cap : 0;
    default_input_pin_cap : 0;
    default_output_pin_cap : 0;
    default_cell_leakage_power : 0;
    default_leakage_power_density : 0;
    lu_table_template ("estrel_del_3x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    lu_table_template ("estrel_vio_2x2") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    cell ("esmaj3tspc_1") {
        area : 30.0288;
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "(A & B) | (A & C) | (B & C)";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.003292;
            rise_capacitance : 0.003492;
            fall_capacitance : 0.003093;
            max_transition : 0.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("estrel_vio_2x2") {
                    index_1 ("0.010000, 0.500000");
                    index_2 ("0.010000, 0.500000");
                    values ("0.123248, 0.246327", \
                            "0.066893, 0.188703");
                }
                fall_constraint ("estrel_vio_2x2") {
                    index_1 ("0.010000, 0.500000");
                    index_2 ("0.010000, 0.500000");
                    values ("0.313255, 0.489475", \
                            "0.484082, 0.658833");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("estrel_vio_2x2") {
                    index_1 ("0.010000, 0.500000");
                    index_2 ("0.010000, 0.500000");
                    values ("-0.084455, -0.212183", \
                            "0.008689, -0.114068");
                }
                fall_constraint ("estrel_vio_2x2") {
                    index_1 ("0.010000, 0.500000");
                    index_2 ("0.010000, 0.500000");
                    values ("-0.239474, -0.422924", \
                            "-0.399059, -0.573536");
                }
            }
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.003363;
            rise_capacitance : 0.003435;
            fall_capacitance : 0.003292;
            max_transition : 0.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("estrel_vio_2x2") {
                    index_1 ("0.010000, 0.500000");
                    index_2 ("0.010000, 0.500000");
                    values ("0.123248, 0.229949", \
                            "0.066893, 0.175010");
                }
                fall_constraint ("estrel_vio_2x2") {
                    index_1 ("0.010000, 0.500000");
                    index_2 ("0.010000, 0.500000");
                    values ("0.333597, 0.520970", \
                            "0.506352, 0.690783");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("estrel_vio_2x2") {
                    index_1 ("0.010000, 0.500000");
                    index_2 ("0.010000, 0.500000");
                    values ("-0.084455, -0.194861", \
                            "0.008689, -0.099004");
                }
                fall_constraint ("estrel_vio_2x2") {
                    index_1 ("0.010000, 0.500000");
                    index_2 ("0.010000, 0.500000");
                    values ("-0.267894, -0.457567", \
                            "-0.429897, -0.606176");
                }
            }
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.001639;
            rise_capacitance : 0.001753;
            fall_capacitance : 0.001526;
            max_transition : 0.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("estrel_vio_2x2") {
                    index_1 ("0.010000, 0.500000");
                    index_2 ("0.010000, 0.500000");
                    values ("0.110304, 0.221131", \
                            "0.053531, 0.165881");
                }
                fall_constraint ("estrel_vio_2x2") {
                    index_1 ("0.010000, 0.500000");
                    index_2 ("0.010000, 0.500000");
                    values ("0.309095, 0.503333", \
                            "0.479628, 0.672526");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("estrel_vio_2x2") {
                    index_1 ("0.010000, 0.500000");
                    index_2 ("0.010000, 0.500000");
                    values ("-0.074121, -0.184757", \
                            "0.022395, -0.086450");
                }
                fall_constraint ("estrel_vio_2x2") {
                    index_1 ("0.010000, 0.500000");
                    index_2 ("0.010000, 0.500000");
                    values ("-0.252392, -0.451793", \
                            "-0.409339, -0.598644");
                }
            }
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.003663;
            rise_capacitance : 0.003635;
            fall_capacitance : 0.003690;
            max_transition : 0.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("scalar") {
                    values ("0.000446");
                }
                fall_power ("scalar") {
                    values ("0.009666");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.020000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("estrel_del_3x3") {
                    index_1 ("0.010000, 0.100000, 0.500000");
                    index_2 ("0.000500, 0.005000, 0.020000");
                    values ("0.077260, 0.132923, 0.306126", \
                            "0.109592, 0.164945, 0.338451", \
                            "0.170909, 0.228579, 0.403293");
                }
                cell_fall ("estrel_del_3x3") {
                    index_1 ("0.010000, 0.100000, 0.500000");
                    index_2 ("0.000500, 0.005000, 0.020000");
                    values ("0.144953, 0.176027, 0.256308", \
                            "0.173063, 0.204073, 0.284258", \
                            "0.237002, 0.268116, 0.348326");
                }
                rise_transition ("estrel_del_3x3") {
                    index_1 ("0.010000, 0.100000, 0.500000");
                    index_2 ("0.000500, 0.005000, 0.020000");
                    values ("0.031398, 0.102278, 0.346509", \
                            "0.031837, 0.102413, 0.346528", \
                            "0.039047, 0.105454, 0.348200");
                }
                fall_transition ("estrel_del_3x3") {
                    index_1 ("0.010000, 0.100000, 0.500000");
                    index_2 ("0.000500, 0.005000, 0.020000");
                    values ("0.020120, 0.049073, 0.146618", \
                            "0.020154, 0.049142, 0.146644", \
                            "0.020286, 0.049292, 0.146792");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("scalar") {
                    values ("0.011771");
                }
                fall_power ("scalar") {
                    values ("0.038685");
                }
            }
        }
    }
}
