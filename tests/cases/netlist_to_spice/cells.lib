/* cells.lib : made-up Liberty directions for the netlist converter tests */
library ("testcells") {
    cell ("testcell_inv") {
        pg_pin ("VGND") { pg_type : "primary_ground"; }
        pin ("A") { direction : "input"; }
        pin ("Y") { direction : "output"; function : "(!A)"; }
    }
    cell ("testcell_dff") {
        pin ("CLK") { direction : "input"; clock : "true"; }
        pin ("D") { direction : "input"; }
        pin ("RESET_B") { direction : "input"; }
        pin ("Q") { direction : "output"; }
        pin ("Q_N") { direction : "output"; }
    }
    cell ("testcell_tie") {
        pin ("HI") { direction : "output"; }
        pin ("LO") { direction : "output"; }
    }
}
