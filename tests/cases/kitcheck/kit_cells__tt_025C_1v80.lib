/* made-up pin capacitance of one kit cell, written by hand for tests/test_kitcheck.py */
library ("kit_cells_test") {
    capacitive_load_unit (1, "pf");
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        temperature : 25;
        voltage : 1.8;
    }
    cell ("sky130_fd_sc_hd__a21oi_2") {
        pin ("A1") {
            direction : "input";
            capacitance : 0.0050;
            rise_capacitance : 0.0052;
            fall_capacitance : 0.0048;
        }
        pin ("A2") {
            direction : "input";
            capacitance : 0.0054;
            rise_capacitance : 0.0056;
            fall_capacitance : 0.0052;
        }
        pin ("B1") {
            direction : "input";
            capacitance : 0.0050;
            rise_capacitance : 0.0055;
            fall_capacitance : 0.0045;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A1&!B1) | (!A2&!B1)";
        }
    }
}
