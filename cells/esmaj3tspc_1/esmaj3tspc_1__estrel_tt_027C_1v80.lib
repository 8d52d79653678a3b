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
}
