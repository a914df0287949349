* Ring clock, ports only
* The ring clock is not built yet. This file holds its port list so the
* sign-off configuration can name the cell; signoff/pending lists it.
.subckt ring_clock VDD VSS EN CLK
.ends ring_clock
