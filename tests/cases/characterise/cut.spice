* ----------------------------------------------------------------------
* cut.spice   RCSWITCH cut off inside a device line
* ----------------------------------------------------------------------

.subckt RCSWITCH A S Y VDD VSS VBN
einv  drive  VSS   VDD    A    1
rout  drive  Y     1k
cout  Y      VSS   100f
sadd  Y      added
.ends RCSWITCH
