"""diasquare: product code of the quarter-square multiplier macro.

ngspice -- run a deck in batch mode and read named values from its log.
fit     -- the least-squares fit Vout = k*x*y + c over the 9 x 9 DC grid.
trim    -- the production trim search of the 6-bit sign-magnitude offset code.
"""
