* ----------------------------------------------------------------------
* nocell.spice   A netlist that holds no RCSWITCH subcircuit
* ----------------------------------------------------------------------

.subckt RCPLAIN A Y VDD VSS VBN
einv  drive  VSS   VDD    A    1
rout  drive  Y     1k
cout  Y      VSS   100f
.ends RCPLAIN
