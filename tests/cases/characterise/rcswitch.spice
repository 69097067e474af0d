* ----------------------------------------------------------------------
* rcswitch.spice   Made-up cell RCSWITCH with a switched load
* ----------------------------------------------------------------------

* Y follows the inverse of A through 1 kOhm into 100 fF; S high adds
* 900 fF through a switch, so Y is ten times slower with S = 1 than
* with S = 0. A carries 2 fF to VSS and VDD leaks 1 uW into 1.44 MOhm.
* VBN is a port only, as the characteriser drives it.
.subckt RCSWITCH A S Y VDD VSS VBN
einv  drive  VSS   VDD    A    1
rout  drive  Y     1k
cout  Y      VSS   100f
sadd  Y      added S      VSS  switch
cadd  added  VSS   900f
cin   A      VSS   2f
rleak VDD    VSS   1.44meg
.model switch sw vt=0.6 vh=0.1 ron=1 roff=1e12
.ends RCSWITCH
