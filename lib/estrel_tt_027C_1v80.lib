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
                    values ("0.122350, 0.136060, 0.322210", \
                            "0.065830, 0.079610, 0.267300", \
                            "0.068140, 0.081880, 0.270360");
                }
                fall_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("0.342310, 0.352380, 0.814540", \
                            "0.510630, 0.520690, 0.982340", \
                            "0.708610, 0.718680, 1.179480");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("-0.079760, -0.093520, -0.228110", \
                            "0.016640, 0.002880, -0.134010", \
                            "0.054270, 0.040560, -0.097190");
                }
                fall_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("-0.248960, -0.264820, -0.653640", \
                            "-0.402130, -0.417960, -0.806280", \
                            "-0.527270, -0.542660, -0.929540");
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
                    values ("0.122110, 0.135290, 0.305950", \
                            "0.066090, 0.079230, 0.251000", \
                            "0.069670, 0.082720, 0.254250");
                }
                fall_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("0.343890, 0.358970, 0.772930", \
                            "0.512210, 0.527290, 0.940950", \
                            "0.710220, 0.725280, 1.138350");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("-0.086960, -0.100030, -0.265760", \
                            "0.008890, -0.004210, -0.171240", \
                            "0.045950, 0.032800, -0.134480");
                }
                fall_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("-0.280990, -0.296790, -0.706770", \
                            "-0.434250, -0.450030, -0.859510", \
                            "-0.558990, -0.574730, -0.982840");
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
                    values ("0.111920, 0.125840, 0.294840", \
                            "0.055900, 0.069830, 0.240090", \
                            "0.059680, 0.073570, 0.243210");
                }
                fall_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("0.310370, 0.323350, 0.770980", \
                            "0.478720, 0.491690, 0.938800", \
                            "0.676740, 0.689720, 1.135990");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("-0.075190, -0.088820, -0.241490", \
                            "0.020720, 0.007080, -0.148240", \
                            "0.057780, 0.044150, -0.111770");
                }
                fall_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("-0.240620, -0.253100, -0.674470", \
                            "-0.393790, -0.406220, -0.826840", \
                            "-0.517970, -0.530390, -0.949890");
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
                    values ("-0.012170, 0.001250, 0.742450", \
                            "-0.000750, 0.013910, 0.603500", \
                            "0.110890, 0.130310, 0.678660");
                }
                fall_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("-0.019030, -0.032950, -0.288590", \
                            "0.008190, -0.004530, -0.093080", \
                            "0.111570, 0.094140, -0.011680");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("0.053020, 0.039070, -0.205210", \
                            "0.093140, 0.081090, 0.014500", \
                            "0.045900, 0.031190, -0.052810");
                }
                fall_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("0.072070, 0.087600, 0.830510", \
                            "0.120930, 0.135400, 0.727750", \
                            "0.083010, 0.098000, 0.639750");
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
                    values ("-0.012170, 0.001220, 0.742390", \
                            "-0.001360, 0.013300, 0.602940", \
                            "0.109380, 0.128770, 0.677380");
                }
                fall_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("-0.019090, -0.033010, -0.288550", \
                            "0.007200, -0.005420, -0.093310", \
                            "0.109860, 0.092540, -0.012190");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("0.052980, 0.038990, -0.205290", \
                            "0.093240, 0.081260, 0.014720", \
                            "0.046340, 0.031620, -0.052340");
                }
                fall_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("0.072280, 0.087800, 0.830610", \
                            "0.121850, 0.136130, 0.728310", \
                            "0.084440, 0.099430, 0.640980");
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
                    values ("-0.012560, 0.000930, 0.742070", \
                            "-0.002570, 0.011890, 0.601960", \
                            "0.107790, 0.126680, 0.675780");
                }
                fall_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("-0.019490, -0.033450, -0.288810", \
                            "0.005070, -0.007370, -0.094000", \
                            "0.106590, 0.089680, -0.013300");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("0.053370, 0.039440, -0.204990", \
                            "0.094150, 0.082290, 0.015410", \
                            "0.047660, 0.033240, -0.051210");
                }
                fall_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("0.072820, 0.088260, 0.830910", \
                            "0.123320, 0.137270, 0.729230", \
                            "0.086580, 0.101340, 0.642460");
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
