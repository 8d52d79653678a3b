/* Estrel estrel_tt_027C_1v80: from estrel.signoff.characterize (ngspice, models $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice (section tt; ngspice .spiceinit: set ngbehavior=hsa; set ng_nomodcheck), 27 C, 1.8 V). */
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
            capacitance : 0.003607;
            rise_capacitance : 0.003607;
            fall_capacitance : 0.003568;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("0.122750, 0.136460, 0.323140", \
                            "0.064240, 0.078020, 0.266260", \
                            "0.062280, 0.076020, 0.265020");
                }
                fall_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("0.343880, 0.353980, 0.817060", \
                            "0.513600, 0.523730, 0.986280", \
                            "0.712320, 0.722420, 1.184180");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("-0.079910, -0.093700, -0.229070", \
                            "0.016590, 0.002770, -0.134820", \
                            "0.054550, 0.040790, -0.097720");
                }
                fall_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("-0.249730, -0.265590, -0.654870", \
                            "-0.402880, -0.418730, -0.807510", \
                            "-0.528060, -0.543470, -0.930780");
                }
            }
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.003460;
            rise_capacitance : 0.003460;
            fall_capacitance : 0.003441;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("0.122540, 0.135850, 0.306830", \
                            "0.064560, 0.077820, 0.249930", \
                            "0.063830, 0.077010, 0.248900");
                }
                fall_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("0.345460, 0.360550, 0.775220", \
                            "0.515210, 0.530280, 0.944610", \
                            "0.713930, 0.729000, 1.142790");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("-0.087130, -0.100230, -0.266630", \
                            "0.008820, -0.004310, -0.172010", \
                            "0.046200, 0.033030, -0.134910");
                }
                fall_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("-0.281850, -0.297650, -0.708040", \
                            "-0.435080, -0.450880, -0.860800", \
                            "-0.559880, -0.575580, -0.984130");
                }
            }
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.001769;
            rise_capacitance : 0.001769;
            fall_capacitance : 0.001769;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("0.112320, 0.126230, 0.295790", \
                            "0.054310, 0.068250, 0.239090", \
                            "0.053850, 0.067750, 0.237920");
                }
                fall_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("0.311550, 0.324550, 0.772800", \
                            "0.481300, 0.494310, 0.942030", \
                            "0.680050, 0.693040, 1.139950");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("-0.075280, -0.088910, -0.242240", \
                            "0.020740, 0.007110, -0.148860", \
                            "0.058140, 0.044510, -0.112060");
                }
                fall_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("-0.241390, -0.253890, -0.675880", \
                            "-0.394550, -0.407020, -0.828220", \
                            "-0.518780, -0.531210, -0.951260");
                }
            }
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.003722;
            rise_capacitance : 0.003721;
            fall_capacitance : 0.003722;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("scalar") {
                    values ("0.005574");
                }
                fall_power ("scalar") {
                    values ("0.014601");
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
                    values ("0.077609, 0.133257, 0.306464", \
                            "0.109933, 0.165273, 0.338778", \
                            "0.171817, 0.229454, 0.404173");
                }
                cell_fall ("estrel_del_3x3") {
                    index_1 ("0.010000, 0.100000, 0.500000");
                    index_2 ("0.000500, 0.005000, 0.020000");
                    values ("0.145552, 0.176617, 0.256912", \
                            "0.173682, 0.204687, 0.284887", \
                            "0.237841, 0.268949, 0.349177");
                }
                rise_transition ("estrel_del_3x3") {
                    index_1 ("0.010000, 0.100000, 0.500000");
                    index_2 ("0.000500, 0.005000, 0.020000");
                    values ("0.031596, 0.102477, 0.346704", \
                            "0.032050, 0.102617, 0.346725", \
                            "0.039213, 0.105642, 0.348386");
                }
                fall_transition ("estrel_del_3x3") {
                    index_1 ("0.010000, 0.100000, 0.500000");
                    index_2 ("0.000500, 0.005000, 0.020000");
                    values ("0.020206, 0.049175, 0.146713", \
                            "0.020304, 0.049255, 0.146739", \
                            "0.020439, 0.049400, 0.146894");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("scalar") {
                    values ("0.000522");
                }
                fall_power ("scalar") {
                    values ("0.031023");
                }
            }
        }
    }
}
