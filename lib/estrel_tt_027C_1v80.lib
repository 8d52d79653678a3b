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
            capacitance : 0.003702;
            rise_capacitance : 0.003667;
            fall_capacitance : 0.003702;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("-0.269510, -0.258650, 0.231290", \
                            "-0.356990, -0.346210, 0.097610", \
                            "-0.411340, -0.400670, 0.017140");
                }
                fall_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("-0.253080, -0.235320, 0.193730", \
                            "-0.343110, -0.324940, 0.102040", \
                            "-0.397540, -0.379050, 0.047020");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("0.449390, 0.435610, 0.448990", \
                            "0.532850, 0.519100, 0.530820", \
                            "0.584680, 0.570930, 0.585380");
                }
                fall_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("0.399150, 0.383880, 0.911280", \
                            "0.478920, 0.464150, 0.957160", \
                            "0.527500, 0.513080, 0.989920");
                }
            }
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.003929;
            rise_capacitance : 0.003910;
            fall_capacitance : 0.003929;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("-0.268590, -0.256400, 0.215670", \
                            "-0.356390, -0.344710, 0.087950", \
                            "-0.411000, -0.399760, 0.011340");
                }
                fall_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("-0.231480, -0.214950, 0.209100", \
                            "-0.321610, -0.305040, 0.118540", \
                            "-0.376420, -0.359740, 0.064660");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("0.442340, 0.428180, 0.415650", \
                            "0.525490, 0.511360, 0.501090", \
                            "0.576790, 0.562660, 0.558540");
                }
                fall_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("0.379260, 0.368650, 0.851360", \
                            "0.459520, 0.449710, 0.904290", \
                            "0.508460, 0.499310, 0.938730");
                }
            }
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.003215;
            rise_capacitance : 0.003203;
            fall_capacitance : 0.003215;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("-0.282680, -0.272890, 0.268380", \
                            "-0.370530, -0.360940, 0.141630", \
                            "-0.425260, -0.415870, 0.067860");
                }
                fall_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("-0.267850, -0.250410, 0.113460", \
                            "-0.356590, -0.338990, 0.023510", \
                            "-0.410380, -0.392670, -0.029540");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("0.452630, 0.439300, 0.441280", \
                            "0.535780, 0.522480, 0.521920", \
                            "0.587050, 0.573750, 0.574360");
                }
                fall_constraint ("estrel_vio_3x3") {
                    index_1 ("0.010000, 0.500000, 1.500000");
                    index_2 ("0.010000, 0.050000, 1.500000");
                    values ("0.416480, 0.401410, 0.972320", \
                            "0.496160, 0.481710, 1.024580", \
                            "0.544710, 0.530820, 1.062570");
                }
            }
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.001969;
            rise_capacitance : 0.001969;
            fall_capacitance : 0.001969;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("scalar") {
                    values ("0.116188");
                }
                fall_power ("scalar") {
                    values ("0.041331");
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
                    values ("0.557296, 0.619109, 0.794867", \
                            "0.586249, 0.648062, 0.823820", \
                            "0.640143, 0.701952, 0.877707");
                }
                cell_fall ("estrel_del_3x3") {
                    index_1 ("0.010000, 0.100000, 0.500000");
                    index_2 ("0.000500, 0.005000, 0.020000");
                    values ("0.481442, 0.522316, 0.610207", \
                            "0.510375, 0.551247, 0.639141", \
                            "0.564153, 0.605025, 0.692933");
                }
                rise_transition ("estrel_del_3x3") {
                    index_1 ("0.010000, 0.100000, 0.500000");
                    index_2 ("0.000500, 0.005000, 0.020000");
                    values ("0.037874, 0.106575, 0.346774", \
                            "0.037874, 0.106574, 0.346774", \
                            "0.037850, 0.106574, 0.346769");
                }
                fall_transition ("estrel_del_3x3") {
                    index_1 ("0.010000, 0.100000, 0.500000");
                    index_2 ("0.000500, 0.005000, 0.020000");
                    values ("0.027757, 0.059970, 0.151922", \
                            "0.027757, 0.059972, 0.151925", \
                            "0.027750, 0.059963, 0.151948");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("scalar") {
                    values ("0.019935");
                }
                fall_power ("scalar") {
                    values ("0.029017");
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
