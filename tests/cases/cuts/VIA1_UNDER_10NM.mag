magic
tech ihp-sg13g2
timestamp 0
<< via1 >>
rect 0 0 19 19
<< end >>
