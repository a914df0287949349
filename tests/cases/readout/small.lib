/* Three cells of the kit's liberty with their pins and arcs, without tables or power */
library ("small") {
    delay_model : "table_lookup";
    cell ("sky130_fd_sc_hd__clkinv_1") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            clock : "true";
            direction : "input";
        }
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
            }
        }
        pin ("Q") {
            direction : "output";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : "clear";
            }
        }
        pin ("RESET_B") {
            direction : "input";
        }
    }
    cell ("sky130_fd_sc_hd__conb_1") {
        pin ("HI") {
            direction : "output";
        }
        pin ("LO") {
            direction : "output";
        }
    }
}
