* Oscillator pair, ports only
* The top cell is not built yet. This file holds the port list of the plan's
* port table so the sign-off configuration can name the cell; signoff/pending
* lists it.
.subckt osc_pair VDD VSS EN IIN CCO_OUT CLK_OUT
.ends osc_pair
