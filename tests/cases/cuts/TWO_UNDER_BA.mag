magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< via1 >>
rect 0 0 38 38
rect 100 0 136 36
<< end >>
