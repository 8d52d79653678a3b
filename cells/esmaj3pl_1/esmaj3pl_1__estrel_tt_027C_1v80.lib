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
                    values ("-0.268780, -0.257940, 0.231520", \
                            "-0.355990, -0.345250, 0.098060", \
                            "-0.410120, -0.399470, 0.017840");
                }
                fall_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("-0.252450, -0.234690, 0.193670", \
                            "-0.342140, -0.323970, 0.102260", \
                            "-0.396340, -0.377820, 0.047540");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("0.447830, 0.434100, 0.449100", \
                            "0.531100, 0.517370, 0.530770", \
                            "0.582680, 0.568950, 0.585140");
                }
                fall_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("0.397790, 0.382510, 0.909250", \
                            "0.477350, 0.462530, 0.954890", \
                            "0.525700, 0.511270, 0.987480");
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
                    values ("-0.267890, -0.255740, 0.215180", \
                            "-0.355440, -0.343820, 0.087710", \
                            "-0.409830, -0.398640, 0.011500");
                }
                fall_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("-0.231020, -0.214490, 0.208880", \
                            "-0.320890, -0.304310, 0.118610", \
                            "-0.375470, -0.358750, 0.065060");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("0.441020, 0.426940, 0.415950", \
                            "0.523980, 0.509870, 0.501200", \
                            "0.575030, 0.560920, 0.558470");
                }
                fall_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("0.378060, 0.367420, 0.848960", \
                            "0.458090, 0.448260, 0.901690", \
                            "0.506820, 0.497650, 0.935980");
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
                    values ("-0.281810, -0.272080, 0.268370", \
                            "-0.369390, -0.359870, 0.141780", \
                            "-0.423900, -0.414580, 0.068190");
                }
                fall_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("-0.267160, -0.249720, 0.113190", \
                            "-0.355650, -0.338040, 0.023480", \
                            "-0.409220, -0.391480, -0.029300");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("0.451050, 0.437760, 0.440700", \
                            "0.533980, 0.520690, 0.521120", \
                            "0.585000, 0.571740, 0.573340");
                }
                fall_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("0.415060, 0.399960, 0.969800", \
                            "0.494530, 0.480030, 1.021730", \
                            "0.542850, 0.528920, 1.059500");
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
                    values ("0.019900");
                }
                fall_power ("scalar") {
                    values ("0.028959");
                }
            }
        }
    }
}
