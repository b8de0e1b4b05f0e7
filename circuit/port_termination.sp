* ==============================================================================
* port_termination.sp : 50 ohm termination of the RF port
* ==============================================================================
* Four 200 ohm units in parallel give 50 ohm.

.subckt port_termination rf vss

* termination units, 200 ohm each
* The load units' length at about twice their width, one Rc each, so the
* termination follows the loads' sheet resistance over corners.
XR1 rf vss vss sky130_fd_pr__res_high_po w=5.73 l=2.25
XR2 rf vss vss sky130_fd_pr__res_high_po w=5.73 l=2.25
XR3 rf vss vss sky130_fd_pr__res_high_po w=5.73 l=2.25
XR4 rf vss vss sky130_fd_pr__res_high_po w=5.73 l=2.25

.ends port_termination
