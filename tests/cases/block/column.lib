/* column.lib   pins of the register column for the block tests */
library ("block_test_column") {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    capacitive_load_unit (1, pf);
    nom_voltage : 1.8;
    voltage_map (VPWR, 1.8);
    voltage_map (KAPWR, 1.8);
    voltage_map (VGND, 0);
    type ("bus_4") {
        base_type : array;
        data_type : bit;
        bit_width : 4;
        bit_from : 3;
        bit_to : 0;
        downto : true;
    }
    cell ("ir_col4_c2mos") {
        area : 200.192;
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
        }
        pg_pin ("KAPWR") {
            pg_type : nwell;
            voltage_name : "KAPWR";
        }
        ff_bank ("IQ", "IQN", 4) {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            direction : input;
            clock : true;
            capacitance : 0.031;
        }
        bus ("D") {
            bus_type : "bus_4";
            direction : input;
            capacitance : 0.0022;
        }
        pin ("SLEEP") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("SLEEPB") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("SAVE") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("SAVEB") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("CLAMP") {
            direction : input;
            capacitance : 0.002;
        }
        bus ("Q") {
            bus_type : "bus_4";
            direction : output;
            function : "IQ";
        }
    }
}
