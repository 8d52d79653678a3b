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
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("0.122410, 0.136120, 0.322280", \
                            "0.064240, 0.078030, 0.265740", \
                            "0.062660, 0.076400, 0.264880");
                }
                fall_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("0.342290, 0.352360, 0.814520", \
                            "0.511910, 0.521990, 0.983650", \
                            "0.710270, 0.720330, 1.181150");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("-0.079680, -0.093440, -0.228030", \
                            "0.016550, 0.002790, -0.134070", \
                            "0.054100, 0.040400, -0.097350");
                }
                fall_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("-0.248870, -0.264730, -0.653560", \
                            "-0.401780, -0.417630, -0.805920", \
                            "-0.526480, -0.541880, -0.928730");
                }
            }
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.003451;
            rise_capacitance : 0.003451;
            fall_capacitance : 0.003432;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("0.122170, 0.135350, 0.306000", \
                            "0.064530, 0.077660, 0.249440", \
                            "0.064190, 0.077230, 0.248790");
                }
                fall_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("0.343870, 0.358950, 0.772910", \
                            "0.513490, 0.528580, 0.942220", \
                            "0.711860, 0.726920, 1.140040");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("-0.086880, -0.099950, -0.265670", \
                            "0.008780, -0.004300, -0.171310", \
                            "0.045780, 0.032640, -0.134620");
                }
                fall_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("-0.280930, -0.296710, -0.706660", \
                            "-0.433920, -0.449700, -0.859170", \
                            "-0.558210, -0.573950, -0.982010");
                }
            }
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.001765;
            rise_capacitance : 0.001765;
            fall_capacitance : 0.001765;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("0.111990, 0.125900, 0.294900", \
                            "0.054350, 0.068270, 0.238540", \
                            "0.054230, 0.068130, 0.237750");
                }
                fall_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("0.310330, 0.323330, 0.770980", \
                            "0.480000, 0.492980, 0.940090", \
                            "0.678370, 0.691370, 1.137670");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("-0.075110, -0.088740, -0.241410", \
                            "0.020650, 0.007010, -0.148320", \
                            "0.057650, 0.044000, -0.111940");
                }
                fall_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("-0.240550, -0.253020, -0.674400", \
                            "-0.393440, -0.405910, -0.826500", \
                            "-0.517220, -0.529620, -0.949090");
                }
            }
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.003711;
            rise_capacitance : 0.003711;
            fall_capacitance : 0.003711;
            max_transition : 1.5;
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
                    values ("0.077301, 0.132966, 0.306173", \
                            "0.109615, 0.164968, 0.338475", \
                            "0.171299, 0.228961, 0.403682");
                }
                cell_fall ("estrel_del_3x3") {
                    index_1 ("0.010000, 0.100000, 0.500000");
                    index_2 ("0.000500, 0.005000, 0.020000");
                    values ("0.144971, 0.176045, 0.256329", \
                            "0.173077, 0.204088, 0.284275", \
                            "0.237014, 0.268128, 0.348340");
                }
                rise_transition ("estrel_del_3x3") {
                    index_1 ("0.010000, 0.100000, 0.500000");
                    index_2 ("0.000500, 0.005000, 0.020000");
                    values ("0.031397, 0.102277, 0.346508", \
                            "0.031837, 0.102412, 0.346528", \
                            "0.039017, 0.105443, 0.348194");
                }
                fall_transition ("estrel_del_3x3") {
                    index_1 ("0.010000, 0.100000, 0.500000");
                    index_2 ("0.000500, 0.005000, 0.020000");
                    values ("0.020120, 0.049073, 0.146617", \
                            "0.020155, 0.049142, 0.146643", \
                            "0.020287, 0.049292, 0.146792");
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
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("-0.012100, 0.001320, 0.742510", \
                            "-0.000680, 0.013980, 0.603570", \
                            "0.110960, 0.130380, 0.678730");
                }
                fall_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("-0.018960, -0.032880, -0.288530", \
                            "0.008260, -0.004460, -0.093010", \
                            "0.111640, 0.094210, -0.011610");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("0.053100, 0.039140, -0.205130", \
                            "0.093200, 0.081160, 0.014570", \
                            "0.045970, 0.031260, -0.052740");
                }
                fall_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("0.072150, 0.087670, 0.830590", \
                            "0.120990, 0.135470, 0.727820", \
                            "0.083080, 0.098070, 0.639810");
                }
            }
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.001572;
            rise_capacitance : 0.001572;
            fall_capacitance : 0.001492;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("-0.012100, 0.001290, 0.742450", \
                            "-0.001290, 0.013370, 0.602980", \
                            "0.109450, 0.128840, 0.677450");
                }
                fall_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("-0.019020, -0.032940, -0.288490", \
                            "0.007270, -0.005350, -0.093240", \
                            "0.109950, 0.092610, -0.012130");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("0.053060, 0.039060, -0.205210", \
                            "0.093300, 0.081330, 0.014790", \
                            "0.046410, 0.031690, -0.052270");
                }
                fall_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("0.072360, 0.087870, 0.830690", \
                            "0.121920, 0.136200, 0.728390", \
                            "0.084510, 0.099500, 0.641050");
                }
            }
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.001547;
            rise_capacitance : 0.001547;
            fall_capacitance : 0.001478;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("-0.012490, 0.001000, 0.742130", \
                            "-0.002500, 0.011940, 0.602010", \
                            "0.107860, 0.126730, 0.675840");
                }
                fall_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("-0.019420, -0.033370, -0.288750", \
                            "0.005140, -0.007300, -0.093930", \
                            "0.106660, 0.089750, -0.013220");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("0.053450, 0.039510, -0.204910", \
                            "0.094210, 0.082360, 0.015480", \
                            "0.047730, 0.033310, -0.051130");
                }
                fall_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("0.072900, 0.088330, 0.830990", \
                            "0.123380, 0.137340, 0.729300", \
                            "0.086650, 0.101390, 0.642530");
                }
            }
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.015383;
            rise_capacitance : 0.015380;
            fall_capacitance : 0.015383;
            max_transition : 1.5;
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
