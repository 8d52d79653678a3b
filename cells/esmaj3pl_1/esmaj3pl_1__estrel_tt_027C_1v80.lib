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
    lu_table_template ("estrel_vio_3x3") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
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
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("-0.268850, -0.258020, 0.231460", \
                            "-0.355570, -0.344800, 0.097510", \
                            "-0.408960, -0.398250, 0.016380");
                }
                fall_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("-0.252520, -0.234760, 0.193600", \
                            "-0.341630, -0.323530, 0.101880", \
                            "-0.394920, -0.376560, 0.046450");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("0.447760, 0.434030, 0.449040", \
                            "0.530400, 0.516640, 0.528770", \
                            "0.580760, 0.567030, 0.578850");
                }
                fall_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("0.397720, 0.382430, 0.909180", \
                            "0.477220, 0.462430, 0.954610", \
                            "0.525520, 0.511070, 0.986760");
                }
            }
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.003910;
            rise_capacitance : 0.003890;
            fall_capacitance : 0.003910;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("-0.267960, -0.255810, 0.215100", \
                            "-0.355050, -0.343360, 0.088120", \
                            "-0.408700, -0.397350, 0.012160");
                }
                fall_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("-0.231090, -0.214560, 0.208800", \
                            "-0.320890, -0.304300, 0.118700", \
                            "-0.375190, -0.358470, 0.064800");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("0.440970, 0.426850, 0.415900", \
                            "0.523270, 0.509150, 0.497020", \
                            "0.573220, 0.559100, 0.547010");
                }
                fall_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("0.377990, 0.367340, 0.848910", \
                            "0.457980, 0.448130, 0.898510", \
                            "0.506630, 0.497460, 0.928610");
                }
            }
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.003192;
            rise_capacitance : 0.003181;
            fall_capacitance : 0.003192;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("-0.281890, -0.272130, 0.268300", \
                            "-0.368910, -0.359370, 0.141160", \
                            "-0.422610, -0.413220, 0.065870");
                }
                fall_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("-0.267230, -0.249790, 0.113120", \
                            "-0.355660, -0.338030, 0.023070", \
                            "-0.409030, -0.391290, -0.030370");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("0.450990, 0.437670, 0.440640", \
                            "0.533730, 0.520410, 0.520710", \
                            "0.584370, 0.571110, 0.572070");
                }
                fall_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("0.414990, 0.399880, 0.969730", \
                            "0.494390, 0.479860, 1.021380", \
                            "0.542660, 0.528640, 1.058400");
                }
            }
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.001963;
            rise_capacitance : 0.001963;
            fall_capacitance : 0.001963;
            max_transition : 1.5;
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
                    values ("0.555269, 0.617083, 0.792830", \
                            "0.584182, 0.645996, 0.821743", \
                            "0.637898, 0.699707, 0.875452");
                }
                cell_fall ("estrel_del_3x3") {
                    index_1 ("0.010000, 0.100000, 0.500000");
                    index_2 ("0.000500, 0.005000, 0.020000");
                    values ("0.479819, 0.520674, 0.608522", \
                            "0.508712, 0.549565, 0.637416", \
                            "0.562313, 0.603164, 0.691030");
                }
                rise_transition ("estrel_del_3x3") {
                    index_1 ("0.010000, 0.100000, 0.500000");
                    index_2 ("0.000500, 0.005000, 0.020000");
                    values ("0.037734, 0.106444, 0.346656", \
                            "0.037734, 0.106445, 0.346655", \
                            "0.037721, 0.106443, 0.346653");
                }
                fall_transition ("estrel_del_3x3") {
                    index_1 ("0.010000, 0.100000, 0.500000");
                    index_2 ("0.000500, 0.005000, 0.020000");
                    values ("0.027643, 0.059848, 0.151837", \
                            "0.027645, 0.059849, 0.151840", \
                            "0.027636, 0.059854, 0.151863");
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
}
