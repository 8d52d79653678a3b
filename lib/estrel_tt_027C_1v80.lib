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
            capacitance : 0.003597;
            rise_capacitance : 0.003597;
            fall_capacitance : 0.003559;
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
                            "0.065408, 0.188703");
                }
                fall_constraint ("estrel_vio_2x2") {
                    index_1 ("0.010000, 0.500000");
                    index_2 ("0.010000, 0.500000");
                    values ("0.340667, 0.530931", \
                            "0.511106, 0.700670");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("estrel_vio_2x2") {
                    index_1 ("0.010000, 0.500000");
                    index_2 ("0.010000, 0.500000");
                    values ("-0.079762, -0.175815", \
                            "0.017784, -0.079835");
                }
                fall_constraint ("estrel_vio_2x2") {
                    index_1 ("0.010000, 0.500000");
                    index_2 ("0.010000, 0.500000");
                    values ("-0.245933, -0.424368", \
                            "-0.400773, -0.573536");
                }
            }
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.003451;
            rise_capacitance : 0.003451;
            fall_capacitance : 0.003432;
            max_transition : 0.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("estrel_vio_2x2") {
                    index_1 ("0.010000, 0.500000");
                    index_2 ("0.010000, 0.500000");
                    values ("0.122786, 0.231832", \
                            "0.066893, 0.175010");
                }
                fall_constraint ("estrel_vio_2x2") {
                    index_1 ("0.010000, 0.500000");
                    index_2 ("0.010000, 0.500000");
                    values ("0.342265, 0.520970", \
                            "0.511328, 0.690783");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("estrel_vio_2x2") {
                    index_1 ("0.010000, 0.500000");
                    index_2 ("0.010000, 0.500000");
                    values ("-0.086875, -0.194393", \
                            "0.010205, -0.098141");
                }
                fall_constraint ("estrel_vio_2x2") {
                    index_1 ("0.010000, 0.500000");
                    index_2 ("0.010000, 0.500000");
                    values ("-0.278229, -0.459010", \
                            "-0.431611, -0.608687");
                }
            }
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.001765;
            rise_capacitance : 0.001765;
            fall_capacitance : 0.001765;
            max_transition : 0.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("estrel_vio_2x2") {
                    index_1 ("0.010000, 0.500000");
                    index_2 ("0.010000, 0.500000");
                    values ("0.112648, 0.229679", \
                            "0.056215, 0.173107");
                }
                fall_constraint ("estrel_vio_2x2") {
                    index_1 ("0.010000, 0.500000");
                    index_2 ("0.010000, 0.500000");
                    values ("0.309557, 0.503333", \
                            "0.479628, 0.672526");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("estrel_vio_2x2") {
                    index_1 ("0.010000, 0.500000");
                    index_2 ("0.010000, 0.500000");
                    values ("-0.075413, -0.184757", \
                            "0.022395, -0.086450");
                }
                fall_constraint ("estrel_vio_2x2") {
                    index_1 ("0.010000, 0.500000");
                    index_2 ("0.010000, 0.500000");
                    values ("-0.238413, -0.428069", \
                            "-0.393535, -0.576793");
                }
            }
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.003711;
            rise_capacitance : 0.003711;
            fall_capacitance : 0.003711;
            max_transition : 0.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("scalar") {
                    values ("0.005542");
                }
                fall_power ("scalar") {
                    values ("0.014532");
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
                    values ("0.000560");
                }
                fall_power ("scalar") {
                    values ("0.030911");
                }
            }
        }
    }
    cell ("esmaj3pl_1") {
        area : 80.0768;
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
            capacitance : 0.003688;
            rise_capacitance : 0.003653;
            fall_capacitance : 0.003688;
            max_transition : 0.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("estrel_vio_2x2") {
                    index_1 ("0.010000, 0.500000");
                    index_2 ("0.010000, 0.500000");
                    values ("-0.269860, -0.138845", \
                            "-0.356129, -0.240914");
                }
                fall_constraint ("estrel_vio_2x2") {
                    index_1 ("0.010000, 0.500000");
                    index_2 ("0.010000, 0.500000");
                    values ("-0.250360, -0.054798", \
                            "-0.343633, -0.143791");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("estrel_vio_2x2") {
                    index_1 ("0.010000, 0.500000");
                    index_2 ("0.010000, 0.500000");
                    values ("0.446522, 0.363182", \
                            "0.532135, 0.446495");
                }
                fall_constraint ("estrel_vio_2x2") {
                    index_1 ("0.010000, 0.500000");
                    index_2 ("0.010000, 0.500000");
                    values ("0.399828, 0.529247", \
                            "0.479825, 0.607540");
                }
            }
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.003910;
            rise_capacitance : 0.003890;
            fall_capacitance : 0.003910;
            max_transition : 0.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("estrel_vio_2x2") {
                    index_1 ("0.010000, 0.500000");
                    index_2 ("0.010000, 0.500000");
                    values ("-0.268433, -0.132908", \
                            "-0.356519, -0.239114");
                }
                fall_constraint ("estrel_vio_2x2") {
                    index_1 ("0.010000, 0.500000");
                    index_2 ("0.010000, 0.500000");
                    values ("-0.230861, -0.040053", \
                            "-0.321141, -0.128827");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("estrel_vio_2x2") {
                    index_1 ("0.010000, 0.500000");
                    index_2 ("0.010000, 0.500000");
                    values ("0.437066, 0.346420", \
                            "0.520413, 0.432318");
                }
                fall_constraint ("estrel_vio_2x2") {
                    index_1 ("0.010000, 0.500000");
                    index_2 ("0.010000, 0.500000");
                    values ("0.380333, 0.505648", \
                            "0.459594, 0.583256");
                }
            }
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.003192;
            rise_capacitance : 0.003181;
            fall_capacitance : 0.003192;
            max_transition : 0.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("estrel_vio_2x2") {
                    index_1 ("0.010000, 0.500000");
                    index_2 ("0.010000, 0.500000");
                    values ("-0.283421, -0.138845", \
                            "-0.369745, -0.237617");
                }
                fall_constraint ("estrel_vio_2x2") {
                    index_1 ("0.010000, 0.500000");
                    index_2 ("0.010000, 0.500000");
                    values ("-0.266970, -0.091015", \
                            "-0.356905, -0.179398");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("estrel_vio_2x2") {
                    index_1 ("0.010000, 0.500000");
                    index_2 ("0.010000, 0.500000");
                    values ("0.452195, 0.369762", \
                            "0.535066, 0.453110");
                }
                fall_constraint ("estrel_vio_2x2") {
                    index_1 ("0.010000, 0.500000");
                    index_2 ("0.010000, 0.500000");
                    values ("0.418155, 0.556133", \
                            "0.496968, 0.637365");
                }
            }
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.001963;
            rise_capacitance : 0.001963;
            fall_capacitance : 0.001963;
            max_transition : 0.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("scalar") {
                    values ("0.115759");
                }
                fall_power ("scalar") {
                    values ("0.041152");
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
                    values ("0.538830, 0.601051, 0.776851", \
                            "0.567730, 0.629950, 0.805749", \
                            "0.621433, 0.683646, 0.859442");
                }
                cell_fall ("estrel_del_3x3") {
                    index_1 ("0.010000, 0.100000, 0.500000");
                    index_2 ("0.000500, 0.005000, 0.020000");
                    values ("0.479350, 0.520207, 0.608006", \
                            "0.508172, 0.549032, 0.636826", \
                            "0.561684, 0.602541, 0.690339");
                }
                rise_transition ("estrel_del_3x3") {
                    index_1 ("0.010000, 0.100000, 0.500000");
                    index_2 ("0.000500, 0.005000, 0.020000");
                    values ("0.037981, 0.106738, 0.346687", \
                            "0.037977, 0.106737, 0.346686", \
                            "0.037980, 0.106734, 0.346682");
                }
                fall_transition ("estrel_del_3x3") {
                    index_1 ("0.010000, 0.100000, 0.500000");
                    index_2 ("0.000500, 0.005000, 0.020000");
                    values ("0.027632, 0.059846, 0.151763", \
                            "0.027630, 0.059850, 0.151754", \
                            "0.027632, 0.059847, 0.151763");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("scalar") {
                    values ("0.019901");
                }
                fall_power ("scalar") {
                    values ("0.028960");
                }
            }
        }
    }
    cell ("esmaj3sa_1") {
        area : 55.0528;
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
            capacitance : 0.001586;
            rise_capacitance : 0.001586;
            fall_capacitance : 0.001493;
            max_transition : 0.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("estrel_vio_2x2") {
                    index_1 ("0.010000, 0.500000");
                    index_2 ("0.010000, 0.500000");
                    values ("-0.011094, 0.222253", \
                            "0.000767, 0.172873");
                }
                fall_constraint ("estrel_vio_2x2") {
                    index_1 ("0.010000, 0.500000");
                    index_2 ("0.010000, 0.500000");
                    values ("-0.018346, -0.122809", \
                            "0.009748, -0.061425");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("estrel_vio_2x2") {
                    index_1 ("0.010000, 0.500000");
                    index_2 ("0.010000, 0.500000");
                    values ("0.053612, -0.041481", \
                            "0.093209, 0.041896");
                }
                fall_constraint ("estrel_vio_2x2") {
                    index_1 ("0.010000, 0.500000");
                    index_2 ("0.010000, 0.500000");
                    values ("0.072110, 0.311715", \
                            "0.122095, 0.302085");
                }
            }
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.001572;
            rise_capacitance : 0.001572;
            fall_capacitance : 0.001492;
            max_transition : 0.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("estrel_vio_2x2") {
                    index_1 ("0.010000, 0.500000");
                    index_2 ("0.010000, 0.500000");
                    values ("-0.011094, 0.222253", \
                            "-0.001479, 0.172873");
                }
                fall_constraint ("estrel_vio_2x2") {
                    index_1 ("0.010000, 0.500000");
                    index_2 ("0.010000, 0.500000");
                    values ("-0.018346, -0.122809", \
                            "0.007502, -0.061425");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("estrel_vio_2x2") {
                    index_1 ("0.010000, 0.500000");
                    index_2 ("0.010000, 0.500000");
                    values ("0.053612, -0.041481", \
                            "0.095835, 0.041896");
                }
                fall_constraint ("estrel_vio_2x2") {
                    index_1 ("0.010000, 0.500000");
                    index_2 ("0.010000, 0.500000");
                    values ("0.072110, 0.311715", \
                            "0.122095, 0.302085");
                }
            }
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.001547;
            rise_capacitance : 0.001547;
            fall_capacitance : 0.001478;
            max_transition : 0.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("estrel_vio_2x2") {
                    index_1 ("0.010000, 0.500000");
                    index_2 ("0.010000, 0.500000");
                    values ("-0.012303, 0.222253", \
                            "-0.001479, 0.172873");
                }
                fall_constraint ("estrel_vio_2x2") {
                    index_1 ("0.010000, 0.500000");
                    index_2 ("0.010000, 0.500000");
                    values ("-0.018346, -0.122809", \
                            "0.005257, -0.061425");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("estrel_vio_2x2") {
                    index_1 ("0.010000, 0.500000");
                    index_2 ("0.010000, 0.500000");
                    values ("0.053612, -0.039142", \
                            "0.095835, 0.041896");
                }
                fall_constraint ("estrel_vio_2x2") {
                    index_1 ("0.010000, 0.500000");
                    index_2 ("0.010000, 0.500000");
                    values ("0.072110, 0.311715", \
                            "0.124721, 0.302085");
                }
            }
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.015383;
            rise_capacitance : 0.015380;
            fall_capacitance : 0.015383;
            max_transition : 0.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("scalar") {
                    values ("0.018164");
                }
                fall_power ("scalar") {
                    values ("0.050148");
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
                    values ("0.420979, 0.481728, 0.656387", \
                            "0.448987, 0.509769, 0.684439", \
                            "0.518784, 0.579679, 0.754392");
                }
                cell_fall ("estrel_del_3x3") {
                    index_1 ("0.010000, 0.100000, 0.500000");
                    index_2 ("0.000500, 0.005000, 0.020000");
                    values ("0.374709, 0.418231, 0.508236", \
                            "0.401342, 0.444891, 0.534981", \
                            "0.470620, 0.514934, 0.605354");
                }
                rise_transition ("estrel_del_3x3") {
                    index_1 ("0.010000, 0.100000, 0.500000");
                    index_2 ("0.000500, 0.005000, 0.020000");
                    values ("0.039708, 0.108013, 0.347919", \
                            "0.039784, 0.108050, 0.347929", \
                            "0.039961, 0.108178, 0.347946");
                }
                fall_transition ("estrel_del_3x3") {
                    index_1 ("0.010000, 0.100000, 0.500000");
                    index_2 ("0.000500, 0.005000, 0.020000");
                    values ("0.032931, 0.065729, 0.153902", \
                            "0.032969, 0.065792, 0.153981", \
                            "0.034100, 0.066716, 0.154194");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("scalar") {
                    values ("0.020117");
                }
                fall_power ("scalar") {
                    values ("0.019784");
                }
            }
        }
    }
}
