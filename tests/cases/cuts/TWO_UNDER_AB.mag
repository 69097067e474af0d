magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< via1 >>
rect 0 0 36 36
rect 100 0 138 38
<< end >>
