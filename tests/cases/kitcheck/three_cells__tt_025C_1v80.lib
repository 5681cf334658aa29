/* pin capacitance of the kit cells from lib/kit_cells__tt_025C_1v80.lib at 587cf86, for tests/test_kitcheck.py */
library ("kit_cells_three") {
    capacitive_load_unit (1, "pf");
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        temperature : 25;
        voltage : 1.8;
    }
    cell ("sky130_fd_sc_hd__a21oi_2") {
        pin ("A1") {
            direction : "input";
            capacitance : 0.00403299;
            rise_capacitance : 0.00403299;
            fall_capacitance : 0.00403299;
        }
        pin ("A2") {
            direction : "input";
            capacitance : 0.00387374;
            rise_capacitance : 0.00387374;
            fall_capacitance : 0.00387374;
        }
        pin ("B1") {
            direction : "input";
            capacitance : 0.00411336;
            rise_capacitance : 0.00411336;
            fall_capacitance : 0.00411336;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A1&!B1) | (!A2&!B1)";
        }
    }
    cell ("sky130_fd_sc_hd__mux2i_1") {
        pin ("A0") {
            direction : "input";
            capacitance : 0.00205668;
            rise_capacitance : 0.00205668;
            fall_capacitance : 0.00205668;
        }
        pin ("A1") {
            direction : "input";
            capacitance : 0.00205668;
            rise_capacitance : 0.00205668;
            fall_capacitance : 0.00205668;
        }
        pin ("S") {
            direction : "input";
            capacitance : 0.00399355;
            rise_capacitance : 0.00399355;
            fall_capacitance : 0.00399355;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A0&!S) | (!A1&S)";
        }
    }
    cell ("sky130_fd_sc_hd__ebufn_4") {
        pin ("A") {
            direction : "input";
            capacitance : 0.00205668;
            rise_capacitance : 0.00205668;
            fall_capacitance : 0.00205668;
        }
        pin ("TE_B") {
            direction : "input";
            capacitance : 0.00584033;
            rise_capacitance : 0.00584033;
            fall_capacitance : 0.00584033;
        }
        pin ("Z") {
            direction : "output";
            function : "(A)";
        }
    }
}
