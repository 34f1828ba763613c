/* Test input for tests/test_verilog.py. Made-up numbers, not a characterisation. */
library ("madeup__tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1.0000000000, "pf");
    nom_voltage : 1.8000000000;
    nom_temperature : 25.000000000;
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("constraint_3x3") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("0.0100000000, 0.1000000000, 0.5000000000");
        index_2("0.0200000000, 0.2000000000, 0.6000000000");
    }
    lu_table_template ("pulse_3") {
        variable_1 : "related_pin_transition";
        index_1("0.0100000000, 0.1000000000, 0.5000000000");
    }
    cell ("tpti_1") {
        area : 4.0000000000;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.0020000000;
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0200000000, 0.0500000000, 0.1000000000, 0.2000000000, 0.5000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0010000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000, 0.0500000000");
                    values("0.2000000000, 0.2010000000, 0.2020000000, 0.2030000000, 0.2040000000, 0.2050000000, 0.2060000000", \
                        "0.2100000000, 0.2110000000, 0.2120000000, 0.2130000000, 0.2140000000, 0.2150000000, 0.2160000000", \
                        "0.2200000000, 0.2210000000, 0.2220000000, 0.2230000000, 0.2240000000, 0.2250000000, 0.2260000000", \
                        "0.2300000000, 0.2310000000, 0.2320000000, 0.2330000000, 0.2340000000, 0.2350000000, 0.2360000000", \
                        "0.2400000000, 0.2410000000, 0.2420000000, 0.2430000000, 0.2440000000, 0.2450000000, 0.2460000000", \
                        "0.2500000000, 0.2510000000, 0.2520000000, 0.2530000000, 0.2540000000, 0.2550000000, 0.2560000000", \
                        "0.2600000000, 0.2610000000, 0.2620000000, 0.2630000000, 0.2640000000, 0.2650000000, 0.2660000000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0200000000, 0.0500000000, 0.1000000000, 0.2000000000, 0.5000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0010000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000, 0.0500000000");
                    values("0.1000000000, 0.1010000000, 0.1020000000, 0.1030000000, 0.1040000000, 0.1050000000, 0.1060000000", \
                        "0.1100000000, 0.1110000000, 0.1120000000, 0.1130000000, 0.1140000000, 0.1150000000, 0.1160000000", \
                        "0.1200000000, 0.1210000000, 0.1220000000, 0.1230000000, 0.1240000000, 0.1250000000, 0.1260000000", \
                        "0.1300000000, 0.1310000000, 0.1320000000, 0.1330000000, 0.1340000000, 0.1350000000, 0.1360000000", \
                        "0.1400000000, 0.1410000000, 0.1420000000, 0.1430000000, 0.1440000000, 0.1450000000, 0.1460000000", \
                        "0.1500000000, 0.1510000000, 0.1520000000, 0.1530000000, 0.1540000000, 0.1550000000, 0.1560000000", \
                        "0.1600000000, 0.1610000000, 0.1620000000, 0.1630000000, 0.1640000000, 0.1650000000, 0.1660000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0200000000, 0.0500000000, 0.1000000000, 0.2000000000, 0.5000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0010000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000, 0.0500000000");
                    values("0.6000000000, 0.6010000000, 0.6020000000, 0.6030000000, 0.6040000000, 0.6050000000, 0.6060000000", \
                        "0.6100000000, 0.6110000000, 0.6120000000, 0.6130000000, 0.6140000000, 0.6150000000, 0.6160000000", \
                        "0.6200000000, 0.6210000000, 0.6220000000, 0.6230000000, 0.6240000000, 0.6250000000, 0.6260000000", \
                        "0.6300000000, 0.6310000000, 0.6320000000, 0.6330000000, 0.6340000000, 0.6350000000, 0.6360000000", \
                        "0.6400000000, 0.6410000000, 0.6420000000, 0.6430000000, 0.6440000000, 0.6450000000, 0.6460000000", \
                        "0.6500000000, 0.6510000000, 0.6520000000, 0.6530000000, 0.6540000000, 0.6550000000, 0.6560000000", \
                        "0.6600000000, 0.6610000000, 0.6620000000, 0.6630000000, 0.6640000000, 0.6650000000, 0.6660000000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0200000000, 0.0500000000, 0.1000000000, 0.2000000000, 0.5000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0010000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000, 0.0500000000");
                    values("0.5000000000, 0.5010000000, 0.5020000000, 0.5030000000, 0.5040000000, 0.5050000000, 0.5060000000", \
                        "0.5100000000, 0.5110000000, 0.5120000000, 0.5130000000, 0.5140000000, 0.5150000000, 0.5160000000", \
                        "0.5200000000, 0.5210000000, 0.5220000000, 0.5230000000, 0.5240000000, 0.5250000000, 0.5260000000", \
                        "0.5300000000, 0.5310000000, 0.5320000000, 0.5330000000, 0.5340000000, 0.5350000000, 0.5360000000", \
                        "0.5400000000, 0.5410000000, 0.5420000000, 0.5430000000, 0.5440000000, 0.5450000000, 0.5460000000", \
                        "0.5500000000, 0.5510000000, 0.5520000000, 0.5530000000, 0.5540000000, 0.5550000000, 0.5560000000", \
                        "0.5600000000, 0.5610000000, 0.5620000000, 0.5630000000, 0.5640000000, 0.5650000000, 0.5660000000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("tnti_1") {
        area : 5.0000000000;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.0020000000;
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0200000000, 0.0500000000, 0.1000000000, 0.2000000000, 0.5000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0010000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000, 0.0500000000");
                    values("0.4000000000, 0.4010000000, 0.4020000000, 0.4030000000, 0.4040000000, 0.4050000000, 0.4060000000", \
                        "0.4100000000, 0.4110000000, 0.4120000000, 0.4130000000, 0.4140000000, 0.4150000000, 0.4160000000", \
                        "0.4200000000, 0.4210000000, 0.4220000000, 0.4230000000, 0.4240000000, 0.4250000000, 0.4260000000", \
                        "0.4300000000, 0.4310000000, 0.4320000000, 0.4330000000, 0.4340000000, 0.4350000000, 0.4360000000", \
                        "0.4400000000, 0.4410000000, 0.4420000000, 0.4430000000, 0.4440000000, 0.4450000000, 0.4460000000", \
                        "0.4500000000, 0.4510000000, 0.4520000000, 0.4530000000, 0.4540000000, 0.4550000000, 0.4560000000", \
                        "0.4600000000, 0.4610000000, 0.4620000000, 0.4630000000, 0.4640000000, 0.4650000000, 0.4660000000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0200000000, 0.0500000000, 0.1000000000, 0.2000000000, 0.5000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0010000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000, 0.0500000000");
                    values("0.3000000000, 0.3010000000, 0.3020000000, 0.3030000000, 0.3040000000, 0.3050000000, 0.3060000000", \
                        "0.3100000000, 0.3110000000, 0.3120000000, 0.3130000000, 0.3140000000, 0.3150000000, 0.3160000000", \
                        "0.3200000000, 0.3210000000, 0.3220000000, 0.3230000000, 0.3240000000, 0.3250000000, 0.3260000000", \
                        "0.3300000000, 0.3310000000, 0.3320000000, 0.3330000000, 0.3340000000, 0.3350000000, 0.3360000000", \
                        "0.3400000000, 0.3410000000, 0.3420000000, 0.3430000000, 0.3440000000, 0.3450000000, 0.3460000000", \
                        "0.3500000000, 0.3510000000, 0.3520000000, 0.3530000000, 0.3540000000, 0.3550000000, 0.3560000000", \
                        "0.3600000000, 0.3610000000, 0.3620000000, 0.3630000000, 0.3640000000, 0.3650000000, 0.3660000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0200000000, 0.0500000000, 0.1000000000, 0.2000000000, 0.5000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0010000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000, 0.0500000000");
                    values("0.8000000000, 0.8010000000, 0.8020000000, 0.8030000000, 0.8040000000, 0.8050000000, 0.8060000000", \
                        "0.8100000000, 0.8110000000, 0.8120000000, 0.8130000000, 0.8140000000, 0.8150000000, 0.8160000000", \
                        "0.8200000000, 0.8210000000, 0.8220000000, 0.8230000000, 0.8240000000, 0.8250000000, 0.8260000000", \
                        "0.8300000000, 0.8310000000, 0.8320000000, 0.8330000000, 0.8340000000, 0.8350000000, 0.8360000000", \
                        "0.8400000000, 0.8410000000, 0.8420000000, 0.8430000000, 0.8440000000, 0.8450000000, 0.8460000000", \
                        "0.8500000000, 0.8510000000, 0.8520000000, 0.8530000000, 0.8540000000, 0.8550000000, 0.8560000000", \
                        "0.8600000000, 0.8610000000, 0.8620000000, 0.8630000000, 0.8640000000, 0.8650000000, 0.8660000000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0200000000, 0.0500000000, 0.1000000000, 0.2000000000, 0.5000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0010000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000, 0.0500000000");
                    values("0.7000000000, 0.7010000000, 0.7020000000, 0.7030000000, 0.7040000000, 0.7050000000, 0.7060000000", \
                        "0.7100000000, 0.7110000000, 0.7120000000, 0.7130000000, 0.7140000000, 0.7150000000, 0.7160000000", \
                        "0.7200000000, 0.7210000000, 0.7220000000, 0.7230000000, 0.7240000000, 0.7250000000, 0.7260000000", \
                        "0.7300000000, 0.7310000000, 0.7320000000, 0.7330000000, 0.7340000000, 0.7350000000, 0.7360000000", \
                        "0.7400000000, 0.7410000000, 0.7420000000, 0.7430000000, 0.7440000000, 0.7450000000, 0.7460000000", \
                        "0.7500000000, 0.7510000000, 0.7520000000, 0.7530000000, 0.7540000000, 0.7550000000, 0.7560000000", \
                        "0.7600000000, 0.7610000000, 0.7620000000, 0.7630000000, 0.7640000000, 0.7650000000, 0.7660000000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("tsti_1") {
        area : 17.5000000000;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VMID") {
            pg_type : "primary_power";
            voltage_name : "VMID";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.0020000000;
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0200000000, 0.0500000000, 0.1000000000, 0.2000000000, 0.5000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0010000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000, 0.0500000000");
                    values("0.6000000000, 0.6010000000, 0.6020000000, 0.6030000000, 0.6040000000, 0.6050000000, 0.6060000000", \
                        "0.6100000000, 0.6110000000, 0.6120000000, 0.6130000000, 0.6140000000, 0.6150000000, 0.6160000000", \
                        "0.6200000000, 0.6210000000, 0.6220000000, 0.6230000000, 0.6240000000, 0.6250000000, 0.6260000000", \
                        "0.6300000000, 0.6310000000, 0.6320000000, 0.6330000000, 0.6340000000, 0.6350000000, 0.6360000000", \
                        "0.6400000000, 0.6410000000, 0.6420000000, 0.6430000000, 0.6440000000, 0.6450000000, 0.6460000000", \
                        "0.6500000000, 0.6510000000, 0.6520000000, 0.6530000000, 0.6540000000, 0.6550000000, 0.6560000000", \
                        "0.6600000000, 0.6610000000, 0.6620000000, 0.6630000000, 0.6640000000, 0.6650000000, 0.6660000000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0200000000, 0.0500000000, 0.1000000000, 0.2000000000, 0.5000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0010000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000, 0.0500000000");
                    values("0.5000000000, 0.5010000000, 0.5020000000, 0.5030000000, 0.5040000000, 0.5050000000, 0.5060000000", \
                        "0.5100000000, 0.5110000000, 0.5120000000, 0.5130000000, 0.5140000000, 0.5150000000, 0.5160000000", \
                        "0.5200000000, 0.5210000000, 0.5220000000, 0.5230000000, 0.5240000000, 0.5250000000, 0.5260000000", \
                        "0.5300000000, 0.5310000000, 0.5320000000, 0.5330000000, 0.5340000000, 0.5350000000, 0.5360000000", \
                        "0.5400000000, 0.5410000000, 0.5420000000, 0.5430000000, 0.5440000000, 0.5450000000, 0.5460000000", \
                        "0.5500000000, 0.5510000000, 0.5520000000, 0.5530000000, 0.5540000000, 0.5550000000, 0.5560000000", \
                        "0.5600000000, 0.5610000000, 0.5620000000, 0.5630000000, 0.5640000000, 0.5650000000, 0.5660000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0200000000, 0.0500000000, 0.1000000000, 0.2000000000, 0.5000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0010000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000, 0.0500000000");
                    values("1.0000000000, 1.0010000000, 1.0020000000, 1.0030000000, 1.0040000000, 1.0050000000, 1.0060000000", \
                        "1.0100000000, 1.0110000000, 1.0120000000, 1.0130000000, 1.0140000000, 1.0150000000, 1.0160000000", \
                        "1.0200000000, 1.0210000000, 1.0220000000, 1.0230000000, 1.0240000000, 1.0250000000, 1.0260000000", \
                        "1.0300000000, 1.0310000000, 1.0320000000, 1.0330000000, 1.0340000000, 1.0350000000, 1.0360000000", \
                        "1.0400000000, 1.0410000000, 1.0420000000, 1.0430000000, 1.0440000000, 1.0450000000, 1.0460000000", \
                        "1.0500000000, 1.0510000000, 1.0520000000, 1.0530000000, 1.0540000000, 1.0550000000, 1.0560000000", \
                        "1.0600000000, 1.0610000000, 1.0620000000, 1.0630000000, 1.0640000000, 1.0650000000, 1.0660000000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0200000000, 0.0500000000, 0.1000000000, 0.2000000000, 0.5000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0010000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000, 0.0500000000");
                    values("0.9000000000, 0.9010000000, 0.9020000000, 0.9030000000, 0.9040000000, 0.9050000000, 0.9060000000", \
                        "0.9100000000, 0.9110000000, 0.9120000000, 0.9130000000, 0.9140000000, 0.9150000000, 0.9160000000", \
                        "0.9200000000, 0.9210000000, 0.9220000000, 0.9230000000, 0.9240000000, 0.9250000000, 0.9260000000", \
                        "0.9300000000, 0.9310000000, 0.9320000000, 0.9330000000, 0.9340000000, 0.9350000000, 0.9360000000", \
                        "0.9400000000, 0.9410000000, 0.9420000000, 0.9430000000, 0.9440000000, 0.9450000000, 0.9460000000", \
                        "0.9500000000, 0.9510000000, 0.9520000000, 0.9530000000, 0.9540000000, 0.9550000000, 0.9560000000", \
                        "0.9600000000, 0.9610000000, 0.9620000000, 0.9630000000, 0.9640000000, 0.9650000000, 0.9660000000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("tdrv_1") {
        area : 27.5000000000;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VMID") {
            pg_type : "primary_power";
            voltage_name : "VMID";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("N") {
            capacitance : 0.0020000000;
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("P") {
            capacitance : 0.0020000000;
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "(!P)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0200000000, 0.0500000000, 0.1000000000, 0.2000000000, 0.5000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0010000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000, 0.0500000000");
                    values("0.7000000000, 0.7010000000, 0.7020000000, 0.7030000000, 0.7040000000, 0.7050000000, 0.7060000000", \
                        "0.7100000000, 0.7110000000, 0.7120000000, 0.7130000000, 0.7140000000, 0.7150000000, 0.7160000000", \
                        "0.7200000000, 0.7210000000, 0.7220000000, 0.7230000000, 0.7240000000, 0.7250000000, 0.7260000000", \
                        "0.7300000000, 0.7310000000, 0.7320000000, 0.7330000000, 0.7340000000, 0.7350000000, 0.7360000000", \
                        "0.7400000000, 0.7410000000, 0.7420000000, 0.7430000000, 0.7440000000, 0.7450000000, 0.7460000000", \
                        "0.7500000000, 0.7510000000, 0.7520000000, 0.7530000000, 0.7540000000, 0.7550000000, 0.7560000000", \
                        "0.7600000000, 0.7610000000, 0.7620000000, 0.7630000000, 0.7640000000, 0.7650000000, 0.7660000000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0200000000, 0.0500000000, 0.1000000000, 0.2000000000, 0.5000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0010000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000, 0.0500000000");
                    values("0.6000000000, 0.6010000000, 0.6020000000, 0.6030000000, 0.6040000000, 0.6050000000, 0.6060000000", \
                        "0.6100000000, 0.6110000000, 0.6120000000, 0.6130000000, 0.6140000000, 0.6150000000, 0.6160000000", \
                        "0.6200000000, 0.6210000000, 0.6220000000, 0.6230000000, 0.6240000000, 0.6250000000, 0.6260000000", \
                        "0.6300000000, 0.6310000000, 0.6320000000, 0.6330000000, 0.6340000000, 0.6350000000, 0.6360000000", \
                        "0.6400000000, 0.6410000000, 0.6420000000, 0.6430000000, 0.6440000000, 0.6450000000, 0.6460000000", \
                        "0.6500000000, 0.6510000000, 0.6520000000, 0.6530000000, 0.6540000000, 0.6550000000, 0.6560000000", \
                        "0.6600000000, 0.6610000000, 0.6620000000, 0.6630000000, 0.6640000000, 0.6650000000, 0.6660000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0200000000, 0.0500000000, 0.1000000000, 0.2000000000, 0.5000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0010000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000, 0.0500000000");
                    values("1.1000000000, 1.1010000000, 1.1020000000, 1.1030000000, 1.1040000000, 1.1050000000, 1.1060000000", \
                        "1.1100000000, 1.1110000000, 1.1120000000, 1.1130000000, 1.1140000000, 1.1150000000, 1.1160000000", \
                        "1.1200000000, 1.1210000000, 1.1220000000, 1.1230000000, 1.1240000000, 1.1250000000, 1.1260000000", \
                        "1.1300000000, 1.1310000000, 1.1320000000, 1.1330000000, 1.1340000000, 1.1350000000, 1.1360000000", \
                        "1.1400000000, 1.1410000000, 1.1420000000, 1.1430000000, 1.1440000000, 1.1450000000, 1.1460000000", \
                        "1.1500000000, 1.1510000000, 1.1520000000, 1.1530000000, 1.1540000000, 1.1550000000, 1.1560000000", \
                        "1.1600000000, 1.1610000000, 1.1620000000, 1.1630000000, 1.1640000000, 1.1650000000, 1.1660000000");
                }
                related_pin : "N";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0200000000, 0.0500000000, 0.1000000000, 0.2000000000, 0.5000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0010000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000, 0.0500000000");
                    values("1.0000000000, 1.0010000000, 1.0020000000, 1.0030000000, 1.0040000000, 1.0050000000, 1.0060000000", \
                        "1.0100000000, 1.0110000000, 1.0120000000, 1.0130000000, 1.0140000000, 1.0150000000, 1.0160000000", \
                        "1.0200000000, 1.0210000000, 1.0220000000, 1.0230000000, 1.0240000000, 1.0250000000, 1.0260000000", \
                        "1.0300000000, 1.0310000000, 1.0320000000, 1.0330000000, 1.0340000000, 1.0350000000, 1.0360000000", \
                        "1.0400000000, 1.0410000000, 1.0420000000, 1.0430000000, 1.0440000000, 1.0450000000, 1.0460000000", \
                        "1.0500000000, 1.0510000000, 1.0520000000, 1.0530000000, 1.0540000000, 1.0550000000, 1.0560000000", \
                        "1.0600000000, 1.0610000000, 1.0620000000, 1.0630000000, 1.0640000000, 1.0650000000, 1.0660000000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0200000000, 0.0500000000, 0.1000000000, 0.2000000000, 0.5000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0010000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000, 0.0500000000");
                    values("0.6000000000, 0.6010000000, 0.6020000000, 0.6030000000, 0.6040000000, 0.6050000000, 0.6060000000", \
                        "0.6100000000, 0.6110000000, 0.6120000000, 0.6130000000, 0.6140000000, 0.6150000000, 0.6160000000", \
                        "0.6200000000, 0.6210000000, 0.6220000000, 0.6230000000, 0.6240000000, 0.6250000000, 0.6260000000", \
                        "0.6300000000, 0.6310000000, 0.6320000000, 0.6330000000, 0.6340000000, 0.6350000000, 0.6360000000", \
                        "0.6400000000, 0.6410000000, 0.6420000000, 0.6430000000, 0.6440000000, 0.6450000000, 0.6460000000", \
                        "0.6500000000, 0.6510000000, 0.6520000000, 0.6530000000, 0.6540000000, 0.6550000000, 0.6560000000", \
                        "0.6600000000, 0.6610000000, 0.6620000000, 0.6630000000, 0.6640000000, 0.6650000000, 0.6660000000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0200000000, 0.0500000000, 0.1000000000, 0.2000000000, 0.5000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0010000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000, 0.0500000000");
                    values("0.5000000000, 0.5010000000, 0.5020000000, 0.5030000000, 0.5040000000, 0.5050000000, 0.5060000000", \
                        "0.5100000000, 0.5110000000, 0.5120000000, 0.5130000000, 0.5140000000, 0.5150000000, 0.5160000000", \
                        "0.5200000000, 0.5210000000, 0.5220000000, 0.5230000000, 0.5240000000, 0.5250000000, 0.5260000000", \
                        "0.5300000000, 0.5310000000, 0.5320000000, 0.5330000000, 0.5340000000, 0.5350000000, 0.5360000000", \
                        "0.5400000000, 0.5410000000, 0.5420000000, 0.5430000000, 0.5440000000, 0.5450000000, 0.5460000000", \
                        "0.5500000000, 0.5510000000, 0.5520000000, 0.5530000000, 0.5540000000, 0.5550000000, 0.5560000000", \
                        "0.5600000000, 0.5610000000, 0.5620000000, 0.5630000000, 0.5640000000, 0.5650000000, 0.5660000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0200000000, 0.0500000000, 0.1000000000, 0.2000000000, 0.5000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0010000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000, 0.0500000000");
                    values("1.0000000000, 1.0010000000, 1.0020000000, 1.0030000000, 1.0040000000, 1.0050000000, 1.0060000000", \
                        "1.0100000000, 1.0110000000, 1.0120000000, 1.0130000000, 1.0140000000, 1.0150000000, 1.0160000000", \
                        "1.0200000000, 1.0210000000, 1.0220000000, 1.0230000000, 1.0240000000, 1.0250000000, 1.0260000000", \
                        "1.0300000000, 1.0310000000, 1.0320000000, 1.0330000000, 1.0340000000, 1.0350000000, 1.0360000000", \
                        "1.0400000000, 1.0410000000, 1.0420000000, 1.0430000000, 1.0440000000, 1.0450000000, 1.0460000000", \
                        "1.0500000000, 1.0510000000, 1.0520000000, 1.0530000000, 1.0540000000, 1.0550000000, 1.0560000000", \
                        "1.0600000000, 1.0610000000, 1.0620000000, 1.0630000000, 1.0640000000, 1.0650000000, 1.0660000000");
                }
                related_pin : "P";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0200000000, 0.0500000000, 0.1000000000, 0.2000000000, 0.5000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0010000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000, 0.0500000000");
                    values("0.9000000000, 0.9010000000, 0.9020000000, 0.9030000000, 0.9040000000, 0.9050000000, 0.9060000000", \
                        "0.9100000000, 0.9110000000, 0.9120000000, 0.9130000000, 0.9140000000, 0.9150000000, 0.9160000000", \
                        "0.9200000000, 0.9210000000, 0.9220000000, 0.9230000000, 0.9240000000, 0.9250000000, 0.9260000000", \
                        "0.9300000000, 0.9310000000, 0.9320000000, 0.9330000000, 0.9340000000, 0.9350000000, 0.9360000000", \
                        "0.9400000000, 0.9410000000, 0.9420000000, 0.9430000000, 0.9440000000, 0.9450000000, 0.9460000000", \
                        "0.9500000000, 0.9510000000, 0.9520000000, 0.9530000000, 0.9540000000, 0.9550000000, 0.9560000000", \
                        "0.9600000000, 0.9610000000, 0.9620000000, 0.9630000000, 0.9640000000, 0.9650000000, 0.9660000000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("tdff2_1") {
        area : 20.0000000000;
        ff ("IQ0", "IQ0_N") {
            clocked_on : "CLK";
            next_state : "D0";
        }
        ff ("IQ1", "IQ1_N") {
            clocked_on : "CLK";
            next_state : "D1";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("CLK") {
            capacitance : 0.0025000000;
            clock : true;
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                fall_constraint ("pulse_3") {
                    index_1("0.0100000000, 0.1000000000, 0.5000000000");
                    values("0.2200000000, 0.2300000000, 0.2400000000");
                }
                related_pin : "CLK";
                rise_constraint ("pulse_3") {
                    index_1("0.0100000000, 0.1000000000, 0.5000000000");
                    values("0.2500000000, 0.2600000000, 0.2700000000");
                }
                timing_type : "min_pulse_width";
            }
        }
        pin ("D0") {
            capacitance : 0.0015000000;
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                fall_constraint ("constraint_3x3") {
                    index_1("0.0100000000, 0.1000000000, 0.5000000000");
                    index_2("0.0200000000, 0.2000000000, 0.6000000000");
                    values("0.1000000000, 0.1010000000, 0.1020000000", \
                        "0.1100000000, 0.1110000000, 0.1120000000", \
                        "0.1200000000, 0.1210000000, 0.1220000000");
                }
                related_pin : "CLK";
                rise_constraint ("constraint_3x3") {
                    index_1("0.0100000000, 0.1000000000, 0.5000000000");
                    index_2("0.0200000000, 0.2000000000, 0.6000000000");
                    values("0.2000000000, 0.2010000000, 0.2020000000", \
                        "0.2100000000, 0.2110000000, 0.2120000000", \
                        "0.2200000000, 0.2210000000, 0.2220000000");
                }
                timing_type : "setup_rising";
            }
            timing () {
                fall_constraint ("constraint_3x3") {
                    index_1("0.0100000000, 0.1000000000, 0.5000000000");
                    index_2("0.0200000000, 0.2000000000, 0.6000000000");
                    values("0.4000000000, 0.4010000000, 0.4020000000", \
                        "0.4100000000, 0.4110000000, 0.4120000000", \
                        "0.4200000000, 0.4210000000, 0.4220000000");
                }
                related_pin : "CLK";
                rise_constraint ("constraint_3x3") {
                    index_1("0.0100000000, 0.1000000000, 0.5000000000");
                    index_2("0.0200000000, 0.2000000000, 0.6000000000");
                    values("0.3000000000, 0.3010000000, 0.3020000000", \
                        "0.3100000000, 0.3110000000, 0.3120000000", \
                        "0.3200000000, 0.3210000000, 0.3220000000");
                }
                timing_type : "hold_rising";
            }
        }
        pin ("D1") {
            capacitance : 0.0015000000;
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                fall_constraint ("constraint_3x3") {
                    index_1("0.0100000000, 0.1000000000, 0.5000000000");
                    index_2("0.0200000000, 0.2000000000, 0.6000000000");
                    values("0.6000000000, 0.6010000000, 0.6020000000", \
                        "0.6100000000, 0.6110000000, 0.6120000000", \
                        "0.6200000000, 0.6210000000, 0.6220000000");
                }
                related_pin : "CLK";
                rise_constraint ("constraint_3x3") {
                    index_1("0.0100000000, 0.1000000000, 0.5000000000");
                    index_2("0.0200000000, 0.2000000000, 0.6000000000");
                    values("0.5000000000, 0.5010000000, 0.5020000000", \
                        "0.5100000000, 0.5110000000, 0.5120000000", \
                        "0.5200000000, 0.5210000000, 0.5220000000");
                }
                timing_type : "setup_rising";
            }
            timing () {
                fall_constraint ("constraint_3x3") {
                    index_1("0.0100000000, 0.1000000000, 0.5000000000");
                    index_2("0.0200000000, 0.2000000000, 0.6000000000");
                    values("0.7000000000, 0.7010000000, 0.7020000000", \
                        "0.7100000000, 0.7110000000, 0.7120000000", \
                        "0.7200000000, 0.7210000000, 0.7220000000");
                }
                related_pin : "CLK";
                rise_constraint ("constraint_3x3") {
                    index_1("0.0100000000, 0.1000000000, 0.5000000000");
                    index_2("0.0200000000, 0.2000000000, 0.6000000000");
                    values("0.8000000000, 0.8010000000, 0.8020000000", \
                        "0.8100000000, 0.8110000000, 0.8120000000", \
                        "0.8200000000, 0.8210000000, 0.8220000000");
                }
                timing_type : "hold_rising";
            }
        }
        pin ("Q0") {
            direction : "output";
            function : "(IQ0)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0200000000, 0.0500000000, 0.1000000000, 0.2000000000, 0.5000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0010000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000, 0.0500000000");
                    values("1.3000000000, 1.3010000000, 1.3020000000, 1.3030000000, 1.3040000000, 1.3050000000, 1.3060000000", \
                        "1.3100000000, 1.3110000000, 1.3120000000, 1.3130000000, 1.3140000000, 1.3150000000, 1.3160000000", \
                        "1.3200000000, 1.3210000000, 1.3220000000, 1.3230000000, 1.3240000000, 1.3250000000, 1.3260000000", \
                        "1.3300000000, 1.3310000000, 1.3320000000, 1.3330000000, 1.3340000000, 1.3350000000, 1.3360000000", \
                        "1.3400000000, 1.3410000000, 1.3420000000, 1.3430000000, 1.3440000000, 1.3450000000, 1.3460000000", \
                        "1.3500000000, 1.3510000000, 1.3520000000, 1.3530000000, 1.3540000000, 1.3550000000, 1.3560000000", \
                        "1.3600000000, 1.3610000000, 1.3620000000, 1.3630000000, 1.3640000000, 1.3650000000, 1.3660000000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0200000000, 0.0500000000, 0.1000000000, 0.2000000000, 0.5000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0010000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000, 0.0500000000");
                    values("1.2000000000, 1.2010000000, 1.2020000000, 1.2030000000, 1.2040000000, 1.2050000000, 1.2060000000", \
                        "1.2100000000, 1.2110000000, 1.2120000000, 1.2130000000, 1.2140000000, 1.2150000000, 1.2160000000", \
                        "1.2200000000, 1.2210000000, 1.2220000000, 1.2230000000, 1.2240000000, 1.2250000000, 1.2260000000", \
                        "1.2300000000, 1.2310000000, 1.2320000000, 1.2330000000, 1.2340000000, 1.2350000000, 1.2360000000", \
                        "1.2400000000, 1.2410000000, 1.2420000000, 1.2430000000, 1.2440000000, 1.2450000000, 1.2460000000", \
                        "1.2500000000, 1.2510000000, 1.2520000000, 1.2530000000, 1.2540000000, 1.2550000000, 1.2560000000", \
                        "1.2600000000, 1.2610000000, 1.2620000000, 1.2630000000, 1.2640000000, 1.2650000000, 1.2660000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0200000000, 0.0500000000, 0.1000000000, 0.2000000000, 0.5000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0010000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000, 0.0500000000");
                    values("1.7000000000, 1.7010000000, 1.7020000000, 1.7030000000, 1.7040000000, 1.7050000000, 1.7060000000", \
                        "1.7100000000, 1.7110000000, 1.7120000000, 1.7130000000, 1.7140000000, 1.7150000000, 1.7160000000", \
                        "1.7200000000, 1.7210000000, 1.7220000000, 1.7230000000, 1.7240000000, 1.7250000000, 1.7260000000", \
                        "1.7300000000, 1.7310000000, 1.7320000000, 1.7330000000, 1.7340000000, 1.7350000000, 1.7360000000", \
                        "1.7400000000, 1.7410000000, 1.7420000000, 1.7430000000, 1.7440000000, 1.7450000000, 1.7460000000", \
                        "1.7500000000, 1.7510000000, 1.7520000000, 1.7530000000, 1.7540000000, 1.7550000000, 1.7560000000", \
                        "1.7600000000, 1.7610000000, 1.7620000000, 1.7630000000, 1.7640000000, 1.7650000000, 1.7660000000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0200000000, 0.0500000000, 0.1000000000, 0.2000000000, 0.5000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0010000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000, 0.0500000000");
                    values("1.6000000000, 1.6010000000, 1.6020000000, 1.6030000000, 1.6040000000, 1.6050000000, 1.6060000000", \
                        "1.6100000000, 1.6110000000, 1.6120000000, 1.6130000000, 1.6140000000, 1.6150000000, 1.6160000000", \
                        "1.6200000000, 1.6210000000, 1.6220000000, 1.6230000000, 1.6240000000, 1.6250000000, 1.6260000000", \
                        "1.6300000000, 1.6310000000, 1.6320000000, 1.6330000000, 1.6340000000, 1.6350000000, 1.6360000000", \
                        "1.6400000000, 1.6410000000, 1.6420000000, 1.6430000000, 1.6440000000, 1.6450000000, 1.6460000000", \
                        "1.6500000000, 1.6510000000, 1.6520000000, 1.6530000000, 1.6540000000, 1.6550000000, 1.6560000000", \
                        "1.6600000000, 1.6610000000, 1.6620000000, 1.6630000000, 1.6640000000, 1.6650000000, 1.6660000000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
        }
        pin ("Q1") {
            direction : "output";
            function : "(IQ1)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0200000000, 0.0500000000, 0.1000000000, 0.2000000000, 0.5000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0010000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000, 0.0500000000");
                    values("1.5000000000, 1.5010000000, 1.5020000000, 1.5030000000, 1.5040000000, 1.5050000000, 1.5060000000", \
                        "1.5100000000, 1.5110000000, 1.5120000000, 1.5130000000, 1.5140000000, 1.5150000000, 1.5160000000", \
                        "1.5200000000, 1.5210000000, 1.5220000000, 1.5230000000, 1.5240000000, 1.5250000000, 1.5260000000", \
                        "1.5300000000, 1.5310000000, 1.5320000000, 1.5330000000, 1.5340000000, 1.5350000000, 1.5360000000", \
                        "1.5400000000, 1.5410000000, 1.5420000000, 1.5430000000, 1.5440000000, 1.5450000000, 1.5460000000", \
                        "1.5500000000, 1.5510000000, 1.5520000000, 1.5530000000, 1.5540000000, 1.5550000000, 1.5560000000", \
                        "1.5600000000, 1.5610000000, 1.5620000000, 1.5630000000, 1.5640000000, 1.5650000000, 1.5660000000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0200000000, 0.0500000000, 0.1000000000, 0.2000000000, 0.5000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0010000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000, 0.0500000000");
                    values("1.4000000000, 1.4010000000, 1.4020000000, 1.4030000000, 1.4040000000, 1.4050000000, 1.4060000000", \
                        "1.4100000000, 1.4110000000, 1.4120000000, 1.4130000000, 1.4140000000, 1.4150000000, 1.4160000000", \
                        "1.4200000000, 1.4210000000, 1.4220000000, 1.4230000000, 1.4240000000, 1.4250000000, 1.4260000000", \
                        "1.4300000000, 1.4310000000, 1.4320000000, 1.4330000000, 1.4340000000, 1.4350000000, 1.4360000000", \
                        "1.4400000000, 1.4410000000, 1.4420000000, 1.4430000000, 1.4440000000, 1.4450000000, 1.4460000000", \
                        "1.4500000000, 1.4510000000, 1.4520000000, 1.4530000000, 1.4540000000, 1.4550000000, 1.4560000000", \
                        "1.4600000000, 1.4610000000, 1.4620000000, 1.4630000000, 1.4640000000, 1.4650000000, 1.4660000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0200000000, 0.0500000000, 0.1000000000, 0.2000000000, 0.5000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0010000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000, 0.0500000000");
                    values("1.9000000000, 1.9010000000, 1.9020000000, 1.9030000000, 1.9040000000, 1.9050000000, 1.9060000000", \
                        "1.9100000000, 1.9110000000, 1.9120000000, 1.9130000000, 1.9140000000, 1.9150000000, 1.9160000000", \
                        "1.9200000000, 1.9210000000, 1.9220000000, 1.9230000000, 1.9240000000, 1.9250000000, 1.9260000000", \
                        "1.9300000000, 1.9310000000, 1.9320000000, 1.9330000000, 1.9340000000, 1.9350000000, 1.9360000000", \
                        "1.9400000000, 1.9410000000, 1.9420000000, 1.9430000000, 1.9440000000, 1.9450000000, 1.9460000000", \
                        "1.9500000000, 1.9510000000, 1.9520000000, 1.9530000000, 1.9540000000, 1.9550000000, 1.9560000000", \
                        "1.9600000000, 1.9610000000, 1.9620000000, 1.9630000000, 1.9640000000, 1.9650000000, 1.9660000000");
                }
                related_pin : "CLK";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0200000000, 0.0500000000, 0.1000000000, 0.2000000000, 0.5000000000, 1.0000000000");
                    index_2("0.0005000000, 0.0010000000, 0.0020000000, 0.0050000000, 0.0100000000, 0.0200000000, 0.0500000000");
                    values("1.8000000000, 1.8010000000, 1.8020000000, 1.8030000000, 1.8040000000, 1.8050000000, 1.8060000000", \
                        "1.8100000000, 1.8110000000, 1.8120000000, 1.8130000000, 1.8140000000, 1.8150000000, 1.8160000000", \
                        "1.8200000000, 1.8210000000, 1.8220000000, 1.8230000000, 1.8240000000, 1.8250000000, 1.8260000000", \
                        "1.8300000000, 1.8310000000, 1.8320000000, 1.8330000000, 1.8340000000, 1.8350000000, 1.8360000000", \
                        "1.8400000000, 1.8410000000, 1.8420000000, 1.8430000000, 1.8440000000, 1.8450000000, 1.8460000000", \
                        "1.8500000000, 1.8510000000, 1.8520000000, 1.8530000000, 1.8540000000, 1.8550000000, 1.8560000000", \
                        "1.8600000000, 1.8610000000, 1.8620000000, 1.8630000000, 1.8640000000, 1.8650000000, 1.8660000000");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
        }
    }
}
