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
