magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< via1 >>
rect 10 30 40 40
rect 0 10 10 40
rect 10 10 30 30
rect 30 0 40 30
rect 0 0 30 10
<< end >>
