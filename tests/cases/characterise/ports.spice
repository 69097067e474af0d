* ----------------------------------------------------------------------
* ports.spice   RCSWITCH with S and A swapped and no VBN
* ----------------------------------------------------------------------

.subckt RCSWITCH S A Y VDD VSS
einv  drive  VSS   VDD    A    1
rout  drive  Y     1k
cout  Y      VSS   100f
sadd  Y      added S      VSS  switch
cadd  added  VSS   900f
.model switch sw vt=0.6 vh=0.1 ron=1 roff=1e12
.ends RCSWITCH
